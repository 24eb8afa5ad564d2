# ------------------------------------------------------------------------------
# nfet_on_well.tcl : nfet row on n-well inside its p+ ring
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# Magic turns an nfet into a pfet when n-well is painted over it, so the
# well is painted first and the row drawn on it.
case::start nfet_on_well
wigsettle::paint nwell -0.3 -0.3 1.2 1.3
set box [case::row $case::nfet]
case::ring p $box
case::save nfet_on_well
