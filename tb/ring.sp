* lake-ember ring start-up
* VIN ramps through the generator's 5 ohm. The run stops 54 edge-counter periods after the ramp, or at the cap. The counter also adds the
* small swings of start-up, so two periods are spare over the 52 that are read.

* The ring's off devices carry fractions of a picoampere at ss_cold, so gmin and abstol sit
* well below the default 1 pS and 1 pA.
.option gmin=1e-16 abstol=1e-17

vgen gen 0 pwl(0 0 50u {vdd})
rgen gen vin 5
vref vref 0 {vdd}
.include $ROOT/ip/lake_ember.spice
xdut vin vout pg osc 0 lake_ember
xstore vout 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* start-up kick
* The transient has no device noise, so 10 pA for 0.25 us (2.5 aC) is injected at the end of
* the ramp to move the ring off its metastable point. On the 0.29 pF of osc at tt that is
* about 9 uV, under 0.01% of VIN.
ikick 0 osc pwl(0 0 50u 0 50.01u 10p 50.25u 10p 50.26u 0)

* period counter, observes osc only
* Each full swing of osc across VIN/2 adds one unit to v(edges), so a period adds two.
bedge 0 edges i = time > 50u ? abs(ddt(0.5*tanh((v(osc) - 0.5*v(vref))/(0.05*v(vref))))) : 0
cedge edges 0 1
redge edges 0 1e12

.control
set num_threads=1

* coarse passes, only to size the time step
* A ring run with steps near its own period comes out several times too slow, so the first
* pass sizes the second, and the second, at about 50 points a period, sizes the counted pass at about 50 as well.
* A ring that never reaches six periods keeps the 5 ms step and reads as dead.
set step_max = 5m
stop when v(edges) > 12
tran 1u 20 0 $step_max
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
tran 1u 20 0 $step_max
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
save v(osc) v(vref) v(edges)

* counted pass, about 50 points a period
stop when v(edges) > 108
tran 1u 20 0 $step_max
let osc = v(osc)
let vref = v(vref)
write ring.raw osc vref
.endc
.end
