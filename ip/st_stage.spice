* st_stage: classical six-transistor Schmitt trigger, lvt at L 0.35 um
.subckt st_stage in out vin vss

* main stack
* pfet_01v8_lvt at L 0.35 carries about 1000 times the weak-inversion current of the nfet per um.
* W 1 rather than 0.42 only adds 27% of current, because the narrow P is the leakier one, and it
* cuts the P's sigma Vth from 28 to 18 mV.
xp1 pmid in vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out in pmid vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the N side carries the P/N ratio, wide enough for every tt mismatch sample at 120 mV
xn2 out in nmid vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6
xn1 nmid in vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6

* feedback pair
* minimum, since a wider NF raises the rising trip of a P-heavy stage
xnf vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as the stack P, so that its mismatch does not set the weakest sample
xpf vss out pmid vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends st_stage
