# ------------------------------------------------------------------------------
# test_caparray.tcl : capacitor array placement and bad input
# ------------------------------------------------------------------------------
source [file join $harness::root lib wigsettle.tcl]

# Units of each capacitor and their centroid, in grid steps from the centre.
proc caparray_tally {grid} {
    set size [llength $grid]
    set middle [expr {($size - 1) / 2.0}]
    array set tally {}
    foreach line $grid row [lsearch -all $grid *] {
        foreach capacitor $line column [lsearch -all $line *] {
            if {![info exists tally($capacitor,units)]} {
                array set tally [list $capacitor,units 0 $capacitor,dx 0 $capacitor,dy 0]
            }
            incr tally($capacitor,units)
            set tally($capacitor,dx) [expr {$tally($capacitor,dx) + $column - $middle}]
            set tally($capacitor,dy) [expr {$tally($capacitor,dy) + $row - $middle}]
        }
    }
    return [array get tally]
}

proc caparray_centred {grid counts} {
    set tally [caparray_tally $grid]
    foreach count $counts index [lsearch -all $counts *] {
        if {[dict get $tally $index,units] != $count} {
            return 0
        }
        if {abs([dict get $tally $index,dx]) > 1e-9 || abs([dict get $tally $index,dy]) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc caparray_symmetric {grid} {
    set turned [lreverse [lmap line $grid {lreverse $line}]]
    set same 1
    foreach line $grid other $turned {
        foreach a $line b $other {
            if {($a < 0) != ($b < 0) || ($a >= 0 && $a != $b)} {
                set same 0
            }
        }
    }
    return $same
}

# ==============================================================================
# Placement
# ==============================================================================

harness::test "caparray 1:4 puts capacitor 1 in the centre of a 3 x 3 grid" {
    set grid [wigsettle::caparray_place {1 4}]
    expr {[llength $grid] == 3 && [lindex $grid 1 1] == 0 && [caparray_centred $grid {1 4}]}
}
harness::test "caparray 4:1 puts capacitor 2 in the centre" {
    set grid [wigsettle::caparray_place {4 1}]
    expr {[lindex $grid 1 1] == 1 && [caparray_centred $grid {4 1}]}
}
harness::test "caparray 1:4 and 4:1 use the same positions" {
    set forward [wigsettle::caparray_place {1 4}]
    set backward [wigsettle::caparray_place {4 1}]
    set swapped [lmap line $backward {lmap value $line {expr {$value < 0 ? -1 : 1 - $value}}}]
    expr {$swapped eq $forward}
}
harness::test "caparray 1:4:2 centres every capacitor" {
    set grid [wigsettle::caparray_place {1 4 2}]
    expr {[llength $grid] == 3 && [lindex $grid 1 1] == 0 && [caparray_centred $grid {1 4 2}]}
}
harness::test "caparray placements are point-symmetric" {
    set symmetric 1
    foreach counts {{1 4} {4 1} {1 4 2} {2 2} {2 6} {3} {2 1 2}} {
        set grid [wigsettle::caparray_place $counts]
        if {![caparray_symmetric $grid] || ![caparray_centred $grid $counts]} {
            set symmetric 0
        }
    }
    set symmetric
}
harness::test "caparray even counts use an even grid where it fits" {
    expr {[llength [wigsettle::caparray_place {2 2}]] == 2}
}
harness::test "caparray dummy rings surround the placement" {
    set grid [wigsettle::caparray_place {1 4} 1]
    set inner [lmap line [lrange $grid 1 3] {lrange $line 1 3}]
    set ring [concat [lindex $grid 0] [lindex $grid end] \
        [lmap line $grid {lindex $line 0}] [lmap line $grid {lindex $line end}]]
    expr {[llength $grid] == 5 && $inner eq [wigsettle::caparray_place {1 4}]
          && [lsort -unique $ring] eq {-1}}
}
harness::test_error "caparray counts 1 3 cannot be placed" "*caparray: parameter counts = '1 3' holds more than one odd count*" {
    wigsettle::caparray_place {1 3}
}
harness::test_error "caparray count 0 is refused" "*caparray: parameter counts = '4 0' holds '0'*" {
    wigsettle::caparray_place {4 0}
}

# ==============================================================================
# Bad input
# ==============================================================================

set result [harness::magic [file join $harness::root tests cases generators bad_caparray.tcl]]
set lines [harness::case_lines [lindex $result 1]]
harness::test "caparray bad input script ran" {
    expr {[lindex $result 0] == 0 && [dict size $lines] == 12}
}
foreach name {caparray_good caparray_at_limit} {
    harness::test "caparray good call draws ($name)" {
        lassign [dict get $lines $name] code empty message
        expr {$code == 0 && $empty == 0}
    }
}

harness::expect_stops $lines {
    caparray_two_odd       "*caparray: parameter counts = '1 3' holds more than one odd count*"
    caparray_zero_count    "*caparray: parameter counts = '1 0' holds '0'*"
    caparray_zero_w        "*caparray: parameter w = '0' must be positive"
    caparray_missing_tops  "*caparray: parameter tops is missing"
    caparray_garbled_w     "*caparray: parameter w = 'abc' is not a number"
    caparray_small_l       "*caparray: parameter l = '1.500' is below 2.0 um"
    caparray_edge_w        "*caparray: parameter w = '1.995' is below 2.0 um"
    caparray_bottom_count  "*caparray: parameter bottoms names 1 nets for 2 capacitors"
    caparray_repeated_net  "*caparray: parameters tops and shield both name net ta"
    caparray_same_tops     "*caparray: parameter tops = 'ta ta' repeats a net"
}
