* ring: five Schmitt-trigger stages
.subckt ring osc vin vss
x1 osc n1 vin vss st_stage
x2 n1 n2 vin vss st_stage
x3 n2 n3 vin vss st_stage
x4 n3 n4 vin vss st_stage
x5 n4 osc vin vss st_stage

* estimated wire loads, one stage pitch each
cw1 n1 vss 2f
cw2 n2 vss 2f
cw3 n3 vss 2f
cw4 n4 vss 2f
cw5 osc vss 6f
.ends ring
