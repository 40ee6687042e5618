* ring_core start-up, driving the pump into the store
* VIN ramps through the generator's 5 ohm. The run stops 54 edge-counter periods after the ramp, or at the cap. The counter also adds the
* small swings of start-up, so two periods are spare over the 52 that are read.
* Sign-off puts the extracted ring_core in place of the schematic included here.

* The ring's off devices carry fractions of a picoampere at ss_cold, so gmin and abstol sit
* well below the default 1 pS and 1 pA.
* KLU took a third off the ring and whole runs of the drawn core, with the figures the same
* to 0.3%.
.option gmin=1e-16 abstol=1e-17 klu

vgen gen 0 pwl(0 0 50u {vdd})
rgen gen vin 5
vref vref 0 {vdd}

* ring_core and the pump fed and loaded as in the top level, wire loads included
.include $ROOT/ip/ring_core.spice
.include $ROOT/ip/pump.spice
rwring vin vin_ring 0.2
rwpump vin vin_pump 0.2
xdut vin_ring osc clk clkb 0 ring_core
xpump vin_pump clk clkb vout 0 pump
cwosc osc 0 5f
cwclk clk 0 20f
cwclkb clkb 0 20f
cwvout vout 0 15f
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
save v(osc) v(vref) v(edges)

* sizing passes, each from zero to six periods
* A ring run with steps near its own period comes out several times too slow, so the step is
* held to about 1/50 of the period. The first pass guesses that step from the temperature, as
* the ring's periods at 120 mV give it (66 to 88 ms at ss_cold, 0.81 to 0.92 ms at tt, 32 to
* 34 us at ff_hot). A pass whose periods 5 and 6 last 40 to 80 step limits each goes on as the
* counted pass; any other is run again from zero at 1/50 of the period it found, up to three
* passes. A first pass that finds no six periods by 2000 of its steps runs again at 5 ms to
* 19 s, and a ring still dead there reads as dead.
let cap = 0.65u
if $temp < 48.5
  let cap = 16.3u
end
if $temp < 13.5
  let cap = 1.3m
end
let first = cap
let counted = 0
let pass = 0
while pass < 3
  let pass = pass + 1
  set step_max = "$&cap"
  let stop_at = 50u + 2000*first
  if cap > first
    let stop_at = 19
  end
  set stop_at = "$&stop_at"
  stop when v(edges) > 12
  stop when time > $stop_at
  tran 1u 20 0 $step_max
  let reached = v(edges)[length(v(edges)) - 1]
  let dead = 1
  if reached > 12
    let dead = 0
    meas tran tlate when v(edges)=12
    meas tran tearly when v(edges)=8
    let points = (tlate - tearly)/2/cap
    if points >= 40 & points <= 80
      let counted = 1
    end
  end
  if (dead = 1) & (cap >= 5m)
    let counted = 1
  end
  if counted = 1
    * counted pass, on from where the sizing pass stopped
    delete all
    stop when v(edges) > 108
    resume
    break
  end
  if dead = 1
    let cap = 5m
  else
    let cap = (tlate - tearly)/2/50
    if cap > 5m
      let cap = 5m
    end
  end
  destroy all
  reset
end
if counted = 0
  * counted pass from zero, at the step the last sizing pass found
  destroy all
  reset
  set step_max = "$&cap"
  stop when v(edges) > 108
  tran 1u 20 0 $step_max
end
echo "ring bench: $&pass sizing passes, counted pass resumed: $&counted, step limit $&cap s"
let osc = v(osc)
let vref = v(vref)
write ring_core.raw osc vref
.endc
.end
