# xschem set-up of the bias block's symbol and testbench
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlists and simulations go to build/, beside the block's own views
set netlist_dir [file dirname [file dirname [file normalize [info script]]]]/build/xschem/simulations
