* pump_stage: cross-coupled complementary charge pump stage
.subckt pump_stage in out clk clkb vss

* flying capacitors, 0.30 pF each
xca flya clk sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcb flyb clkb sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* bottom plates to substrate
* The MIM model has no plate-to-substrate part. The metal3 plate (12.4 um square with its
* enclosure) at 12.37 aF/um^2 and 40.99 aF/um of fringe gives 3.9 fF on each clock.
cbottoma clk vss 3.9f
cbottomb clkb vss 3.9f

* input switches, p-well in deep n-well, body at in
* Each switch's gate hangs on the opposite flying node, so its width is charge that the clocks
* spend every period. Under load these N see only about 0.1 V of gate drive, and at ff and 0 C,
* where they are weakest against a ring 2.6 times faster than at tt, W 5 left each flying node
* well short of its input by the end of the phase. W 7.5 moves 15% more charge a period there.
xna flya flyb in in sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnb flyb flya in in sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58

* output switches, n-well at out
* L 1.4 trades Vsg = 0 leakage at ff_hot, which pulls the store back, against drive at ss_cold
xpa flya flyb out out sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb flyb flya out out sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* well junctions
* p-well about 14 x 4.5 um, deep n-well with its n-well ring about 17.5 x 9 um
* The kit's rs divided by an area in um^2 leaves about 1e-11 ohm, and ngspice then loses the
* anode current to rounding whenever the anode is off ground. We enter the p-well floor
* (63 um^2) as 62 um of extra sidewall, since cj/cjsw is 1.02 um^-1, which keeps the
* capacitance and puts rs near 1 ohm. The substrate diode keeps its real area because its
* anode is vss.
xdwell in out sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=99
xdsub vss out sky130_fd_pr__model__parasitic__diode_ps2dn area=158 perim=53

* estimated top-plate wiring
cwa flya vss 1.5f
cwb flyb vss 1.5f

.ends pump_stage
