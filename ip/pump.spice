* pump: four cross-coupled stages in series
.include pump_stage.spice
.subckt pump vin clk clkb vout vss

x1 vin out1 clk clkb vss pump_stage
x2 out1 out2 clk clkb vss pump_stage
x3 out2 out3 clk clkb vss pump_stage
x4 out3 vout clk clkb vss pump_stage

* estimated wire loads
cw1 out1 vss 2f
cw2 out2 vss 2f
cw3 out3 vss 2f
cwclk clk vss 10f
cwclkb clkb vss 10f

.ends pump
