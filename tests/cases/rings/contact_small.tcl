# ------------------------------------------------------------------------------
# contact_small.tcl : p+ ring side with a 0.165 um contact piece
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A run of 3.0 um without contacts, with one piece of tap contact and via
# in its middle. A piece of 0.17 um holds a cut, one of 0.165 um does not.
case::start contact_small
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
set start [expr {$y1 + 0.4}]
case::uncontact {psc viali} $x2 $start $X2 [expr {$start + 3.0}]

set centre [expr {($x2 + $X2) / 2.0}]
set bottom [expr {$start + 1.415}]
foreach layer {psc viali} {
    wigsettle::paint $layer [expr {$centre - 0.085}] $bottom [expr {$centre + 0.085}] [expr {$bottom + 0.165}]
}
case::save contact_small
