# Flat extraction of the drawn ring_core: devices only for LVS, or with capacitance for simulation
crashbackups stop
drc off
gds read $env(LAYOUT_GDS)
load ring_core
flatten ring_core_flat
load ring_core_flat
cellname delete ring_core
cellname rename ring_core_flat ring_core
select top cell
extract do local
extract no resistance
extract all
ext2spice subcircuit top on
if {$env(EXTRACT_MODE) eq "lvs"} {
    ext2spice lvs
} else {
    ext2spice cthresh 0
}
ext2spice -o $env(NETLIST)
quit -noprompt
