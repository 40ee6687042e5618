* st_stage: classical six-transistor Schmitt trigger, lvt at L 0.35 um
.subckt st_stage in out vin vss

* pull-up, two stacks of twelve minimum P
* At ff and 70 C the lvt P changes its current only about five times over 120 mV, so the stage
* is balanced there, a little N-heavy, and ss_cold takes the spread. A deeper stack against fewer
* N gives the same ratio with less gate on every ring node.
xp1 vin pmid in vin pstack12
xp2 pmid out in vin pstack12

* pull-down, 38 repeated 0.42 um N in each position, p-well at vin
* Separate narrow devices keep the N's corner shift close to the narrow P's (a device with nf
* fingers takes the shift of its total width). The p-wells sit in one deep n-well at vin, which
* gives 2 to 2.6 times the current at 120 mV.
xn2a out in nmid vin nbank19
xn2b out in nmid vin nbank19
xn1a nmid in vss vin nbank19
xn1b nmid in vss vin nbank19

* feedback N, sixteen repeated units lift nmid while out is high
* The lift sets the upper trip. At ss_cold a stage's slow pull-up then has longer to reach vin
* before the wave returns, and a stage whose P is weak by mismatch still swings.
xnfa vin out nmid vin nbank8
xnfb vin out nmid vin nbank8

* feedback P, 48 in series, twice the pull-up
* Its Vsg = 0 current at ff_hot pulls pmid down while out is high. A stack as deep as the
* pull-up held osc near 0.93 of VIN there, and this one near 0.96.
xpf1 pmid pf1 out vin pstack12
xpf2 pf1 pf2 out vin pstack12
xpf3 pf2 pf3 out vin pstack12
xpf4 pf3 vss out vin pstack12

.ends st_stage

* twelve minimum P in series, source end first
.subckt pstack12 top bottom gate well
xa top s4 gate well pstack4
xb s4 s8 gate well pstack4
xc s8 bottom gate well pstack4
.ends pstack12

.subckt pstack4 top bottom gate well
x1 s1 gate top well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 s2 gate s1 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 s3 gate s2 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 bottom gate s3 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pstack4

* minimum N in parallel
.subckt nbank19 drain gate source body
x1 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x7 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x9 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x10 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x11 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x12 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x13 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x14 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x15 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x16 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x17 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x18 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x19 drain gate source body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nbank19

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
