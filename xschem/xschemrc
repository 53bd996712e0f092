# WOOL xschemrc: the kit's set-up, then WOOL's own schematics and symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# Netlist every schematic as a .subckt of its own name, for LVS.
set lvs_netlist 1
set spiceprefix 1
