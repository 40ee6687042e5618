* buffer: two-phase inverter buffer, lvt at L 0.35 um
.subckt buffer in clk clkb vin vss

* Each stage is balanced at ff_hot like a ring stage: a stack of minimum P against repeated
* 0.42 um N whose p-wells share the ring's deep n-well at vin. Mismatch does not matter here,
* so the N copies are kit devices with m, and mult gives the kit's mismatch its true area.

* clk chain, three inversions
xa1p vin a1 in vin pstack16
xa1n a1 in vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xa2p vin a2 a1 vin pstack8
xa2n a2 a1 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xa3p vin clk a2 vin pstack4
xa3n clk a2 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=96 mult=96

* clkb chain, two inversions
* b1 matches a2, since both drive a final and the pair between them
xb1p vin b1 in vin pstack8
xb1n b1 in vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xb2p vin clkb b1 vin pstack4
xb2n clkb b1 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=96 mult=96

* cross-coupled pair aligning a2 and b1, a third of the stages it joins
xxap vin b1 a2 vin pstack16
xxan b1 a2 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xxbp vin a2 b1 vin pstack16
xxbn a2 b1 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

.ends buffer

* sixteen minimum P in series
.subckt pstack16 top bottom gate well
xa top mid gate well pstack8
xb mid bottom gate well pstack8
.ends pstack16
