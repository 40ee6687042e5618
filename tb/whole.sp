* lake-ember whole cold starter from the generator
* VIN ramps through the generator's 5 ohm. The run stops 307 edge-counter periods after the ramp, or at the cap. The counter also adds the
* small swings of start-up, so a few periods are spare over the 301 that are read.

* VOUT sits behind gigaohms at ss_cold, where the default gmin of 1 pS on each junction would
* load it by picoamperes, as much as the detector itself.
* KLU took a third off the ring and whole runs of the drawn core, with the figures the same
* to 0.3%.
.option gmin=1e-16 abstol=1e-17 klu

vgen gen 0 pwl(0 0 50u {vdd})
rgen gen vin 5
vref vref 0 {vdd}
.include $ROOT/ip/lake_ember.spice
* VMAIN is left open, so the rows keep their meaning with the hand-over loading VOUT
xdut vin vout vmain pg osc 0 lake_ember
* The store is an ideal 10 pF, since the kit's MIM moves by 11% with the cap corner.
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
* The first step limits are about 1/50 of the ring's periods at 200 mV (12.8 us at ff_hot,
* 187 us at tt, 10.6 ms at ss_cold), since at 30 points a period the edge counter reached its
* count at ss_cold after only 272 periods. A sizing pass goes on as the counted pass at 45 to 80
* step limits a period, and the pass at 5 ms steps that looks for a dead ring runs to 49 s.
set first_step_hot = "0.256u"
set first_step_warm = "3.74u"
set first_step_cold = "211u"
set points_least = 45
set points_most = 80
set counted_edges = 614
set dead_stop = 49
set tran_stop = 50
* reset drops the saved resistor currents, so the loop gives this list again before every run
set bench_saves = ( v(osc) v(vref) v(vout) v(pg) v(edges) i(vgen) @r.xdut.rwring[i] @r.xdut.rwpump[i] )
set bench_name = "whole bench"
.include $ROOT/tb/sizing.control

let osc = v(osc)
let vref = v(vref)
let vout = v(vout)
let pg = v(pg)
let igen = -i(vgen)
let iring = @r.xdut.rwring[i]
let ipump = @r.xdut.rwpump[i]
write whole.raw osc vref vout pg igen iring ipump
.endc
.end
