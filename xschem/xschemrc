# the kit's set-up comes first, so its devices and models are known here as well
if {[info exists env(PDK_ROOT)] && [file exists $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
} else {
  puts stderr "no sky130A xschem set-up under PDK_ROOT"
}

# batch netlists run side by side, and each would listen on the kit's simulator port
unset -nocomplain bespice_listen_port

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
