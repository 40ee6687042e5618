* lake-ember model fit: the pump alone on ring_core's clock waveforms
* clocks.spice, written by the model bench into the run folder, holds one period of clk and
* clkb from ring_core driving this pump at the same input and temperature, repeated, and the
* period as the parameter period.

* VOUT sits behind gigaohms at ss_cold, so gmin and abstol are lowered as in the whole bench
.option gmin=1e-16 abstol=1e-17

.param vsupply={vdd}
.include clocks.spice
.csparam period={period}
vsupply vsupply 0 {vsupply}
xpump vsupply clk clkb vout 0 pump
cstore vout 0 10p
cwvout vout 0 15f

.control
set num_threads=1
save v(vout) v(clk)

* 301 periods, sampled where each period starts
let tstop = 301*period
let tstep = period/100
tran $&tstep $&tstop 0 $&tstep
let vout = v(vout)
let clk = v(clk)
write model_pump.raw vout clk
.endc
.end
