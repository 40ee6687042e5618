* a small top cell: a buffer of one inverter drawn one device at a time and one whose N the
* schematic writes with m
.include cells.spice
.subckt top a y vdd vss
xb a y vdd vss buf
.ends top
