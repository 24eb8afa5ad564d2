# ------------------------------------------------------------------------------
# both_kinds.tcl : nfet and pfet, each in its ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start both_kinds
case::transistor nfet ndiff 0 1.0 0.5
case::ring p {-0.64 -0.47 1.14 1.47}
case::transistor pfet pdiff 6 1.0 0.5
case::ring n {5.36 -0.47 7.14 1.47}
case::save both_kinds
