* st_stage: classical six-transistor Schmitt trigger, lvt at L 0.35 um
.subckt st_stage in out vin vss

* pull-up, two stacks of eight minimum P
* At ff and 70 C the lvt P changes its current only about five times over 120 mV, so the
* stage is balanced there and ss_cold takes the spread. Sixteen in series carry about as much
* as the 80 N below at ff_hot, and about a sixth of them at ss_cold.
xp1 vin pmid in vin pstack8
xp2 pmid out in vin pstack8

* pull-down, 80 repeated 0.42 um N in each position
* Separate narrow devices keep the N's corner shift close to the narrow P's (a device with nf
* fingers takes the shift of its total width), and 80 of them average its mismatch.
xn2a out in nmid vss nbank8
xn2b out in nmid vss nbank8
xn2c out in nmid vss nbank8
xn2d out in nmid vss nbank8
xn2e out in nmid vss nbank8
xn2f out in nmid vss nbank8
xn2g out in nmid vss nbank8
xn2h out in nmid vss nbank8
xn2i out in nmid vss nbank8
xn2j out in nmid vss nbank8
xn1a nmid in vss vss nbank8
xn1b nmid in vss vss nbank8
xn1c nmid in vss vss nbank8
xn1d nmid in vss vss nbank8
xn1e nmid in vss vss nbank8
xn1f nmid in vss vss nbank8
xn1g nmid in vss vss nbank8
xn1h nmid in vss vss nbank8
xn1i nmid in vss vss nbank8
xn1j nmid in vss vss nbank8

* feedback N, four repeated units lift nmid while out is high
xnf1 vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf2 vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf3 vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf4 vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback P, twelve in series
* A shorter stack leaks enough at Vsg = 0 at ff_hot to hold pmid down while out is high,
* and the output then stops near 0.6 of VIN.
xpf1 pmid pf1 out vin pstack4
xpf2 pf1 pf2 out vin pstack4
xpf3 pf2 vss out vin pstack4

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
