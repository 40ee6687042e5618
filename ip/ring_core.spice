* ring_core: Schmitt-trigger ring and two-phase buffer
.include st_stage.spice
.include ring.spice
.include buffer.spice
.subckt ring_core vin osc clk clkb vss
xring osc vin vss ring
xbuffer osc clk clkb vin vss buffer
.ends ring_core
