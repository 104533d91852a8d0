# TEMVIS xschem set-up: the kit's own xschemrc, then this folder for the project's leaf cells.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
set undo_type memory
