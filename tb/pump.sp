* lake-ember pump charging the 10 pF store from VIN for 300 clock periods

.param tclk=56u
.param tedge={0.02*tclk}

* generator, ammeter into the pump's vin pin
vgen gen 0 pwl(0 0 50u {vdd})
rgen gen vsup 5
vipump vsup vin 0

* two-phase clock behind a buffer-like source resistance
* clkb rises with VIN during the ramp, as the buffer's output would, since a clock above
* VIN at start-up pushes the flying nodes below ground.
vclk clkgen 0 pulse(0 {vdd} 50u {tedge} {tedge} {tclk/2 - tedge} {tclk})
vclkbramp clkbramp 0 pwl(0 {-vdd} 50u 0)
vclkb clkbgen clkbramp pulse({vdd} 0 50u {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clkgen clk 3k
rclkb clkbgen clkb 3k

xdut vin clk clkb vout 0 pump
cstore vout 0 10p

.tran {tclk/100} {50u + 300*tclk} 0 {tclk/50}

.control
set num_threads=1
run
let ipump = i(vipump)
* plain name in the raw file, since a current vector is written as i(ipump)
settype notype ipump
write pump.raw v(vout) v(vin) ipump
.endc
.end
