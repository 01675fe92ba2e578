# xschem set-up for Jestr: the kit's own set-up (symbols of sky130_fd_pr), then this folder's leaves.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# Each leaf is netlisted as a .subckt with its pins as ports.
set top_is_subckt 1
set netlist_dir [file dirname [info script]]/../build/netlist
