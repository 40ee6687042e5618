* buffer: two-phase inverter buffer, lvt at L 0.35 um
.subckt buffer in clk clkb vin vss

* Every P stays at minimum width. At ff_hot the lvt P at L 0.35 conducts tens of nA at Vsg = 0,
* so each N is sized near 100 times its P or the stage cannot pull low. The finals drive 1.23 pF.

* clk chain, three inversions, fanout 2 a stage
xa1p a1 in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xa2p a2 a1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.6 ps=192.6
xa3p clk a2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n clk a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 ad=55.68 as=55.68 pd=384.6 ps=384.6

* clkb chain, two inversions
* b1 matches a2, since both drive a final and the pair between them
xb1p b1 in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.6 ps=192.6
xb2p clkb b1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n clkb b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.35 ad=55.68 as=55.68 pd=384.6 ps=384.6

* cross-coupled pair aligning a2 and b1
* a third of the stages it joins, but it must still pull low against its P at ff_hot
xxap b1 a2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxan b1 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xxbp a2 b1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxbn a2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends buffer
