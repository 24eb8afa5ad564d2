# ------------------------------------------------------------------------------
# test_resistors.tcl : resistor bodies against the schematic
# ------------------------------------------------------------------------------
source [file join $harness::root tools check_resistors.tcl]

set resistor_cases [file join $harness::root tests cases resistors]
set resistor_scratch [file join [harness::scratch] resistors]
file mkdir $resistor_scratch

set xhigh sky130_fd_pr__res_xhigh_po
set high  sky130_fd_pr__res_high_po

proc netlist_file {name text} {
    set path [file join $::resistor_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ==============================================================================
# Element lines
# ==============================================================================

harness::test "a fixed-width line gives its type, width and l" {
    expr {[resistors::element "x1 b a vss sky130_fd_pr__res_xhigh_po_1p41 l=10"]
          eq [list [list $xhigh 1.41 10.0]]}
}
harness::test "the generic device with w gives the same body" {
    expr {[resistors::element "xr1 vdda nres vss sky130_fd_pr__res_xhigh_po w=1.41 l=10"]
          eq [list [list $xhigh 1.41 10.0]]}
}
harness::test "a fixed-width line may repeat its own width" {
    expr {[resistors::element "x1 a b vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=4"]
          eq [list [list $high 0.69 4.0]]}
}
harness::test "m gives that many bodies" {
    expr {[llength [resistors::element "x1 a b vss sky130_fd_pr__res_high_po_0p69 l=4 m=2"]] == 2}
}
harness::test "transistors and capacitors give no body" {
    expr {[resistors::element "x1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1"] eq ""
          && [resistors::element "cw0 a b 5.96e-18"] eq ""}
}
harness::test "continuation, upper case and spaces around = are read" {
    set path [netlist_file continued.spice \
        "* continued\n.SUBCKT cell a b vss\nXR1 a b vss SKY130_FD_PR__RES_HIGH_PO_2P85\n+ l = 6 \$ comment\n.ENDS\n"]
    expr {[resistors::bodies $path cell] eq [list [list $high 2.85 6.0]]}
}

# ==============================================================================
# Lines that cannot be read
# ==============================================================================

set unreadable {
    "an l cut short"             "*parameter 'l=' cannot be read*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l="
    "an l with a unit suffix"    "*'8u' is not a plain number of um*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l=8u"
    "an l as an expression"      "*'{8}' is not a plain number of um*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l={8}"
    "a negative l"               "*'-8' is not*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l=-8"
    "a line without l"           "*without l*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69"
    "the generic device without w" "*without w*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po l=8"
    "a w against the fixed width" "*w=1.41 against the width 0.69*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 w=1.41 l=8"
    "an unknown parameter"       "*parameter nf is not one of*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l=8 nf=2"
    "a parameter given twice"    "*parameter l given twice*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l=8 l=9"
    "a fractional m"             "*m '1.5' is not a whole count*"
        "x3 n1 a vss sky130_fd_pr__res_xhigh_po_0p69 l=8 m=1.5"
    "a single terminal"          "*1 terminals*"
        "x3 n1 sky130_fd_pr__res_xhigh_po_0p69 l=8"
    "an ideal resistor"          "*ideal resistor r1*"
        "r1 a b 25k"
    "an instance of another cell" "*instance of res_xhigh_4, which this check does not open*"
        "x1 a b vss res_xhigh_4"
    "a resistor model out of place" "*resistor model out of place*"
        "x1 a b vss sky130_fd_pr__res_xhigh_po_0p69 extra l=8"
}
foreach {name pattern line} $unreadable {
    harness::test_error "$name fails" $pattern {
        resistors::element $line
    }
}

# ==============================================================================
# Comparison
# ==============================================================================

set segment   [list $xhigh 0.69 8.0]
set dummy     [list $xhigh 0.69 8.0]
set reference [list $segment $segment $segment $segment $dummy $dummy]

harness::test "equal lists in another order have no difference" {
    set shuffled [list $dummy [list $xhigh 0.69 8] $segment $segment $dummy $segment]
    expr {[resistors::compare $reference $shuffled] eq ""
          && [resistors::compare $shuffled $reference] eq ""}
}

# The tolerance is 0.0025 um, so 2.5 nm off passes and 3 nm fails.
foreach {what index} {l 2 w 1} {
    foreach sign {+1 -1} {
        harness::test "$what off by 2.5 nm ($sign) passes" {
            set moved [lreplace $reference 0 0 [lreplace $segment $index $index \
                [expr {[lindex $segment $index] + $sign * 0.0025}]]]
            expr {[resistors::compare $reference $moved] eq "" && [resistors::compare $moved $reference] eq ""}
        }
        harness::test "$what off by 3 nm ($sign) fails in both orders" {
            set moved [lreplace $reference 0 0 [lreplace $segment $index $index \
                [expr {[lindex $segment $index] + $sign * 0.003}]]]
            set forward [resistors::compare $reference $moved]
            set backward [resistors::compare $moved $reference]
            expr {[llength $forward] == 2 && [llength $backward] == 2
                  && [string match "only in the extracted netlist: 1 x *" [lindex $forward 0]]
                  && [string match "only in the schematic: 1 x *" [lindex $forward 1]]}
        }
    }
}

harness::test "a body more in the extracted list fails and gives the count" {
    set result [resistors::compare $reference [lrange $reference 0 end-1]]
    expr {[lindex $result 0] eq "count: 6 extracted against 5 in the schematic"
          && [lindex $result 1] eq "only in the extracted netlist: 1 x $xhigh w=0.69 l=8" && [llength $result] == 2}
}
harness::test "a body more in the schematic fails and gives the count" {
    set result [resistors::compare [lrange $reference 0 end-1] $reference]
    expr {[lindex $result 0] eq "count: 5 extracted against 6 in the schematic"
          && [lindex $result 1] eq "only in the schematic: 1 x $xhigh w=0.69 l=8" && [llength $result] == 2}
}
harness::test "another resistor type of the same size fails, both orders" {
    set other [lreplace $reference 0 0 [list $high 0.69 8.0]]
    expr {[llength [resistors::compare $reference $other]] == 2
          && [llength [resistors::compare $other $reference]] == 2}
}

# ==============================================================================
# Inputs that cannot be judged
# ==============================================================================

set sample_schematic [file join $harness::root samples res_xhigh_4.spice]

harness::test_error "a missing extracted netlist fails" "*no netlist*nothing_here.spice*" {
    resistors::check res_xhigh_4 [file join $resistor_scratch nothing_here.spice] $sample_schematic
}
harness::test_error "a missing schematic fails" "*no netlist*nothing_here.spice*" {
    resistors::check res_xhigh_4 [file join $resistor_cases generic_form.spice] \
        [file join $resistor_scratch nothing_here.spice]
}
harness::test_error "an empty extracted netlist fails" "*extracted_empty.spice holds no .subckt res_xhigh_4" {
    resistors::check res_xhigh_4 [file join $resistor_cases extracted_empty.spice] $sample_schematic
}
harness::test_error "a garbled resistor line fails with its line number" \
        "*extracted_garbled.spice:9: x3: parameter 'l=' cannot be read" {
    resistors::check res_xhigh_4 [file join $resistor_cases extracted_garbled.spice] $sample_schematic
}
harness::test_error "an extracted netlist without resistors fails" "*holds no resistor, the schematic 6" {
    resistors::check res_xhigh_4 [file join $resistor_cases extracted_no_resistor.spice] $sample_schematic
}
harness::test_error "a schematic of another cell fails" "*holds no .subckt res_xhigh_4" {
    resistors::check res_xhigh_4 [file join $resistor_cases generic_form.spice] \
        [file join $harness::root samples res_xhigh_1.spice]
}
harness::test_error "a cell with no resistor on either side fails" "*neither * holds a resistor" {
    set plain [netlist_file plain.spice ".subckt cell a b\nx1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"]
    resistors::check cell $plain $plain
}
harness::test_error "a subcircuit without .ends fails" "*has no .ends" {
    resistors::bodies [netlist_file open.spice ".subckt cell a b vss\nx1 a b vss $xhigh w=1 l=2\n"] cell
}
harness::test_error "a resistor inside another cell of a hierarchical schematic fails" \
        "*instance of half, which this check does not open" {
    resistors::bodies [netlist_file hierarchy.spice \
        ".subckt half a b vss\nx1 a b vss $xhigh w=0.69 l=8\n.ends\n.subckt cell a b vss\nx1 a n vss half\nx2 n b vss half\n.ends\n"] cell
}

# ==============================================================================
# Extracted samples and cgm_bias
# ==============================================================================

# The make target extracts the cells with signoff and checks all five.
lassign [harness::run make -C $harness::root --no-print-directory check-resistors] make_code make_output
set make_lines [split $make_output \n]
harness::test "make check-resistors passes" {
    expr {$make_code == 0 && [lindex $make_lines end]
          eq "check-resistors: 5 cells, 0 failures, tolerance 0.0025 um on w and l"}
}
foreach {cell text} [list \
        res_xhigh_1 "3 x $xhigh w=1.41 l=10" \
        res_xhigh_4 "6 x $xhigh w=0.69 l=8" \
        res_high_2  "4 x $high w=0.69 l=4" \
        res_high_3  "7 x $high w=2.85 l=6" \
        cgm_bias    "3 x $xhigh w=1.41 l=10"] {
    harness::test "extracted $cell matches its schematic: $text" {
        lassign [regexp -all -inline {\d+} $text] count
        expr {[lsearch -exact $make_lines "PASS cell=$cell bodies=$count: $text"] >= 0}
    }
}

set extracted [file join $harness::root build extracted res_xhigh_4.spice]

harness::test "extracted res_xhigh_4 matches a schematic of the generic device" {
    lassign [resistors::check res_xhigh_4 $extracted [file join $resistor_cases generic_form.spice]] pass
    expr {$pass == 1}
}

# planted schematic    differences expected against the extracted res_xhigh_4
set planted [list \
    two_segments   [list "count: 6 extracted against 4 in the schematic" \
                         "only in the extracted netlist: 4 x $xhigh w=0.69 l=8" \
                         "only in the schematic: 2 x $xhigh w=0.69 l=16"] \
    dummy_left_out [list "count: 6 extracted against 5 in the schematic" \
                         "only in the extracted netlist: 1 x $xhigh w=0.69 l=8"] \
    one_longer     [list "only in the extracted netlist: 1 x $xhigh w=0.69 l=8" \
                         "only in the schematic: 1 x $xhigh w=0.69 l=8.08"] \
    next_width     [list "only in the extracted netlist: 1 x $xhigh w=0.69 l=8" \
                         "only in the schematic: 1 x $xhigh w=1.41 l=8"]]
foreach {name expected} $planted {
    harness::test "extracted res_xhigh_4 fails the planted schematic $name" {
        lassign [resistors::check res_xhigh_4 $extracted [file join $resistor_cases $name.spice]] pass lines
        expr {$pass == 0 && [lindex $lines 0] eq "FAIL cell=res_xhigh_4 bodies=6"
              && [lrange $lines 1 end] eq $expected}
    }
}

# ==============================================================================
# Command line
# ==============================================================================

set tool [file join $harness::root tools check_resistors.tcl]
set good [list res_xhigh_4 $extracted [file join $resistor_cases generic_form.spice]]
set bad  [list res_xhigh_4 $extracted [file join $resistor_cases two_segments.spice]]

harness::test "a failing cell before a passing one fails the run" {
    lassign [harness::run tclsh $tool {*}$bad {*}$good] code output
    expr {$code == 1 && [string match "*check-resistors: 2 cells, 1 failures*" $output]}
}
harness::test "a failing cell after a passing one fails the run" {
    lassign [harness::run tclsh $tool {*}$good {*}$bad] code output
    expr {$code == 1 && [string match "*check-resistors: 2 cells, 1 failures*" $output]}
}
harness::test "an unreadable cell fails the run and the others are still judged" {
    lassign [harness::run tclsh $tool res_xhigh_4 [file join $resistor_cases extracted_empty.spice] \
        $sample_schematic {*}$good] code output
    expr {$code == 1 && [string match "*FAIL cell=res_xhigh_4: *holds no .subckt*" $output]
          && [string match "*PASS cell=res_xhigh_4 bodies=6*" $output]
          && [string match "*check-resistors: 2 cells, 1 failures*" $output]}
}
harness::test "no arguments, or a cell without its files, is refused" {
    lassign [harness::run tclsh $tool] code_none
    lassign [harness::run tclsh $tool {*}$good res_high_2] code_short
    expr {$code_none == 2 && $code_short == 2}
}
