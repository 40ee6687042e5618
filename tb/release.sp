* lake-ember hand-over release, the hand-over and the detector alone
* The store charges through the pump's Rout from a slow source, holds below the trip so that the
* hand-over's leakage settles, and rises on until PG closes the switch. A fixed time later a
* current source standing for the main converter ramps VMAIN to 1.8 V, where it is held.

* Femtoampere currents at ss_cold need gmin and abstol far below their defaults.
.option gmin=1e-16 abstol=1e-17 method=gear

* pump behind the store
* Rout = N*T/(2*Cf), N = 4 and Cf = 0.30 pF, from the ring period of the whole run at 200 mV:
* 10.57 ms at ss_cold, 186.8 us at tt and 12.78 us at ff_hot. The temperature is the only part
* of the corner that the deck sees, so it picks the period.
.param period={temper < 13.5 ? 10.57m : (temper < 48.5 ? 186.8u : 12.78u)}
rout source vout r={4*period/(2*0.30p)}
cstore vout 0 10p

* source: to 0.42 V in 5 tau, held for 10, then on to 0.85 V in 5, tau = Rout*10 pF
* temper reaches a behavioural source only at run time, so tau is written out here.
btau tau 0 v = 4*(temper < 13.5 ? 10.57m : (temper < 48.5 ? 186.8u : 12.78u))/(2*0.30p)*10p
bsource source 0 v = 0.42*min(time/(5*v(tau)), 1) + 0.43*max(min((time - 15*v(tau))/(5*v(tau)), 1), 0)

* leak window, the last 3 tau of the hold, where the hand-over's current has settled
bwindow window 0 v = 0.25*(1 + tanh((time - 12*v(tau))/(0.01*v(tau))))*(1 + tanh((15*v(tau) - time)/(0.01*v(tau))))

* detector and hand-over, metered at the hand-over's pins
.include $ROOT/ip/pg.spice
.include $ROOT/ip/handover.spice
xpg vout pg 0 pg
vmeter_out vout vout_pin 0
vmeter_main vmain vmain_pin 0
xho vout_pin vmain_pin pg 0 handover

* main converter's controller, waiting
xmain_cap vmain 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
rmain vmain 0 5g

* PG risen: positive once PG is above 0.4 VOUT, out of its low band, with VOUT above 0.1 V
brisen risen 0 v = min(v(pg) - 0.4*v(vout), v(vout) - 0.1)

* running converter, 20 nA from 10 ms after PG rose and held at 1.8 V
* The control block sets the start time in vstart once PG has risen.
vstart start 0 1e6
* Once the converter is due, a small sine on its own node holds the time step near a microsecond,
* so that no latch in the hand-over can jump between states within one long step.
bpace 0 pace i = 100n*sin(2*3.14159265*time/20u)*0.5*(1 + tanh((time - v(start) + 200u)/10u))
cpace pace 0 1p
rpace pace 0 1meg
bconverter 0 vmain i = 20n*0.5*(1 + tanh((time - v(start))/10u))*0.5*(1 - tanh((v(vmain) - 1.8)/1m))

.control
set num_threads=1
save source vout vmain pg risen start window vmeter_out#branch vmeter_main#branch xho.gate xho.well

* tau as the deck's source computes it
let period = 12.78u
if $temp < 48.5
  let period = 186.8u
end
if $temp < 13.5
  let period = 10.57m
end
let tau = 4*period/(2*0.30p)*10p
let step_max = tau/20
let stop_at = 40*tau
set step_max = "$&step_max"
set stop_at = "$&stop_at"

* up to PG rising
stop when v(risen) > 0
stop when time > $stop_at
tran 1u 100 0 $step_max
let now = time[length(time) - 1]
if now < stop_at
  * converter from 10 ms later, until VMAIN reaches 1.79 V or 40 ms have passed
  let converter_at = now + 10m
  let stop_at = now + 40m
  set converter_at = "$&converter_at"
  set stop_at = "$&stop_at"
  alter vstart dc = $converter_at
  delete all
  stop when v(vmain) > 1.79
  stop when time > $stop_at
  resume
  let now = time[length(time) - 1]
  if now < stop_at
    * settling at 1.8 V for 2 ms
    let stop_at = now + 2m
    set stop_at = "$&stop_at"
    delete all
    stop when time > $stop_at
    resume
  end
end

let iout = i(vmeter_out)
let imain = i(vmeter_main)
let gate = v(xho.gate)
let well = v(xho.well)
let rout = 0*iout + 4*period/(2*0.30p)
settype notype iout imain rout
write release.raw source vout vmain pg iout imain gate well start window rout
.endc

.end
