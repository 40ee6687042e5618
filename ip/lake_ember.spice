* lake_ember: cold starter top level
.include ring_core.spice
.include pump.spice
.include pg.spice
.include handover.spice
.subckt lake_ember vin vout vmain pg osc vss

* supply feeds, split so that each block's charge can be read
rwring vin vin_ring 0.2
rwpump vin vin_pump 0.2

xcore vin_ring osc clk clkb vss ring_core
xpump vin_pump clk clkb vout vss pump
xpg vout pg vss pg
xhandover vout vmain pg vss handover

* estimated wire loads between blocks
cwosc osc vss 5f
cwclk clk vss 20f
cwclkb clkb vss 20f
cwvout vout vss 15f
cwpg pg vss 5f
cwvmain vmain vss 5f
.ends lake_ember
