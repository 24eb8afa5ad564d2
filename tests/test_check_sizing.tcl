# ------------------------------------------------------------------------------
# test_check_sizing.tcl : cell copy and figures of the sizing check
# ------------------------------------------------------------------------------
source [file join $harness::root tools check_sizing.tcl]

set gmid::folder [file join $harness::root model gmid]
size::forget

set check_scratch [file join [harness::scratch] check_sizing]
file mkdir $check_scratch
set sizing_cases [file join $harness::root tests cases sizing]

# ==============================================================================
# Corners
# ==============================================================================

harness::test "the check runs the sizing's corners with the gm/Id tables' process and temperature" {
    set good [expr {[lmap {name process vdd temp rescap} $sizecheck::corners {set name}] eq $size::corners}]
    foreach {name process vdd temp rescap} $sizecheck::corners {
        set table [gmid::corner $name]
        if {$process ne [dict get $table process] || $temp != [dict get $table temp]} {
            set good 0
        }
    }
    set good
}

# ==============================================================================
# Cell copy
# ==============================================================================

# The committed candidate's tail repeats the 10/1 finger of the redrawn bias
# cell, which the sizing's 4/1 unit does not describe, so the copy is tested
# on the candidate as it stood with the former bias cell.
set former [file join $sizing_cases former_candidate.spice]
set candidate [study::read_text $former]
set candidate_lines [split $candidate \n]
set tail_rest [lrange [lsearch -inline -regexp $candidate_lines {^Xtail}] 1 end]

# Lines of the copy that are neither tail nor input devices, against the
# candidate's.
proc kept_lines {lines} {
    lmap line $lines {
        if {[regexp {^X(tail|in)} $line]} {
            continue
        }
        set line
    }
}

foreach {tail width} {3 30 12 55} {
    set target [file join $check_scratch resized_${tail}_$width.spice]
    sizecheck::resize $former $target $tail $width
    set lines [split [study::read_text $target] \n]

    harness::test "the candidate with tail $tail gets exactly $tail tail devices, each the 4/1 unit" {
        set tails [lsearch -all -inline -regexp $lines {^Xtail}]
        set names [lmap line $tails {lindex $line 0}]
        set expected [list Xtail]
        for {set unit 2} {$unit <= $tail} {incr unit} {
            lappend expected [format Xtail%02d $unit]
        }
        set good [expr {$names eq $expected}]
        foreach line $tails {
            if {[lrange $line 1 end] ne $tail_rest} {
                set good 0
            }
        }
        set good
    }
    harness::test "the candidate's four input devices are $width um wide, and nothing else changes" {
        set inputs [lsearch -all -inline -regexp $lines {^Xin}]
        set widths [lmap line $inputs {lindex [regexp -inline {\sw=\S+} $line] 0}]
        set original [lsearch -all -inline -regexp $candidate_lines {^Xin}]
        set rest [lmap line $original {regsub {\sw=\S+} $line " w=$width"}]
        expr {[llength $inputs] == 4 && [lsort -unique $widths] eq [list " w=$width"]
              && $inputs eq $rest
              && [kept_lines [lrange $lines 1 end]] eq [kept_lines $candidate_lines]
              && [string match "\\* Written by tools/check_sizing.tcl: *tail $tail x 4/1*$width um wide" [lindex $lines 0]]}
    }
}

foreach {name pattern} {
    three_inputs "*three_inputs.spice: 3 input devices and 2 tail devices, expected 4 and at least 1"
    five_inputs  "*five_inputs.spice: 5 input devices and 2 tail devices, expected 4 and at least 1"
    no_tail      "*no_tail.spice: 4 input devices and 0 tail devices, expected 4 and at least 1"
    no_width     "*no_width.spice: input device without a width: Xin2x *"
} {
    set target [file join $check_scratch $name.spice]
    harness::test_error "a netlist with $name fails and is not copied" $pattern {
        try {
            sizecheck::resize [file join $sizing_cases $name.spice] $target 8 30
        } finally {
            if {[file exists $target]} {
                error "$target written"
            }
        }
    }
}
harness::test_error "the committed candidate with its 10/1 tail fingers is refused" "*tail finger Xtail is 10/1, not the sizing's 4/1 unit" {
    sizecheck::resize $sizecheck::source [file join $check_scratch committed.spice] 8 30
}
foreach {name change pattern} {
    wide_finger   {s/^(Xtail05 .*) w=4 /\1 w=4.1 /}   "*tail finger Xtail05 is 4.1/1, not the sizing's 4/1 unit"
    long_finger   {s/^(Xtail08 .*) l=1$/\1 l=0.9/}   "*tail finger Xtail08 is 4/0.9, not the sizing's 4/1 unit"
    garbled_width {s/^(Xtail02 .*) w=4 /\1 w=4x /}   "*tail finger Xtail02 has no plain w and l*"
} {
    set netlist [file join $check_scratch $name.spice]
    set lines [lmap line [split $candidate \n] {
        regexp {^s/(.*)/(.*)/$} $change -> from to
        regsub $from $line $to
    }]
    study::write_text $netlist [join $lines \n]
    harness::test_error "a tail finger edited to $name is refused" $pattern {
        sizecheck::resize $netlist [file join $check_scratch ${name}_copy.spice] 8 30
    }
}
harness::test_error "a missing netlist fails" "*couldn't open*none.spice*" {
    sizecheck::resize [file join $sizing_cases none.spice] [file join $check_scratch none.spice] 8 30
}

# ==============================================================================
# Figures
# ==============================================================================

# Simulated figures of one corner; Io source and sink are filled in below.
set simulated_base {
    gm 0.55e-3  i_total 78.4e-6  cin 49.7e-15  cout 25.3e-15
    tail_margin 0.112  pm_i 64.4  pm_s 61.9
}
set smaller 150e-6
set larger  165e-6
set expected_own [size::errors 0.55e-3 $smaller 49.7e-15 25.3e-15]
set wrong_own    [size::errors 0.55e-3 $larger 49.7e-15 25.3e-15]

# Tail and width differ, so a swap in the prediction shows.
set direct  [size::predict ss_cold_low 8 30 own]
set swapped [size::predict ss_cold_low 30 8 own]

proc close_to {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

harness::test "the own-C errors of the two Io differ, so the choice of Io shows" {
    expr {![close_to [dict get $expected_own eps_g] [dict get $wrong_own eps_g]]
          && ![close_to [dict get $direct gm] [dict get $swapped gm]]}
}

foreach {label source sink} [list "source smaller" $smaller $larger "sink smaller" $larger $smaller] {
    set simulated [dict merge $simulated_base [dict create io_source $source io_sink $sink]]
    set row [sizecheck::row ss_cold_low 8 30 $simulated]

    harness::test "with Io $label, the row takes the smaller Io for its errors" {
        expr {[close_to [lindex $row 4] [expr {1e6 * $smaller}]]
              && [close_to [lindex $row 10] [expr {100 * [dict get $expected_own eps_g]}]]
              && [close_to [lindex $row 12] [expr {100 * [dict get $expected_own eps_o]}]]}
    }
    harness::test "with Io $label, the prediction is size::predict at tail 8 and width 30" {
        expr {[lindex $row 0] eq "ss_cold_low"
              && [close_to [lindex $row 1] [expr {1e3 * [dict get $direct gm]}]]
              && [close_to [lindex $row 3] [expr {1e6 * [dict get $direct io]}]]
              && [close_to [lindex $row 5] [expr {1e6 * [dict get $direct total]}]]
              && [close_to [lindex $row 7] [expr {1e15 * [dict get $direct cin]}]]
              && [close_to [lindex $row 9] [expr {100 * [dict get $direct eps_g_own]}]]
              && [close_to [lindex $row 11] [expr {100 * [dict get $direct eps_o_own]}]]}
    }
}
harness::test "the simulated figures reach their own columns" {
    set row [sizecheck::row ss_cold_low 8 30 [dict merge $simulated_base {io_source 150e-6 io_sink 165e-6}]]
    expr {[llength $row] == 16
          && [close_to [lindex $row 2] 0.55] && [close_to [lindex $row 6] 78.4]
          && [close_to [lindex $row 8] 49.7] && [close_to [lindex $row 13] 112]
          && [lindex $row 14] == 64.4 && [lindex $row 15] == 61.9}
}
harness::test_error "a missing simulated figure fails" "*io_sink*not known*" {
    sizecheck::row ss_cold_low 8 30 [dict merge $simulated_base {io_source 150e-6}]
}

# ==============================================================================
# Command line
# ==============================================================================

set output [file join $check_scratch run]
foreach {label arguments pattern} [list \
    "no arguments"  {}                 "usage: tclsh tools/check_sizing.tcl OUTPUT_FOLDER TAIL WIDTH" \
    "a tail of 0"   [list $output 0 30] "size: tail must be positive (0)" \
    "a width of x"  [list $output 8 x]  "size: width is not a number ('x')" \
] {
    harness::test "the command stops on $label with status 2 and runs nothing" {
        lassign [harness::run tclsh [file join $harness::root tools check_sizing.tcl] {*}$arguments] code text
        expr {$code == 2 && [lindex [split $text \n] 0] eq $pattern && ![file exists $output]}
    }
}
