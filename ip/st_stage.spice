* st_stage: classical six-transistor Schmitt trigger, lvt at L 0.35 um
.subckt st_stage in out vin vss

* pull-up, two stacks of eight minimum P
* At ff and 70 C the lvt P changes its current only about five times over 120 mV, so the
* stage is balanced there and ss_cold takes the spread. Sixteen in series carry about as much
* as the 48 N below at ff_hot, and about a sixth of them at ss_cold.
xp1 vin pmid in vin pstack8
xp2 pmid out in vin pstack8

* pull-down, 48 repeated 0.42 um N in each position, p-well at vin
* Separate narrow devices keep the N's corner shift close to the narrow P's (a device with nf
* fingers takes the shift of its total width). The p-wells sit in one deep n-well at vin, which
* gives 2 to 2.6 times the current at 120 mV and halves the gate charge a period.
xn2a out in nmid vin nbank8
xn2b out in nmid vin nbank8
xn2c out in nmid vin nbank8
xn2d out in nmid vin nbank8
xn2e out in nmid vin nbank8
xn2f out in nmid vin nbank8
xn1a nmid in vss vin nbank8
xn1b nmid in vss vin nbank8
xn1c nmid in vss vin nbank8
xn1d nmid in vss vin nbank8
xn1e nmid in vss vin nbank8
xn1f nmid in vss vin nbank8

* feedback N, sixteen repeated units lift nmid while out is high
* The lift sets the upper trip. At ss_cold a stage's slow pull-up then has longer to reach vin
* before the wave returns, and a stage whose P is weak by mismatch still swings.
xnfa vin out nmid vin nbank8
xnfb vin out nmid vin nbank8

* feedback P, sixteen in series
* A shorter stack leaks enough at Vsg = 0 at ff_hot to hold pmid down while out is high,
* and the output then stops near 0.6 of VIN.
xpf1 pmid pfmid out vin pstack8
xpf2 pfmid vss out vin pstack8

.ends st_stage

* eight minimum P in series, source end first
.subckt pstack8 top bottom gate well
xa top mid gate well pstack4
xb mid bottom gate well pstack4
.ends pstack8

.subckt pstack4 top bottom gate well
x1 s1 gate top well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 s2 gate s1 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 s3 gate s2 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 bottom gate s3 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pstack4

* eight minimum N in parallel
.subckt nbank8 drain gate source body
x1 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x7 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nbank8
