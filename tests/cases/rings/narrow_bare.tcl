# ------------------------------------------------------------------------------
# narrow_bare.tcl : narrow p+ ring with one long side uncontacted
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] case.tcl]

# The ring is 0.85 um wide inside, so the contacts of the left side lie
# within 1 um of the right side across the device, though not along the
# ring.
case::start narrow_bare
case::transistor nfet ndiff 0 4.0 0.15
case::tie [wigsettle::ring kind p box {-0.35 -0.3 0.5 4.3} net vss]
case::uncontact {psc viali} 0.5 -0.3 0.84 4.3
case::save narrow_bare
