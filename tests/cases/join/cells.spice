* the buffer and its two inverters
.subckt buf in out vdd vss
xsingle in mid vdd vss inv_single
xmulti mid out vdd vss inv_multi
.ends buf

.subckt inv_single in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends inv_single

.subckt inv_multi in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
+ m=3 mult=3
.ends inv_multi
