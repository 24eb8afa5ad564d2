# ------------------------------------------------------------------------------
# wigsettle.tcl : generator library core, parameters and drawing
# ------------------------------------------------------------------------------

namespace eval wigsettle {
    variable here [file dirname [file normalize [info script]]]
    # least drawn width and length per device, um; MOS from the kit's model
    # bins, MIM from capm.1
    variable devices {
        sky130_fd_pr__nfet_01v8    {kind n diff ndiff gate nfet contact ndc wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8    {kind p diff pdiff gate pfet contact pdc wmin 0.42 lmin 0.15}
        sky130_fd_pr__cap_mim_m3_1 {kind c wmin 2.0 lmin 2.0}
        sky130_fd_pr__res_high_po  {kind r body xhrpoly wmin 0.35 lmin 0.51 lextra 0.16
                                    widths {0.35 0.69 1.41 2.85 5.73}}
        sky130_fd_pr__res_xhigh_po {kind r body uhrpoly wmin 0.35 lmin 0.51 lextra 0.16
                                    widths {0.35 0.69 1.41 2.85 5.73}}
    }
    # Poly resistors: l is the length that Magic extracts, which is the drawn
    # body plus lextra. The body must meet the 0.35 um of P+ poly.1a along
    # its length too, so lmin is 0.01 um above the kit's own 0.50. Magic's
    # sky130A.tech extracts only the listed widths, as fixed-width subcircuits
    # such as sky130_fd_pr__res_xhigh_po_1p41.
}

source [file join $wigsettle::here rules.tcl]

# ==============================================================================
# Parameters
# ==============================================================================

# Each spec entry is {name check default}; a default of - makes it required.
# Checks: length (um, positive, on grid), ring (a length no narrower than a
# guard ring), count (integer >= 1), counts (list of counts), dummies
# (integer >= 0), rect, device (MOS), resistor (kit name less its
# sky130_fd_pr__ prefix), kind, tie, net, nets, flag.
proc wigsettle::parameters {generator spec arguments} {
    if {[llength $arguments] % 2} {
        error "wigsettle $generator: parameters must be name value pairs"
    }
    set known {}
    foreach entry $spec {
        lappend known [lindex $entry 0]
    }
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "wigsettle $generator: unknown parameter $name (known: [join $known {, }])"
        }
    }

    set result [dict create]
    foreach entry $spec {
        lassign $entry name check default
        if {[dict exists $arguments $name]} {
            set value [dict get $arguments $name]
        } elseif {$default ne "-"} {
            set value $default
        } else {
            error "wigsettle $generator: parameter $name is missing"
        }
        dict set result $name [check_value $generator $name $check $value]
    }
    return $result
}

proc wigsettle::check_value {generator name check value} {
    variable devices
    set where "wigsettle $generator: parameter $name = '$value'"
    switch -- $check {
        length - ring {
            if {![string is double -strict $value]} {
                error "$where is not a number"
            }
            if {$value <= 0} {
                error "$where must be positive"
            }
            set units [expr {$value / [rule grid]}]
            if {abs($units - round($units)) > 1e-6} {
                error "$where is off the [rule grid] um grid"
            }
            set value [format %.3f $value]
            if {$check eq "ring" && $value < [ring_least]} {
                error "wigsettle $generator: parameter $name = '$value' must be at least [ring_least] um"
            }
            return $value
        }
        count - dummies {
            if {![string is integer -strict $value]} {
                error "$where is not an integer"
            }
            set least [expr {$check eq "count" ? 1 : 0}]
            if {$value < $least} {
                error "$where must be at least $least"
            }
            return [expr {int($value)}]
        }
        counts {
            if {[catch {llength $value} size] || $size == 0} {
                error "$where is not a list of counts"
            }
            foreach count $value {
                if {![string is integer -strict $count] || $count < 1} {
                    error "$where holds '$count', which is not a count of 1 or more"
                }
            }
            return $value
        }
        device {
            set mos [dict keys [dict filter $devices script {type fields} {
                expr {[dict get $fields kind] in {n p}}
            }]]
            if {$value ni $mos} {
                error "$where is not a known device ([join $mos {, }])"
            }
            return $value
        }
        resistor {
            set kinds {}
            dict for {type fields} $devices {
                if {[dict get $fields kind] eq "r"} {
                    lappend kinds [string map {sky130_fd_pr__ {}} $type]
                }
            }
            if {$value ni $kinds} {
                error "$where is not a known resistor ([join $kinds {, }])"
            }
            return $value
        }
        rect {
            if {[catch {llength $value} size] || $size != 4} {
                error "$where is not a box of four coordinates"
            }
            set rect {}
            foreach coordinate $value {
                if {![string is double -strict $coordinate]} {
                    error "$where holds '$coordinate', which is not a number"
                }
                set units [expr {$coordinate / [rule grid]}]
                if {abs($units - round($units)) > 1e-6} {
                    error "$where is off the [rule grid] um grid"
                }
                lappend rect [format %.3f $coordinate]
            }
            lassign $rect x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$where is empty"
            }
            return $rect
        }
        tie {
            if {$value ni {source supply}} {
                error "$where must be source or supply"
            }
            return $value
        }
        kind {
            if {$value ni {p n}} {
                error "$where must be p or n"
            }
            return $value
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$where is not a net name"
            }
            return $value
        }
        nets {
            if {[catch {llength $value} size] || $size == 0} {
                error "$where is not a list of net names"
            }
            foreach net $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                    error "$where holds '$net', which is not a net name"
                }
            }
            return $value
        }
        flag {
            if {![string is boolean -strict $value]} {
                error "$where is not a boolean"
            }
            return [expr {$value ? 1 : 0}]
        }
        default {
            error "wigsettle $generator: no check named $check"
        }
    }
}

proc wigsettle::device {type field} {
    variable devices
    return [dict get $devices $type $field]
}

# Least drawn width and length of a device, checked under the caller's
# parameter names
proc wigsettle::size_check {generator type wname w lname l} {
    foreach name [list $wname $lname] value [list $w $l] field {wmin lmin} {
        set least [device $type $field]
        if {$value < $least} {
            error "wigsettle $generator: parameter $name = '$value' is below $least um"
        }
    }
}

# Body tie and supply by device kind: a pfet's well follows its source, an
# nfet's ring taps the substrate.
proc wigsettle::mos_defaults {arguments} {
    if {[llength $arguments] % 2 == 0 && [dict exists $arguments type]} {
        set pfet [string match *pfet* [dict get $arguments type]]
        if {![dict exists $arguments well]} {
            dict set arguments well [expr {$pfet ? "source" : "supply"}]
        }
        if {![dict exists $arguments supply]} {
            dict set arguments supply [expr {$pfet ? "vdd" : "vss"}]
        }
    }
    return $arguments
}

proc wigsettle::body_check {generator kind well} {
    if {$kind eq "n" && $well eq "source"} {
        error "wigsettle $generator: parameter well = 'source' needs an isolated well, which an nfet in the substrate does not have"
    }
}

# Nets of the named parameters must all differ. Pairs of parameters listed in
# shared may name the same net.
proc wigsettle::distinct_nets {generator p names {shared {}}} {
    set owner [dict create]
    foreach name $names {
        set nets [dict get $p $name]
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "wigsettle $generator: parameter $name = '$nets' repeats a net"
        }
        foreach net $nets {
            if {[dict exists $owner $net]} {
                set other [dict get $owner $net]
                if {[list $other $name] ni $shared && [list $name $other] ni $shared} {
                    error "wigsettle $generator: parameters $other and $name both name net $net"
                }
            }
            dict set owner $net $name
        }
    }
}

# ==============================================================================
# Drawing
# ==============================================================================

proc wigsettle::snap {value} {
    set step [rule grid]
    return [format %.3f [expr {round($value / $step) * $step}]]
}

# Drawing offset, so that a generator can place another at a point
proc wigsettle::origin {} {
    variable origin
    if {![info exists origin]} {
        set origin {0 0}
    }
    return $origin
}

proc wigsettle::at {dx dy body} {
    variable origin
    set saved [origin]
    set origin [list [expr {[lindex $saved 0] + $dx}] [expr {[lindex $saved 1] + $dy}]]
    set code [catch {uplevel 1 $body} result options]
    set origin $saved
    return -options $options $result
}

proc wigsettle::shifted {rect} {
    lassign [origin] dx dy
    lassign $rect x1 y1 x2 y2
    return [list [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]] [snap [expr {$x2 + $dx}]] [snap [expr {$y2 + $dy}]]]
}

proc wigsettle::paint {layer x1 y1 x2 y2} {
    lassign [shifted [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "wigsettle: empty $layer box $x1 $y1 $x2 $y2"
    }
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::paint $layer
    return [list $x1 $y1 $x2 $y2]
}

# Magic draws via1 as the cut with its metal enclosure, 0.26 um square.
proc wigsettle::via1_at {x y} {
    set half [expr {[rule via.size] / 2.0 + [rule m1.via]}]
    set along [expr {$half + [rule m1.via.dir] - [rule m1.via]}]
    paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint metal1 [expr {$x - $half}] [expr {$y - $along}] [expr {$x + $half}] [expr {$y + $along}]
    paint metal2 [expr {$x - $along}] [expr {$y - $half}] [expr {$x + $along}] [expr {$y + $half}]
}

# Magic draws via2 as the cut with its metal2 enclosure, 0.28 um square;
# metal2 and metal3 are grown to their own enclosures around it.
proc wigsettle::via2_at {x y} {
    set half [expr {[rule via2.size] / 2.0 + [rule m2.via2]}]
    set along [expr {[rule via2.size] / 2.0 + [rule m2.via2.dir]}]
    set cover [expr {[rule via2.size] / 2.0 + [rule m3.via2]}]
    paint via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint metal2 [expr {$x - $along}] [expr {$y - $half}] [expr {$x + $along}] [expr {$y + $half}]
    paint metal3 [expr {$x - $cover}] [expr {$y - $cover}] [expr {$x + $cover}] [expr {$y + $cover}]
}

proc wigsettle::terminal {net layer rect} {
    return [dict create net $net layer $layer box $rect]
}

# Label and port on a terminal; ports are numbered in the order they are made.
# The port is made from a point box at the centre of the label, because Magic
# makes no port where a second label lies under the box (a ring's declaration
# at the corner of a ring side) and raises no Tcl error for it.
proc wigsettle::pin {name layer rect} {
    lassign [lmap value $rect {snap $value}] x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $name FreeSans 0.1 0 0 0 c $layer
    set x [snap [expr {($x1 + $x2) / 2.0}]]
    set y [snap [expr {($y1 + $y2) / 2.0}]]
    magic::box ${x}um ${y}um ${x}um ${y}um
    magic::port make
    if {[catch {magic::port name} made] || $made ne $name} {
        error "wigsettle pin: no port $name made on $layer at ($x1 $y1 $x2 $y2)"
    }
}

proc wigsettle::bounds {} {
    magic::select top cell
    set step [rule grid]
    return [lmap value [magic::box values] {format %.3f [expr {$value * $step}]}]
}

source [file join $wigsettle::here row.tcl]
source [file join $wigsettle::here ring.tcl]
source [file join $wigsettle::here mirror.tcl]
source [file join $wigsettle::here decap.tcl]
source [file join $wigsettle::here diffpair.tcl]
source [file join $wigsettle::here caparray.tcl]
source [file join $wigsettle::here tgate.tcl]
source [file join $wigsettle::here polyres.tcl]

package provide wigsettle 0.1
