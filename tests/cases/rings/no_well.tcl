# ------------------------------------------------------------------------------
# no_well.tcl : pfet row in an n+ ring, no n-well
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_well
set ring [case::ring n [case::row $case::pfet]]
case::erase nwell {*}[dict get $ring inner]
case::save no_well
