# ------------------------------------------------------------------------------
# two_declarations.tcl : p+ ring declared on two nets
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A second declaration, of vdd, lies on the ring's right side.
case::start two_declarations
set ring [wigsettle::guard p [case::row $case::nfet] 0.34 vss]
case::tie $ring
wigsettle::declare vdd [dict get $ring terminals right box]
case::save two_declarations
