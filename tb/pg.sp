* pg power-good detector bench

* The detector runs on femtoamperes to picoamperes. The default gmin puts 1 pS across every
* junction and abstol allows 1 pA of error, which moves the ss_cold threshold by about 0.1 V.
* Gear integration avoids trapezoidal ringing in ipg after PG switches.
.option gmin=1e-16 abstol=1e-17 method=gear
.param ramp=1e5

* store behind the pump
* Rout = N*T/(2*Cf), N = 4 and Cf = 0.30 pF, from the ring period of the whole run at 200 mV:
* 10.57 ms at ss_cold, 186.8 us at tt and 12.78 us at ff_hot. The temperature is the only part
* of the corner that the deck sees, so it picks the period.
.param period={temper < 13.5 ? 10.57m : (temper < 48.5 ? 186.8u : 12.78u)}
vtriangle source 0 pwl(0 0 {ramp} 1.0 {2*ramp} 0)
rout source vout r={4*period/(2*0.30p)}
cstore vout 0 10p

* detector, metered at its supply pin
.include $ROOT/ip/pg.spice
vmeter vout vout_pin 0
xdut vout_pin pg 0 pg

* next stage
xload_p pg_b pg vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_n pg_b pg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save source vout pg vmeter#branch

* slow ramp
* At ss_cold the detector takes up to about a second to switch, so ramps of 1e5 s and
* 1e4 s keep its delay near 0.1 mV and its displacement current negligible.
tran 50 2e5 0 50
let ipg = i(vmeter)
settype notype ipg
write pg_slow.raw source vout pg ipg

* fast ramp, ten times the rate
alterparam ramp=1e4
reset
tran 5 2e4 0 5
let ipg = i(vmeter)
settype notype ipg
write pg_fast.raw vout pg ipg
.endc

.end
