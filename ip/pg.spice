* pg: self-powered power-good detector with hysteresis
.subckt pg vout pg vss

* sense pull-up, four stacked units
* The stack runs in weak inversion at Vsg = VOUT and overtakes the leak bank near 0.46 V. Units
* of L 1.8 against eight bank units set that trip 30 to 40 mV under the first cut's, because the
* detector lags VOUT by 30 to 80 mV at the whole circuit's charging rate.
xsense_p1 vout vss sense_s1 vout sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p2 sense_s1 vss sense_s2 vout sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p3 sense_s2 vss sense_s3 vout sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p4 sense_s3 vss sense vout sky130_fd_pr__pfet_01v8 w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, shorts the upper three units while PG is high
* The switch moves the stack's tap instead of adding a pull-up beside it, so the stack's current
* rises four times and the supply current barely steps. At W 1 L 0.5 it is eleven times as strong
* as the three units it shorts.
xhyst_p vout sense_b sense_s3 vout sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leak bank, eight off units whose count sets the trip
xleak1 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak2 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak3 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak4 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak5 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak6 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak7 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak8 sense vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fs leak, two pairs of short P beside the bank, cut off while PG is high
* The trip follows |Vtp| minus Vtn, so it falls at fs. A narrow short P is the device that the
* kit's fs corner moves most: against a bank unit these pairs leak 7 to 15 times more at fs than
* at ff_hot and 13 times less at tt, so they take over the bank at fs and lift the trip there.
* The bank drops to eight units, so that bank and pairs together draw at ff_hot's trip only a
* fifth more than eleven units did alone.
* The pairs sit in the stack's n-well, whose 0.4 V of reverse bias before the trip keeps them
* weak. While PG is high that bias is gone and they would draw tens of picoamperes, so the
* switch opens then.
xleak_pa1 leak_pa sense sense vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak_pa2 leak_off sense leak_pa vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak_pb1 leak_pb sense sense vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak_pb2 leak_off sense leak_pb vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch, long so that its own leakage while open stays under one bank unit
xleak_sw leak_off sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first inverter, W 1 L 2.4 each
* Long devices keep the crowbar small while sense crosses the trip. With a W 1 L 0.5 P, on a
* trial stack of three L 2 units, the detector drew 79 pA at ff_hot.
xinv_p sense_b sense vout vout sky130_fd_pr__pfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, long P loses to the N leakage below about 0.4 V
* With sense_b still low at small VOUT, this keeps PG low from 0 V up.
xout_p pg sense_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n pg sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pg
