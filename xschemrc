# xschem set-up of the project
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/symbols
set netlist_type spice
set spiceprefix 1
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
