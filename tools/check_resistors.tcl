# ------------------------------------------------------------------------------
# check_resistors.tcl : extracted resistor bodies against the schematic
# ------------------------------------------------------------------------------
# Usage: tclsh tools/check_resistors.tcl CELL EXTRACTED SCHEMATIC [CELL EXTRACTED SCHEMATIC ...]

source [file join [file dirname [file normalize [info script]]] study_runs.tcl]

namespace eval resistors {
    # Half the 5 nm grid, in um. A schematic value that the generator snapped
    # still matches, and one grid step does not. The small extra absorbs the
    # rounding of the decimal values.
    variable tolerance 0.0025
    variable rounding  1e-9

    # Parameters a kit resistor line may carry. m and mult put bodies in
    # parallel, so they count as that many bodies.
    variable parameters {w l m mult}
}

# ==============================================================================
# Netlist reading
# ==============================================================================

# Logical lines of a SPICE file, lower case, as {line_number text}
proc resistors::lines {path} {
    return [study::spice_lines $path]
}

# Lines of one subcircuit, without its .subckt and .ends lines
proc resistors::subcircuit {path cell} {
    return [dict get [study::spice_subcircuit $path $cell] body]
}

# A length in um, written as a plain decimal. A unit suffix is refused,
# because the kit's libraries set scale=1u and a value such as 8u would be
# read as 8 pm.
proc resistors::length {what text} {
    if {![regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $text] || ![string is double -strict $text]} {
        error "$what '$text' is not a plain number of um"
    }
    if {$text <= 0} {
        error "$what '$text' is not positive"
    }
    return [expr {double($text)}]
}

# Bodies of one element line: a list of {type w l}, one per body, or an
# empty list for an element that is no resistor.
proc resistors::element {line} {
    variable parameters
    regsub -all {\s*=\s*} $line {=} line
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set letter [string index $name 0]

    if {$letter eq "r"} {
        error "ideal resistor $name, not a kit device"
    }
    if {$letter ne "x"} {
        if {[string match *sky130_fd_pr__res* $line]} {
            error "resistor model on a line that is no subcircuit instance"
        }
        return {}
    }

    # model is the last word before the first parameter
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [lindex $words $first-1]
    set nodes [lrange $words 1 $first-2]
    if {![string match sky130_fd_pr__* $model]} {
        if {[string match *sky130_fd_pr__res* $line]} {
            error "$name: resistor model out of place"
        }
        error "$name: instance of $model, which this check does not open"
    }
    if {![string match sky130_fd_pr__res_* $model]} {
        return {}
    }

    set values [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "$name: parameter '$word' cannot be read"
        }
        if {$key ni $parameters} {
            error "$name: parameter $key is not one of $parameters"
        }
        if {[dict exists $values $key]} {
            error "$name: parameter $key given twice"
        }
        dict set values $key $value
    }
    if {[llength $nodes] < 2 || [llength $nodes] > 3} {
        error "$name: [llength $nodes] terminals, a kit resistor has 2 or 3"
    }

    # fixed-width subcircuit (res_xhigh_po_0p69) or generic device with w
    if {[regexp {^(sky130_fd_pr__res_[a-z0-9]+_po)_([0-9]+)p([0-9]+)$} $model -> type whole fraction]} {
        set w [length "$name width of $model" $whole.$fraction]
        if {[dict exists $values w]
            && abs([length "$name w" [dict get $values w]] - $w) > 1e-9} {
            error "$name: w=[dict get $values w] against the width $w of $model"
        }
    } else {
        set type $model
        if {![dict exists $values w]} {
            error "$name: $model without w"
        }
        set w [length "$name w" [dict get $values w]]
    }
    if {![dict exists $values l]} {
        error "$name: $model without l"
    }
    set l [length "$name l" [dict get $values l]]

    set count 1
    foreach key {m mult} {
        if {[dict exists $values $key]} {
            set value [dict get $values $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "$name: $key '$value' is not a whole count of bodies"
            }
            set count [expr {$count * $value}]
        }
    }
    return [lrepeat $count [list $type $w $l]]
}

# Resistor bodies of a cell in a netlist file, {type w l} each
proc resistors::bodies {path cell} {
    set bodies {}
    foreach entry [subcircuit $path $cell] {
        lassign $entry number line
        if {[string index $line 0] eq "."} {
            if {[string match *sky130_fd_pr__res* $line]} {
                error "$path:$number: resistor on a control line"
            }
            continue
        }
        if {[catch {element $line} found]} {
            error "$path:$number: $found"
        }
        lappend bodies {*}$found
    }
    return $bodies
}

# ==============================================================================
# Comparison
# ==============================================================================

proc resistors::order {a b} {
    foreach x $a y $b {
        set result [expr {[string is double -strict $x] ? ($x < $y ? -1 : ($x > $y ? 1 : 0))
                                                        : [string compare $x $y]}]
        if {$result} {
            return $result
        }
    }
    return 0
}

proc resistors::same {a b} {
    variable tolerance
    variable rounding
    lassign $a type_a w_a l_a
    lassign $b type_b w_b l_b
    expr {$type_a eq $type_b && abs($w_a - $w_b) <= $tolerance + $rounding
          && abs($l_a - $l_b) <= $tolerance + $rounding}
}

# "N x type w=W l=L" for each group of equal bodies
proc resistors::describe {bodies} {
    set groups [dict create]
    foreach body [lsort -command resistors::order $bodies] {
        lassign $body type w l
        dict incr groups [format "%s w=%g l=%g" $type $w $l]
    }
    set parts {}
    dict for {text count} $groups {
        lappend parts "$count x $text"
    }
    return [join $parts ", "]
}

# Differences between two lists of bodies; an empty list when every
# extracted body pairs with a schematic body within the tolerance. Both lists
# are sorted before pairing, so the result does not depend on line order.
proc resistors::compare {extracted schematic} {
    set extracted [lsort -command resistors::order $extracted]
    set schematic [lsort -command resistors::order $schematic]
    set unpaired {}
    foreach body $extracted {
        set paired 0
        set index 0
        foreach candidate $schematic {
            if {[same $body $candidate]} {
                set schematic [lreplace $schematic $index $index]
                set paired 1
                break
            }
            incr index
        }
        if {!$paired} {
            lappend unpaired $body
        }
    }

    set differences {}
    set extracted_count [llength $extracted]
    set schematic_count [expr {$extracted_count - [llength $unpaired] + [llength $schematic]}]
    if {$extracted_count != $schematic_count} {
        lappend differences "count: $extracted_count extracted against $schematic_count in the schematic"
    }
    if {[llength $unpaired]} {
        lappend differences "only in the extracted netlist: [describe $unpaired]"
    }
    if {[llength $schematic]} {
        lappend differences "only in the schematic: [describe $schematic]"
    }
    return $differences
}

# One cell; returns {pass lines}, or fails where an input cannot be read.
proc resistors::check {cell extracted_path schematic_path} {
    set extracted [bodies $extracted_path $cell]
    set schematic [bodies $schematic_path $cell]
    if {![llength $extracted] && ![llength $schematic]} {
        error "neither $extracted_path nor $schematic_path holds a resistor"
    }
    if {![llength $extracted]} {
        error "$extracted_path holds no resistor, the schematic [llength $schematic]"
    }
    set differences [compare $extracted $schematic]
    if {[llength $differences]} {
        return [list 0 [linsert $differences 0 "FAIL cell=$cell bodies=[llength $extracted]"]]
    }
    return [list 1 [list "PASS cell=$cell bodies=[llength $extracted]: [describe $extracted]"]]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv] || [llength $argv] % 3} {
        puts stderr "usage: tclsh tools/check_resistors.tcl CELL EXTRACTED SCHEMATIC \[CELL EXTRACTED SCHEMATIC ...\]"
        exit 2
    }
    set failures 0
    set cells 0
    foreach {cell extracted schematic} $argv {
        incr cells
        if {[catch {resistors::check $cell $extracted $schematic} result]} {
            puts "FAIL cell=$cell: $result"
            incr failures
            continue
        }
        lassign $result pass lines
        puts [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            puts "    $line"
        }
        if {!$pass} {
            incr failures
        }
    }
    puts "check-resistors: $cells cells, $failures failures, tolerance $resistors::tolerance um on w and l"
    exit [expr {$failures ? 1 : 0}]
}
