# ------------------------------------------------------------------------------
# li_split.tcl : p+ ring with tap contacts not joined to vias
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# A ring 0.6 um wide carries its tap contacts along the inner half and its
# vias along the outer half of every side, 0.14 um apart. A loop cut from
# the li between them leaves the tap without a path to metal1.
case::start li_split
set box [case::row $case::nfet]
set ring [wigsettle::guard p $box 0.6 vss]
case::tie $ring
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring bbox] X1 Y1 X2 Y2
foreach side [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
                   [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]] {
    case::uncontact {psc viali} {*}$side
}

# strips at 0.06 and 0.37 um out from the inner box
foreach {layer near} {psc 0.06 viali 0.37} {
    set far [expr {$near + 0.17}]
    wigsettle::paint $layer [expr {$x1 + 0.12}] [expr {$y1 - $far}] [expr {$x2 - 0.12}] [expr {$y1 - $near}]
    wigsettle::paint $layer [expr {$x1 + 0.12}] [expr {$y2 + $near}] [expr {$x2 - 0.12}] [expr {$y2 + $far}]
    wigsettle::paint $layer [expr {$x1 - $far}] [expr {$y1 + 0.12}] [expr {$x1 - $near}] [expr {$y2 - 0.12}]
    wigsettle::paint $layer [expr {$x2 + $near}] [expr {$y1 + 0.12}] [expr {$x2 + $far}] [expr {$y2 - 0.12}]
}

# li loop cut between 0.25 and 0.33 um out
lassign [wigsettle::grown [list $x1 $y1 $x2 $y2] 0.33] u1 v1 u2 v2
lassign [wigsettle::grown [list $x1 $y1 $x2 $y2] 0.25] w1 z1 w2 z2
case::erase locali $u1 $v1 $u2 $z1
case::erase locali $u1 $z2 $u2 $v2
case::erase locali $u1 $v1 $w1 $v2
case::erase locali $w2 $v1 $u2 $v2
case::save li_split
