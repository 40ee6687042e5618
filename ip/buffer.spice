* buffer: two-phase inverter buffer, lvt at L 0.35 um
.subckt buffer in clk clkb vin vss

* Each stage is a stack of minimum P against 0.42 um N copies in the ring's deep n-well at vin.
* Mismatch does not matter here, so the N copies are kit devices with m, and mult gives the kit's
* mismatch its true area.

* clk chain, three inversions
* a1 is the lightest stage that osc can carry, a sixth of a ring stage's gate
xa1p vin a1 in vin pstack24
xa1n a1 in vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xa2p vin a2 a1 vin pstack12
xa2n a2 a1 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14
* finals sized to the pump's clock load, the smallest that keep VOUT at tt above 0.82 V
xa3p vin clk a2 vin pstack6
xa3n clk a2 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56 mult=56

* clkb chain, two inversions
* The one-stage skew against clk costs a few millivolts of VOUT, less than an aligning pair
* would cost in charge.
xb1p vin b1 in vin pstack12
xb1n b1 in vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14
xb2p vin clkb b1 vin pstack6
xb2n clkb b1 vss vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56 mult=56

.ends buffer

* minimum P in series
.subckt pstack24 top bottom gate well
xa top mid gate well pstack12
xb mid bottom gate well pstack12
.ends pstack24

.subckt pstack6 top bottom gate well
xa top mid gate well pstack4
x5 s5 gate mid well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 bottom gate s5 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pstack6
