* lake-ember model fit: ring_core frequency and supply current at one input
* The pump hangs on clk and clkb as their load, with its output on its own node capacitance.

* same gmin and abstol as the whole bench
.option gmin=1e-16 abstol=1e-17

.param vsupply={vdd}
vsupply vsupply 0 pwl(0 0 50u {vsupply})
vref vref 0 {vsupply}
vmeter vsupply vin_ring 0
xcore vin_ring osc clk clkb 0 ring_core
xpump vsupply clk clkb vout 0 pump

* wire loads of the top level
cwosc osc 0 5f
cwclk clk 0 20f
cwclkb clkb 0 20f
cwvout vout 0 15f

* start-up kick, as in the ring bench
ikick 0 osc pwl(0 0 50u 0 50.01u 10p 50.25u 10p 50.26u 0)

* period counter, observes osc only
bedge 0 edges i = time > 50u ? abs(ddt(0.5*tanh((v(osc) - 0.5*v(vref))/(0.05*v(vref))))) : 0
cedge edges 0 1
redge edges 0 1e12

.control
set num_threads=1

* coarse passes, only to size the time step, as in the ring bench
set step_max = 5m
set stop_time = 20
stop when v(edges) > 12
tran 1u 20 0 $step_max
let reached = v(edges)[length(v(edges)) - 1]
* a ring short of six periods here is dead, and this pass is its record
if reached > 12
  meas tran tlate when v(edges)=12
  meas tran tearly when v(edges)=8
  let dtmax = (tlate - tearly)/2/50
  let tcap = tlate + 30*(tlate - tearly)/2
  if dtmax < 5m
    set step_max = $&dtmax
    set stop_time = $&tcap
  end
else
  let osc = v(osc)
  let vref = v(vref)
  let iring = i(vmeter)
  settype notype iring
  write model_ring.raw osc vref iring
  quit
end
destroy all
reset
stop when v(edges) > 12
tran 1u $stop_time 0 $step_max
let reached = v(edges)[length(v(edges)) - 1]
if reached > 12
  meas tran tlate when v(edges)=12
  meas tran tearly when v(edges)=8
  let dtmax = (tlate - tearly)/2/50
  let tcap = tlate + 150*(tlate - tearly)/2
  if dtmax < 5m
    set step_max = $&dtmax
    set stop_time = $&tcap
  end
end
destroy all
reset
save v(osc) v(vref) v(edges) i(vmeter) v(clk) v(clkb)

* counted pass, 56 periods at about 50 points a period
* The counter also adds the small swings of start-up, so it asks for four periods more than the
* 52 that the bench reads.
* A ring that decays after the coarse passes stops 150 of their periods on, three times the count,
* because a ring near its start-up input can still slow down after the coarse passes.
stop when v(edges) > 112
tran 1u $stop_time 0 $step_max
let osc = v(osc)
let vref = v(vref)
let iring = i(vmeter)
let clk = v(clk)
let clkb = v(clkb)
settype notype iring
write model_ring.raw osc vref iring clk clkb
.endc
.end
