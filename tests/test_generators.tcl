# ------------------------------------------------------------------------------
# test_generators.tcl : generator parameters, unit order and bad input
# ------------------------------------------------------------------------------
source [file join $harness::root lib wigsettle.tcl]

# ==============================================================================
# Unit order
# ==============================================================================

harness::test "mirror order 1:4 spreads the output around the reference" {
    expr {[wigsettle::mirror_order {1 4}] eq {1 1 0 1 1}}
}
harness::test "mirror order 1:1 is ABBA" {
    expr {[wigsettle::mirror_order {1 1}] eq {0 1 1 0}}
}
harness::test "mirror order 4:1 mirrors 1:4" {
    expr {[wigsettle::mirror_order {4 1}] eq {0 0 1 0 0}}
}
harness::test "mirror order 1:2 is symmetric" {
    expr {[wigsettle::mirror_order {1 2}] eq {1 0 1}}
}
harness::test "mirror order keeps the ratio for 2:3" {
    set order [wigsettle::mirror_order {2 3}]
    expr {[llength [lsearch -all $order 0]] == 2 && [llength [lsearch -all $order 1]] == 3
          && $order eq [lreverse $order]}
}

# Centroid of each device over a grid of unit rows, in unit pitches
proc centroids {grid} {
    set sums [dict create 0 {0 0 0} 1 {0 0 0}]
    foreach order $grid row [lsearch -all $grid *] {
        foreach device $order column [lsearch -all $order *] {
            lassign [dict get $sums $device] count x y
            dict set sums $device [list [incr count] [expr {$x + $column}] [expr {$y + $row}]]
        }
    }
    dict map {device sum} $sums {
        lassign $sum count x y
        list $count [expr {double($x) / $count}] [expr {double($y) / $count}]
    }
}

harness::test "pair order 2x4 is ABBA over BAAB" {
    expr {[wigsettle::diffpair_order 2 4] eq {{0 1 1 0} {1 0 0 1}}}
}
harness::test "pair order 2x2 is AB over BA" {
    expr {[wigsettle::diffpair_order 2 2] eq {{0 1} {1 0}}}
}
foreach {rows columns} {2 2 2 4 2 6 4 4 4 2 2 8} {
    harness::test "pair order $rows x $columns shares one centroid" {
        set both [centroids [wigsettle::diffpair_order $rows $columns]]
        expr {[dict get $both 0] eq [dict get $both 1]}
    }
}
harness::test "unit nets put each drain between its fingers and dummies on the tail" {
    lassign [wigsettle::unit_nets {0 1} 1 {ga gb} t {da db}] columns gates
    expr {$columns eq {t t da t db t t} && $gates eq {t ga ga gb gb t}}
}
harness::test "unit nets put fill fingers on the gate between the dummies and the units" {
    lassign [wigsettle::unit_nets {0} 1 {g} s {d} 2] columns gates
    expr {$columns eq {s s s s d s s s s} && $gates eq {s g g g g g g s}}
}
harness::test "unit nets put fill fingers at the row ends with no dummies" {
    lassign [wigsettle::unit_nets {0} 0 {g} s {d} 1] columns gates
    expr {$columns eq {s s d s s} && $gates eq {g g g g}}
}
harness::test "unit nets with fill 0 are those without fill" {
    expr {[wigsettle::unit_nets {1 0 0 1} 1 {g} s {da db} 0] eq [wigsettle::unit_nets {1 0 0 1} 1 {g} s {da db}]}
}

# ==============================================================================
# Tap strips
# ==============================================================================

# 26 fingers a row with four tracks and a 0.34 um ring span 26 l + 13.08 um
# between the side rings, so strips start above l = 0.5738 um.
set pfet sky130_fd_pr__pfet_01v8
harness::test "a pair whose middle the side rings reach gets no tap strips" {
    expr {![wigsettle::diffpair_taps_needed $pfet 6.0 0.57 26 0.34 4]}
}
harness::test "a pair just wider than the side rings reach gets tap strips" {
    expr {[wigsettle::diffpair_taps_needed $pfet 6.0 0.575 26 0.34 4]}
}
harness::test "the pair_p44 size gets no tap strips" {
    expr {![wigsettle::diffpair_taps_needed $pfet 2.5 0.5 10 0.34 4]}
}
harness::test "the pair_p212 size gets tap strips" {
    expr {[wigsettle::diffpair_taps_needed $pfet 6.0 1.0 26 0.34 4]}
}
harness::test "a wider ring moves the side rings out and brings the strips in" {
    expr {[wigsettle::diffpair_taps_needed $pfet 6.0 0.57 26 0.5 4]}
}
harness::test "rows as wide as the strips reach are drawn" {
    expr {[wigsettle::diffpair_taps_needed $pfet 24.0 1.0 26 0.34 4]}
}
harness::test_error "rows wider than the strips reach are refused" \
    "*diffpair: parameter w = '24.01' is too wide*" {
    wigsettle::diffpair_taps_needed $pfet 24.01 1.0 26 0.34 4
}

# ==============================================================================
# Bad input
# ==============================================================================

set result [harness::magic [file join $harness::root tests cases generators bad_input.tcl]]
set lines [harness::case_lines [lindex $result 1]]
harness::test "bad input script ran" {
    expr {[lindex $result 0] == 0 && [dict size $lines] == 77}
}
foreach name {mirror_good pair_good tgate_good mirror_ring_at ring_at_width ring_at_box
              mirror_substrate mirror_well_supply tgate_n_wider tgate_p_wider
              mirror_fill_good decap_good decap_at_w decap_lone_at} {
    harness::test "a good call draws ($name)" {
        lassign [dict get $lines $name] code empty message
        expr {$code == 0 && $empty == 0}
    }
}

harness::expect_stops $lines {
    mirror_missing_w    "*mirror: parameter w is missing"
    mirror_negative_l   "*mirror: parameter l = '-0.5' must be positive"
    mirror_offgrid_w    "*mirror: parameter w = '2.003' is off the 0.005 um grid"
    mirror_garbled_l    "*mirror: parameter l = 'abc' is not a number"
    mirror_nokit_type   "*mirror: parameter type = 'nokit_fd_pr__nfet_01v8' is not a known device*"
    mirror_zero_ratio   "*mirror: parameter ratio = '1 0' holds '0'*"
    mirror_short_w      "*mirror: parameter w = '0.300' is below 0.42 um"
    mirror_unknown_key  "*mirror: unknown parameter fingers*"
    mirror_drain_count  "*mirror: parameter drains names 1 nets for 2 devices"
    ring_missing_net    "*ring: parameter net is missing"
    ring_wrong_kind     "*ring: parameter kind = 'x' must be p or n"
    ring_garbled_box    "*ring: parameter box = '0 0 two 2' holds 'two'*"
    ring_offgrid_box    "*ring: parameter box = '0 0 2.001 2' is off the 0.005 um grid"
    ring_narrow         "*ring: parameter width = '0.200' must be at least 0.290 um"
    ring_edge_width     "*ring: parameter width = '0.285' must be at least 0.290 um"
    ring_edge_box       "*ring: parameter box is 0.405 um in width, less than 0.410 um"
    ring_small_box      "*ring: parameter box is 0.300 um in width*"
    pair_odd_fingers    "*diffpair: parameter fingers = '7' is odd*"
    pair_unfilled       "*diffpair: parameter fingers = '6' does not fill 2 rows*"
    pair_odd_rows       "*diffpair: parameter rows = '3' is odd*"
    pair_missing_l      "*diffpair: parameter l is missing"
    pair_garbled_w      "*diffpair: parameter w = '2,5' is not a number"
    pair_nfet_source    "*diffpair: parameter well = 'source' needs an isolated well*"
    pair_bad_well       "*diffpair: parameter well = 'body' must be source or supply"
    pair_one_gate       "*diffpair: parameter gates = 'ga' must name two nets"
    pair_nokit_type     "*diffpair: parameter type = 'nokit_fd_pr__pfet_01v8' is not a known device*"
    tgate_odd_fingers   "*tgate: parameter fingers = '3' is odd*"
    tgate_missing_wp    "*tgate: parameter wp is missing"
    tgate_garbled_ln    "*tgate: parameter ln = '0.1.5' is not a number"
    tgate_short_lp      "*tgate: parameter lp = '0.100' is below 0.15 um"
    tgate_edge_lp       "*tgate: parameter lp = '0.145' is below 0.15 um"
    pair_edge_w         "*diffpair: parameter w = '0.415' is below 0.42 um"
    tgate_same_nets     "*tgate: parameters a and b both name net x"
    mirror_ring_edge    "*mirror: parameter ring = '0.285' must be at least 0.290 um"
    pair_ring_narrow    "*diffpair: parameter ring = '0.200' must be at least 0.290 um"
    tgate_ring_edge     "*tgate: parameter ring = '0.285' must be at least 0.290 um"
    mirror_same_drains  "*mirror: parameter drains = 'd d' repeats a net"
    mirror_drain_source "*mirror: parameters source and drains both name net vss"
    mirror_gate_drain   "*mirror: parameters gate and drains both name net da"
    mirror_drain_supply "*mirror: parameters drains and supply both name net vss"
    mirror_digit_net    "*mirror: parameter gate = '1x' is not a net name"
    mirror_nfet_source  "*mirror: parameter well = 'source' needs an isolated well*"
    pair_gate_drain     "*diffpair: parameters gates and drains both name net da"
    pair_tail_gate      "*diffpair: parameters gates and tail both name net ga"
    tgate_edge_wn       "*tgate: parameter wn = '0.415' is below 0.42 um"
    fingers_gate_low    "*case: gate track ga lies below a source or drain track"
    mirror_fill_minus   "*mirror: parameter fill = '-1' must be at least 0"
    mirror_fill_garbled "*mirror: parameter fill = 'two' is not an integer"
    mirror_fill_half    "*mirror: parameter fill = '1.5' is not an integer"
    decap_missing_gate  "*decap: parameter gate is missing"
    decap_missing_count "*decap: parameter fingers is missing"
    decap_zero_fingers  "*decap: parameter fingers = '0' must be at least 1"
    decap_garbled_count "*decap: parameter fingers = '3x' is not an integer"
    decap_same_nets     "*decap: parameters gate and rail both name net vss"
    decap_edge_l        "*decap: parameter l = '0.145' is below 0.15 um"
    decap_lone_short    "*decap: parameter l = '0.325' is below the 0.33 um that the gate contact of a lone finger needs"
    decap_edge_w        "*decap: parameter w = '0.415' is below 0.42 um"
    decap_offgrid_w     "*decap: parameter w = '1.003' is off the 0.005 um grid"
    decap_nokit_type    "*decap: parameter type = 'nokit_fd_pr__nfet_01v8' is not a known device*"
    decap_resistor_type "*decap: parameter type = 'sky130_fd_pr__res_xhigh_po' is not a known device*"
    decap_ring_edge     "*decap: parameter ring = '0.285' must be at least 0.290 um"
    decap_unknown_key   "*decap: unknown parameter dummies*"
    decap_bad_net       "*decap: parameter rail = '1v' is not a net name"
}

# ==============================================================================
# Drawn rows
# ==============================================================================

# Devices of an extracted row, tallied by type, drain and source in sorted
# order (extraction may swap them), gate, body, w and l
proc row_devices {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set tally [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) .*\mw=(\S+) l=(\S+)$} $line -> \
                drain gate source body type w l]} {
            error "unparsed device line: $line"
        }
        dict incr tally [list $type [lsort [list $drain $source]] $gate $body $w $l]
    }
    return $tally
}

proc same_tally {tally expected} {
    if {[dict size $tally] != [dict size $expected]} {
        error "tally $tally"
    }
    dict for {key count} $expected {
        if {![dict exists $tally $key] || [dict get $tally $key] != $count} {
            error "tally $tally"
        }
    }
    return 1
}

set rows [file join [harness::scratch] drawn_rows]
set result [harness::magic [file join $harness::root tests cases generators drawn_rows.tcl] $rows]
set row_lines [dict create]
foreach line [split [lindex $result 1] \n] {
    if {[regexp {^ROW (\S+) (.*)$} $line -> name fields]} {
        dict set row_lines $name $fields
    }
}
harness::test "drawn rows script ran" {
    expr {[lindex $result 0] == 0 && [dict size $row_lines] == 6}
}

harness::test "mirror fill 2 draws four gate fingers on the source beside a two-finger unit" {
    same_tally [row_devices [file join $rows mirror_fill_p.spice]] {
        {pfet_01v8 {d vdd} g vdd 2 0.5}     2
        {pfet_01v8 {vdd vdd} g vdd 2 0.5}   4
        {pfet_01v8 {vdd vdd} vdd vdd 2 0.5} 2
    }
}
harness::test "mirror fill 1 on a 1:1 nfet mirror adds one gate finger at each end" {
    same_tally [row_devices [file join $rows mirror_fill_n.spice]] {
        {nfet_01v8 {da vss} g vss 1 0.5}    4
        {nfet_01v8 {db vss} g vss 1 0.5}    4
        {nfet_01v8 {vss vss} g vss 1 0.5}   2
        {nfet_01v8 {vss vss} vss vss 1 0.5} 2
    }
}
harness::test "mirror returns its finger count with the fill" {
    expr {[string match "fingers=8 ring=vdd nets=d g vdd" [dict get $row_lines mirror_fill_p]]
          && [string match "fingers=12 ring=vss nets=da db g vss" [dict get $row_lines mirror_fill_n]]}
}

# fill 0 must leave the row exactly as drawn before the fill existed
harness::test "mirror with fill 0 extracts as the mirror without fill" {
    set devices {}
    foreach name {mirror_fill_0 mirror_plain} {
        set handle [open [file join $rows $name.spice]]
        lappend devices [lsearch -all -inline [split [read $handle] \n] X*]
        close $handle
    }
    expr {[llength [lindex $devices 0]] == 10 && [lindex $devices 0] eq [lindex $devices 1]
          && [dict get $row_lines mirror_fill_0] eq [dict get $row_lines mirror_plain]}
}

harness::test "decap draws pfet fingers from the gate to the rail, well on the rail" {
    same_tally [row_devices [file join $rows decap_p.spice]] {
        {pfet_01v8 {vdd vdd} g vdd 2 1} 5
    }
}
harness::test "decap draws nfet fingers from the gate to the rail" {
    same_tally [row_devices [file join $rows decap_n.spice]] {
        {nfet_01v8 {vss vss} g vss 1 0.5} 3
    }
}
harness::test "decap returns its finger count and its ring on the rail" {
    expr {[dict get $row_lines decap_p] eq "fingers=5 ring=vdd nets=g vdd"
          && [dict get $row_lines decap_n] eq "fingers=3 ring=vss nets=g vss"}
}

# ==============================================================================
# Poly resistor
# ==============================================================================

set result [harness::magic [file join $harness::root tests cases generators bad_polyres.tcl]]
set resistor_lines [harness::case_lines [lindex $result 1]]
harness::test "polyres bad input script ran" {
    expr {[lindex $result 0] == 0 && [dict size $resistor_lines] == 16}
}
foreach name {polyres_good polyres_least_w polyres_least_l polyres_no_dummies} {
    harness::test "polyres good call draws ($name)" {
        lassign [dict get $resistor_lines $name] code empty message
        expr {$code == 0 && $empty == 0}
    }
}

harness::expect_stops $resistor_lines {
    polyres_edge_w         "*polyres: parameter w = '0.345' is below 0.35 um"
    polyres_edge_l         "*polyres: parameter l = '0.505' is below 0.51 um"
    polyres_between_w      "*polyres: parameter w = '1.000' is not a width that the kit extracts for res_xhigh_po (0.35, 0.69, 1.41, 2.85, 5.73 um)"
    polyres_nokit_kind     "*polyres: parameter kind = 'nokit' is not a known resistor (res_high_po, res_xhigh_po)"
    polyres_mos_kind       "*polyres: parameter kind = 'nfet_01v8' is not a known resistor*"
    polyres_zero_segments  "*polyres: parameter segments = '0' must be at least 1"
    polyres_garbled_l      "*polyres: parameter l = '1O' is not a number"
    polyres_garbled_count  "*polyres: parameter segments = '2.5' is not an integer"
    polyres_offgrid_l      "*polyres: parameter l = '10.002' is off the 0.005 um grid"
    polyres_missing_kind   "*polyres: parameter kind is missing"
    polyres_same_nets      "*polyres: parameters b and bulk both name net vss"
    polyres_narrow_ring    "*polyres: parameter ring = '0.285' must be at least 0.290 um"
}

harness::test "polyres returns both ends and the ring on their nets" {
    lassign [dict get $resistor_lines polyres_good] code empty result
    expr {[dict get $result terminals a net] eq "a" && [dict get $result terminals b net] eq "b"
          && [dict get $result terminals ring net] eq "vss"}
}

# Two segments end at the bottom heads of both, so a and b sit level.
harness::test "polyres with an even segment count ends both terminals at the bottom" {
    lassign [dict get $resistor_lines polyres_good] code empty result
    expr {[lindex [dict get $result terminals a box] 1] == [lindex [dict get $result terminals b box] 1]}
}

harness::test "polyres draws the body shorter than l by the extracted extra" {
    lassign [dict get $resistor_lines polyres_good] code empty result
    expr {[dict get $result body] == 9.84}
}

# ==============================================================================
# Body nets and row heights
# ==============================================================================

harness::test "an nfet mirror on a source above ground keeps its ring on vss" {
    lassign [dict get $lines mirror_substrate] code empty result
    expr {[dict get $result terminals ring net] eq "vss" && [dict get $result terminals vs1 net] eq "vs1"}
}
harness::test "a pfet mirror with its well on the supply rings it on vdd" {
    lassign [dict get $lines mirror_well_supply] code empty result
    expr {[dict get $result terminals ring net] eq "vdd" && [dict get $result terminals vs1 net] eq "vs1"}
}
harness::test "an nfet mirror on vss has its ring on vss" {
    lassign [dict get $lines mirror_good] code empty result
    expr {[dict get $result terminals ring net] eq "vss"}
}

# The track base follows the wider of the two rows, so swapping the widths
# keeps the cell height.
harness::test "tgate is as tall with the n width above the p width as below it" {
    lassign [dict get $lines tgate_n_wider] code empty wider_n
    lassign [dict get $lines tgate_p_wider] code empty wider_p
    lassign [dict get $wider_n bbox] -> y1 -> y2
    lassign [dict get $wider_p bbox] -> v1 -> v2
    set track [lindex [dict get $wider_n terminals a box] 1]
    expr {abs(($y2 - $y1) - ($v2 - $v1)) < 1e-6 && $track > 2.0}
}

# ==============================================================================
# No cell written
# ==============================================================================

set out [file join [harness::scratch] bad_sample]
set result [harness::magic [file join $harness::root samples build.tcl] bad_mirror $out \
    [file join $harness::root tests cases generators bad_samples.tcl]]
harness::test "a bad sample fails the build and writes no cell" {
    set written [glob -nocomplain -directory $out */bad_mirror.*]
    if {[llength $written]} {
        error "written: $written"
    }
    expr {[lindex $result 0] != 0 && [string match "*parameter l = '0.100' is below 0.15 um*" [lindex $result 1]]}
}
harness::test "an unknown sample fails the build" {
    set result [harness::magic [file join $harness::root samples build.tcl] no_such_cell $out]
    expr {[lindex $result 0] != 0 && [string match "*no sample cell named no_such_cell*" [lindex $result 1]]}
}
