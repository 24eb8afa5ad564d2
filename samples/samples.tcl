# ------------------------------------------------------------------------------
# samples.tcl : sample cells of the generator library
# ------------------------------------------------------------------------------

namespace eval samples {
    variable cells {
        mirror_n14 {
            mirror type sky130_fd_pr__nfet_01v8 w 2.0 l 1.0 ratio {1 4}
                   gate g source vss drains {da db}
        }
        mirror_n12 {
            mirror type sky130_fd_pr__nfet_01v8 w 2.0 l 1.0 ratio {1 2}
                   gate g source vs1 drains {da db} supply vss
        }
        mirror_p11 {
            mirror type sky130_fd_pr__pfet_01v8 w 4.0 l 0.5 ratio {1 1}
                   gate g source vdd drains {da db} ring 0.5
        }
        pair_p44 {
            diffpair type sky130_fd_pr__pfet_01v8 w 2.5 l 0.5 fingers 16 rows 4
                     tail tail gates {ga gb} drains {da db} well source
        }
        pair_p212 {
            diffpair type sky130_fd_pr__pfet_01v8 w 6.0 l 1.0 fingers 24 rows 2
                     tail tail gates {ga gb} drains {da db} well source
        }
        pair_p22 {
            diffpair type sky130_fd_pr__pfet_01v8 w 1.0 l 0.15 fingers 4 rows 2
                     tail tail gates {ga gb} drains {da db} well supply supply vdd
        }
        pair_n24 {
            diffpair type sky130_fd_pr__nfet_01v8 w 2.0 l 0.5 fingers 8 rows 2
                     tail tail gates {ga gb} drains {da db} supply vss
        }
        caps_14 {
            caparray w 10.0 l 10.0 counts {1 4}
                     tops {ta tb} bottoms {ba bb} shield shield
        }
        caps_142 {
            caparray w 15.66 l 15.66 counts {1 4 2}
                     tops {t1 to tn} bottoms {b1 bo bn} shield shield
        }
        tgate_small {
            tgate wn 1.0 ln 0.15 wp 2.0 lp 0.15 fingers 2
        }
        tgate_large {
            tgate wn 2.0 ln 0.15 wp 4.0 lp 0.15 fingers 4 ring 0.5
        }
        ring_p_small {
            ringed kind p width 0.34 net vss
                   type sky130_fd_pr__nfet_01v8 w 1.0 l 0.15 units 1
        }
        ring_p_large {
            ringed kind p width 0.6 net vss
                   type sky130_fd_pr__nfet_01v8 w 5.0 l 0.5 units 2
        }
        ring_n_small {
            ringed kind n width 0.34 net vdd
                   type sky130_fd_pr__pfet_01v8 w 1.0 l 0.15 units 1
        }
        ring_n_large {
            ringed kind n width 0.6 net vdd
                   type sky130_fd_pr__pfet_01v8 w 5.0 l 0.5 units 2
        }
        res_xhigh_1 {
            polyres kind res_xhigh_po w 1.41 l 10 segments 1
        }
        res_xhigh_4 {
            polyres kind res_xhigh_po w 0.69 l 8 segments 4
        }
        res_high_2 {
            polyres kind res_high_po w 0.69 l 4 segments 2
        }
        res_high_3 {
            polyres kind res_high_po w 2.85 l 6 segments 3 dummies 2 ring 0.5
        }
    }
}

# One plain device with a ring of its own net around it.
proc samples::ringed {args} {
    set type  [dict get $args type]
    set units [dict get $args units]
    set row [wigsettle::row ringed $type [dict get $args w] [dict get $args l] \
        [lrepeat $units 0] 0 g s d]
    set guard [wigsettle::guard [dict get $args kind] [dict get $row bbox] \
        [dict get $args width] [dict get $args net]]
    set terminals [dict get $row terminals]
    dict set terminals ring [dict get $guard terminals bottom]
    return [dict create terminals $terminals bbox [dict get $guard bbox]]
}

proc samples::draw {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "samples: no sample cell named $name"
    }
    set call [dict get $cells $name]
    set generator [lindex $call 0]
    if {$generator eq "ringed"} {
        return [ringed {*}[lrange $call 1 end]]
    }
    return [wigsettle::$generator {*}[lrange $call 1 end]]
}
