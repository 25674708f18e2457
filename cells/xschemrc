# xschemrc for the Mostrim leaves: the kit's own rc, then this folder for the
# leaves' own symbols. The top level is netlisted as a .subckt whose port order
# is the pin order of the leaf's .sym. No waveform-viewer server in batch runs.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
unset -nocomplain bespice_listen_port
