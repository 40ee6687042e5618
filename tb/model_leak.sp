* lake-ember model fit: pump leakage to the substrate with its clocks held
* The clocks are held with clk low and clkb at VIN, one of the two states a stopped ring leaves.

* The leakage is femtoamperes at ss_cold, so gmin and abstol are lowered as in the pg bench.
.option gmin=1e-16 abstol=1e-17

.param vsupply={vdd}
vsupply vin 0 {vsupply}
vclk clk 0 0
vclkb clkb 0 {vsupply}
vforce vout 0 0
vsubstrate vss 0 0
xpump vin clk clkb vout vss pump

.control
set num_threads=1
save v(vout) i(vsubstrate)
dc vforce 0 1.0 0.02
let ishunt = i(vsubstrate)
settype notype ishunt
write model_leak.raw v(vout) ishunt
.endc
.end
