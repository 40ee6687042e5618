# The kit's netgen set-up, with the schematic's estimated wire loads left out
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore class c
