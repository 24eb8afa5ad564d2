# ------------------------------------------------------------------------------
# no_well.tcl : pfet row in an n+ ring with the n-well cut away inside
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_well
set ring [case::ring n [case::row $case::pfet]]
case::erase nwell {*}[dict get $ring inner]
case::save no_well
