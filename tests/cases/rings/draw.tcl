# ------------------------------------------------------------------------------
# draw.tcl : draws several ring cases in one Magic run
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set names [lassign $::argv folder]
foreach name $names {
    set ::argv [list $folder]
    source [file join $here $name.tcl]
}
