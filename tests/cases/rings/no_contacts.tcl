# ------------------------------------------------------------------------------
# no_contacts.tcl : p+ ring with no tap contacts and no vias
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

case::start no_contacts
set ring [case::ring p [case::row $case::nfet]]
lassign [dict get $ring inner] x1 y1 x2 y2
lassign [dict get $ring outer] X1 Y1 X2 Y2

# the four sides; the row's own vias stay
foreach side [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
                   [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]] {
    case::uncontact {psc viali} {*}$side
}
case::save no_contacts
