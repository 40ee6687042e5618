* st_stage: classical six-transistor Schmitt trigger, lvt at L 0.35 um
.subckt st_stage in out vin vss

* main stack
* pfet_01v8_lvt at L 0.35 leaks about 1000 times more per um than the nfet in weak inversion,
* so the P side stays at minimum width and the N side carries the P/N ratio
xp1 pmid in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out in pmid vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ratio centred between ss_cold and ff_hot, kept below the ring's charge budget
xn2 out in nmid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xn1 nmid in vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6

* feedback pair
* minimum width, since a wider NF lowers the swing at tt
xnf vin out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, since a wider PF drains pmid at ff_hot, where the lvt P conducts at Vsg = 0
xpf vss out pmid vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends st_stage
