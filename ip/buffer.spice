* buffer: two-phase inverter buffer, lvt at L 0.35 um
.subckt buffer in clk clkb vin vss

* clk chain, three inversions
xa1p a1 in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2p a2 a1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa3p clk a2 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3n clk a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.6 ps=192.6

* clkb chain, two inversions
xb1p b1 in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2p clkb b1 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n clkb b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.6 ps=192.6

* weak cross-coupled pair aligning a2 and b1
xxap b1 a2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxan b1 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxbp a2 b1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxbn a2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends buffer
