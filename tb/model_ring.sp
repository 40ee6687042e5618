* lake-ember model fit: ring_core frequency and supply current at one input
* The pump hangs on clk and clkb as their load, with its output on its own node capacitance.
* The pump's input current is read as what vsupply delivers beyond the core's. A meter of its
* own moved the time steps, and with them the clock period that the pump fit captures.

* same gmin and abstol as the whole bench
* KLU took a third off the ring and whole runs of the drawn core, with the figures the same
* to 0.3%.
.option gmin=1e-16 abstol=1e-17 klu

* The supply ramps in 500 us, ten times slower than in the benches. With 50 us the first pump
* stage's p-well junction reached about 0.23 V forward as the ring started at ss, 70 C and 0.30 V,
* and ngspice stopped on a time step too small in the kit's pw2dn diode. The fit reads periods
* long after the ramp.
.param vsupply={vdd}
vsupply vsupply 0 pwl(0 0 500u {vsupply})
vref vref 0 {vsupply}
vmeter vsupply vin_ring 0
xcore vin_ring osc clk clkb 0 ring_core
xpump vsupply clk clkb vout 0 pump

* wire loads of the top level
cwosc osc 0 5f
cwclk clk 0 20f
cwclkb clkb 0 20f
cwvout vout 0 15f

* start-up kick at the end of the ramp, as in the ring bench
ikick 0 osc pwl(0 0 500u 0 500.01u 10p 500.25u 10p 500.26u 0)

.control
set num_threads=1

* one pass at the step limit and time cap that the model bench sets on the two lines below;
* the bench counts the periods, and runs the pass again while it has fewer than 40 points a
* period or too few periods
set step_max = 5m
set stop_time = 20
save v(osc) v(vref) i(vmeter) i(vsupply) v(clk) v(clkb)
tran 1u $stop_time 0 $step_max
let osc = v(osc)
let vref = v(vref)
let iring = i(vmeter)
let ipump = -i(vsupply) - i(vmeter)
let clk = v(clk)
let clkb = v(clkb)
settype notype iring ipump
write model_ring.raw osc vref iring ipump clk clkb
.endc
.end
