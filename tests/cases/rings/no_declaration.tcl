# ------------------------------------------------------------------------------
# no_declaration.tcl : p+ ring with a port but no declared net
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_declaration
set ring [wigsettle::guard p [case::row $case::nfet] 0.34 vss]
lassign [dict get $ring bbox] X1 Y1
case::erase labels $X1 $Y1 [expr {$X1 + 0.34}] [expr {$Y1 + 0.34}]
case::tie $ring
case::save no_declaration
