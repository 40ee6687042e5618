* lake-ember model fit: pump charging the store from ring_core's clocks
* The store is the whole bench's own MIM capacitor, measured at this corner by tb/model_store.sp.

* VOUT sits behind gigaohms at ss_cold, so gmin and abstol are lowered as in the whole bench
.option gmin=1e-16 abstol=1e-17

.param vsupply={vdd}
vgen gen 0 pwl(0 0 50u {vsupply})
rgen gen vsupply 5
vref vref 0 {vsupply}
xcore vsupply osc clk clkb 0 ring_core
xpump vsupply clk clkb vout 0 pump
xstore vout 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* wire loads of the top level
cwosc osc 0 5f
cwclk clk 0 20f
cwclkb clkb 0 20f
cwvout vout 0 15f

* start-up kick, as in the whole bench
ikick 0 osc pwl(0 0 50u 0 50.01u 10p 50.25u 10p 50.26u 0)

* period counter, observes osc only
bedge 0 edges i = time > 50u ? abs(ddt(0.5*tanh((v(osc) - 0.5*v(vref))/(0.05*v(vref))))) : 0
cedge edges 0 1
redge edges 0 1e12

.control
set num_threads=1

* coarse passes, only to size the time step, as in the ring bench
set step_max = 5m
stop when v(edges) > 12
tran 1u 50 0 $step_max
let reached = v(edges)[length(v(edges)) - 1]
if reached > 12
  meas tran tlate when v(edges)=12
  meas tran tearly when v(edges)=8
  let dtmax = (tlate - tearly)/2/50
  if dtmax < 5m
    set step_max = $&dtmax
  end
end
destroy all
reset
stop when v(edges) > 12
tran 1u 50 0 $step_max
let reached = v(edges)[length(v(edges)) - 1]
if reached > 12
  meas tran tlate when v(edges)=12
  meas tran tearly when v(edges)=8
  let dtmax = (tlate - tearly)/2/50
  if dtmax < 5m
    set step_max = $&dtmax
  end
end
destroy all
reset
save v(osc) v(vref) v(vout) v(edges)

* counted pass, 303 periods at about 50 points a period
stop when v(edges) > 606
tran 1u 50 0 $step_max
let osc = v(osc)
let vref = v(vref)
let vout = v(vout)
write model_pump.raw osc vref vout
.endc
.end
