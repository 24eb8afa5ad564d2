# ------------------------------------------------------------------------------
# no_device.tcl : p+ ring with nothing inside
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_device
wigsettle::ring kind p box {0 0 2 2} net vss
case::save no_device
