* ring: five Schmitt-trigger stages
.subckt ring osc vin vss
x1 osc n1 vin vss st_stage
x2 n1 n2 vin vss st_stage
x3 n2 n3 vin vss st_stage
x4 n3 n4 vin vss st_stage
x5 n4 osc vin vss st_stage

.ends ring
