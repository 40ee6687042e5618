* pg: self-powered power-good detector with hysteresis
.subckt pg vout pg vss

* sense pull-up, two stacked units
* The stack runs in weak inversion at Vsg = VOUT and overtakes the leak bank near 0.47 V.
* Two units rather than four set the slow-ramp trip about 25 mV lower, which is what the
* detector lags behind VOUT at the real charging rate.
xsense_p1 vout vss sense_s1 vout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p2 sense_s1 vss sense vout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, one unit triples the pull-up while PG is high
xhyst_p1 vout sense_b sense vout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leak bank, eleven off units whose count sets the trip
xleak1 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak2 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak3 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak4 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak5 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak6 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak7 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak8 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak9 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak10 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak11 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first inverter, short P lifts sense_b from about 0.3 V
xinv_p sense_b sense vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage, long P loses to the N leakage below about 0.4 V
* With sense_b still low at small VOUT, this keeps PG low from 0 V up.
xout_p pg sense_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n pg sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pg
