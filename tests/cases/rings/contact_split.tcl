# ------------------------------------------------------------------------------
# contact_split.tcl : p+ ring contact piece split by a bump
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A run of 3.0 um without contacts, with one tap contact and via 0.2 um long
# in its middle. A bump of tap contact beside it makes Magic write the tap
# contact as three pieces, none of which holds a cut alone.
case::start contact_split
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
set start [expr {$y1 + 0.4}]
case::uncontact {psc viali} $x2 $start $X2 [expr {$start + 3.0}]

set centre [expr {($x2 + $X2) / 2.0}]
set bottom [expr {$start + 1.4}]
foreach layer {psc viali} {
    wigsettle::paint $layer [expr {$centre - 0.085}] $bottom [expr {$centre + 0.085}] [expr {$bottom + 0.2}]
}
wigsettle::paint psc [expr {$centre + 0.085}] [expr {$bottom + 0.05}] $X2 [expr {$bottom + 0.15}]
case::save contact_split
