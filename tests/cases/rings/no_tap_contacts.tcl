# ------------------------------------------------------------------------------
# no_tap_contacts.tcl : p+ ring with vias but no tap contacts
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_tap_contacts
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2
foreach side [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
                   [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]] {
    case::uncontact psc {*}$side
}
case::save no_tap_contacts
