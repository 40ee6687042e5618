* lake-ember hand-over into the main converter, from 0 V
* VIN ramps through the generator's 5 ohm with the store and VMAIN at 0 V. Once PG has closed the
* switch and the store has shared into VMAIN, a current source standing for the running converter
* ramps VMAIN to 1.8 V, where it is held. The run stops 2 ms after the converter starts, or on a
* count of osc periods.

* The store and VMAIN sit behind gigaohms at ss_cold, where the default gmin would load them.
* Gear integration is not used: after the release at tt it shrank the step until the run stalled.
.option gmin=1e-16 abstol=1e-17 klu

vgen gen 0 pwl(0 0 50u {vdd})
rgen gen vin 5
vref vref 0 {vdd}
.include $ROOT/ip/lake_ember.spice
vmeter_main vmain vmain_pin 0
xdut vin vout vmain_pin pg osc 0 lake_ember
cstore vout 0 10p

* main converter's controller, waiting on 2 pF and 5 Gohm
xmain_cap vmain 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rmain vmain 0 5g

* start-up kick, as in the whole bench
ikick 0 osc pwl(0 0 50u 0 50.01u 10p 50.25u 10p 50.26u 0)

* period counter, observes osc only
* Two milliseconds after the converter starts the counter is driven past any count, so the run
* ends there at tt and ss_cold, with VMAIN held near 1.8 V for about 1.5 ms. At ss_cold each
* further period of the microsecond steps costs minutes. At ff_hot the count ends the run first,
* about 1 ms after the start, and the count alone ends a run whose converter never starts.
bedge 0 edges i = (time > 50u ? abs(ddt(0.5*tanh((v(osc) - 0.5*v(vref))/(0.05*v(vref))))) : 0) + (v(timer) > {delay} + 2m ? 1e7 : 0)
cedge edges 0 1
redge edges 0 1e12

* running converter
* The controller starts the converter once VMAIN has stayed above 0.3 V for 2 ms, 1.5 ms at ff_hot.
* At ss_cold the shared store on 5 Gohm falls to the release level in about 13 ms, and there a
* delay of 3 ms made the run four times slower. The closed switch is judged from 1 ms after the
* closing until the converter starts. The converter drives 30 nA, because at
* ff_hot a store above the pump's own level sends several nanoamperes back through its 85 Mohm,
* and its current falls smoothly to what VMAIN draws near 1.8 V. A stiff clamp there made the
* trapezoidal steps ring by hundreds of nanoamperes in the current read at the vmain pin. start is
* the time it started, 1e6 before.
.param delay={temper < 13.5 ? 2m : (temper < 48.5 ? 2m : 1.5m)}
btimer 0 timer i = v(vmain) > 0.3 ? 1 : 0
ctimer timer 0 1
rtimer timer 0 1e15
bstart start 0 v = v(timer) > {delay} ? time - v(timer) + {delay} : 1e6
bconverter 0 vmain i = v(timer) > {delay} ? 15n*(1 - tanh((v(vmain) - 1.75)/25m)) : 0

* From 0.3 ms before the converter starts, a small sine of 50 us on its own node holds the time
* step near 7 us, so no latch in the hand-over jumps within one long step. At ss_cold the step
* limit is 211 us, which a 50 us sine alone aliases: steps of 150 to 210 us went on through it and
* the converter started inside one of them. A sine of 1 ms from 1 ms before the start first brings
* the steps down to tens of microseconds. Steps near 1 us cost tens of Newton iterations each at
* ss_cold, where the shared store sits at the detector's falling threshold, and that run did not
* end within 30 minutes.
bpace 0 pace i = (v(timer) > {delay} - 1m ? 100n*sin(2*3.14159265*time/1m) : 0) + (v(timer) > {delay} - 0.3m ? 100n*sin(2*3.14159265*time/50u) : 0)
cpace pace 0 1p
rpace pace 0 1meg

.control
set num_threads=1

* figures of the sizing loop, as in the whole bench
set first_step_hot = "0.256u"
set first_step_warm = "3.74u"
set first_step_cold = "211u"
set points_least = 45
set points_most = 80
* PG rises about 118, 132 and 165 periods after the ramp at ss_cold, tt and ff_hot. Each count
* leaves room for the converter's start and the 2 ms after it, with some periods spare.
let count = 720
if $temp < 48.5
  let count = 340
end
if $temp < 13.5
  let count = 280
end
set counted_edges = "$&count"
set dead_stop = 49
set tran_stop = 50
set bench_saves = ( v(osc) v(vref) v(vout) v(vmain) v(pg) v(edges) v(start) v(xdut.xhandover.gate) v(xdut.xhandover.well) i(vmeter_main) )
set bench_name = "handover bench"
.include $ROOT/tb/sizing.control

let osc = v(osc)
let vref = v(vref)
let vout = v(vout)
let vmain = v(vmain)
let pg = v(pg)
let start = v(start)
let gate = v(xdut.xhandover.gate)
let well = v(xdut.xhandover.well)
let imain = i(vmeter_main)
settype notype imain
write handover.raw osc vref vout vmain pg start gate well imain
.endc
.end
