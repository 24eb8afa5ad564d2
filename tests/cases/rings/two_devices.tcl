# ------------------------------------------------------------------------------
# two_devices.tcl : two nfets, only the left one ringed
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start two_devices
case::transistor nfet ndiff 0 1.0 0.5
case::transistor nfet ndiff 5 1.0 0.5
case::ring p {-0.64 -0.47 1.14 1.47}
case::save two_devices
