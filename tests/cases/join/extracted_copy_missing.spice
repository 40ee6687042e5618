* top, extracted, with one drawn copy of xmulti's N missing
.subckt top a y vdd vss
X0 xb_mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X1 xb_mid a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.35
X2 vss a xb_mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.35
X3 y xb_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X4 y xb_mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.35
X5 y xb_mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.35
C0 y vss 1.5f
C1 xb_mid vss 0.7f
.ends
