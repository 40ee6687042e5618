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
cstore vout 0 10p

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

* figures of the sizing loop
* The first step limits are about 1/50 of the ring's periods at 120 mV (32 to 34 us at ff_hot,
* 0.81 to 0.92 ms at tt, 66 to 88 ms at ss_cold). A sizing pass goes on as the counted pass at
* 40 to 80 step limits a period, and the pass at 5 ms steps that looks for a dead ring runs to 19 s.
set first_step_hot = "0.65u"
set first_step_warm = "16.3u"
set first_step_cold = "1.3m"
set points_least = 40
set points_most = 80
set counted_edges = 108
set dead_stop = 19
set tran_stop = 20
set bench_saves = ( v(osc) v(vref) v(edges) )
set bench_name = "ring_core bench"
.include $ROOT/tb/sizing.control

let osc = v(osc)
let vref = v(vref)
write ring_core.raw osc vref
.endc
.end
