# ------------------------------------------------------------------------------
# bad_input.tcl : generator calls that must stop before drawing
# ------------------------------------------------------------------------------
package require wigsettle

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set cases [list \
    mirror_good         [list mirror type $nfet w 2 l 1 ratio {1 4}] \
    mirror_missing_w    [list mirror type $nfet l 1 ratio {1 4}] \
    mirror_negative_l   [list mirror type $nfet w 2 l -0.5 ratio {1 4}] \
    mirror_offgrid_w    [list mirror type $nfet w 2.003 l 1 ratio {1 4}] \
    mirror_garbled_l    [list mirror type $nfet w 2 l abc ratio {1 4}] \
    mirror_nokit_type   [list mirror type nokit_fd_pr__nfet_01v8 w 2 l 1 ratio {1 4}] \
    mirror_zero_ratio   [list mirror type $nfet w 2 l 1 ratio {1 0}] \
    mirror_short_w      [list mirror type $nfet w 0.3 l 1 ratio {1 4}] \
    mirror_unknown_key  [list mirror type $nfet w 2 l 1 ratio {1 4} fingers 3] \
    mirror_drain_count  [list mirror type $nfet w 2 l 1 ratio {1 4} drains {da}] \
    ring_missing_net    [list ring kind p box {0 0 2 2}] \
    ring_wrong_kind     [list ring kind x box {0 0 2 2} net vss] \
    ring_garbled_box    [list ring kind p box {0 0 two 2} net vss] \
    ring_offgrid_box    [list ring kind p box {0 0 2.001 2} net vss] \
    ring_narrow         [list ring kind n box {0 0 2 2} net vdd width 0.2] \
    ring_small_box      [list ring kind n box {0 0 0.3 2} net vdd] \
    pair_good           [list diffpair type $pfet w 1 l 0.5 fingers 4] \
    pair_odd_fingers    [list diffpair type $pfet w 1 l 0.5 fingers 7] \
    pair_unfilled       [list diffpair type $pfet w 1 l 0.5 fingers 6] \
    pair_odd_rows       [list diffpair type $pfet w 1 l 0.5 fingers 12 rows 3] \
    pair_missing_l      [list diffpair type $pfet w 1 fingers 4] \
    pair_garbled_w      [list diffpair type $pfet w 2,5 l 0.5 fingers 4] \
    pair_nfet_source    [list diffpair type $nfet w 1 l 0.5 fingers 4 well source] \
    pair_bad_well       [list diffpair type $pfet w 1 l 0.5 fingers 4 well body] \
    pair_one_gate       [list diffpair type $pfet w 1 l 0.5 fingers 4 gates ga] \
    pair_nokit_type     [list diffpair type nokit_fd_pr__pfet_01v8 w 1 l 0.5 fingers 4] \
    tgate_good          [list tgate wn 1 ln 0.15 wp 2 lp 0.15 fingers 2] \
    tgate_odd_fingers   [list tgate wn 1 ln 0.15 wp 2 lp 0.15 fingers 3] \
    tgate_missing_wp    [list tgate wn 1 ln 0.15 lp 0.15 fingers 2] \
    tgate_garbled_ln    [list tgate wn 1 ln 0.1.5 wp 2 lp 0.15 fingers 2] \
    tgate_short_lp      [list tgate wn 1 ln 0.15 wp 2 lp 0.1 fingers 2] \
    tgate_edge_lp       [list tgate wn 1 ln 0.15 wp 2 lp 0.145 fingers 2] \
    pair_edge_w         [list diffpair type $pfet w 0.415 l 0.5 fingers 4] \
    tgate_same_nets     [list tgate wn 1 ln 0.15 wp 2 lp 0.15 fingers 2 a x b x] \
    mirror_ring_edge    [list mirror type $nfet w 2 l 1 ratio {1 4} ring 0.285] \
    mirror_ring_at      [list mirror type $nfet w 2 l 1 ratio {1 4} ring 0.29] \
    pair_ring_narrow    [list diffpair type $pfet w 1 l 0.5 fingers 4 ring 0.2] \
    tgate_ring_edge     [list tgate wn 1 ln 0.15 wp 2 lp 0.15 fingers 2 ring 0.285] \
    ring_edge_width     [list ring kind p box {0 0 2 2} net vss width 0.285] \
    ring_at_width       [list ring kind p box {0 0 2 2} net vss width 0.29] \
    ring_edge_box       [list ring kind p box {1 1 1.405 3} net vss] \
    ring_at_box         [list ring kind p box {1 1 1.41 3} net vss] \
    mirror_same_drains  [list mirror type $nfet w 2 l 1 ratio {1 1} drains {d d}] \
    mirror_drain_source [list mirror type $nfet w 2 l 1 ratio {1 1} drains {vss da} source vss] \
    mirror_gate_drain   [list mirror type $nfet w 2 l 1 ratio {1 1} gate da drains {da db}] \
    mirror_drain_supply [list mirror type $nfet w 2 l 1 ratio {1 1} drains {vss db} source vs1] \
    mirror_digit_net    [list mirror type $nfet w 2 l 1 ratio {1 4} gate 1x] \
    mirror_nfet_source  [list mirror type $nfet w 2 l 1 ratio {1 4} well source] \
    mirror_substrate    [list mirror type $nfet w 2 l 1 ratio {1 4} source vs1] \
    mirror_well_supply  [list mirror type $pfet w 2 l 1 ratio {1 1} source vs1 well supply] \
    pair_gate_drain     [list diffpair type $pfet w 1 l 0.5 fingers 4 gates {da db} drains {da db}] \
    pair_tail_gate      [list diffpair type $pfet w 1 l 0.5 fingers 4 tail ga] \
    tgate_n_wider       [list tgate wn 2 ln 0.15 wp 1 lp 0.15 fingers 2] \
    tgate_p_wider       [list tgate wn 1 ln 0.15 wp 2 lp 0.15 fingers 2] \
    tgate_edge_wn       [list tgate wn 0.415 ln 0.15 wp 2 lp 0.15 fingers 2] \
    mirror_fill_good    [list mirror type $pfet w 2 l 1 ratio {1} fill 2] \
    mirror_fill_minus   [list mirror type $pfet w 2 l 1 ratio {1} fill -1] \
    mirror_fill_garbled [list mirror type $pfet w 2 l 1 ratio {1} fill two] \
    mirror_fill_half    [list mirror type $pfet w 2 l 1 ratio {1} fill 1.5] \
    decap_good          [list decap type $nfet w 2 l 1 fingers 4 gate g rail vss] \
    decap_at_w          [list decap type $pfet w 0.42 l 0.15 fingers 2 gate g rail vdd] \
    decap_lone_short    [list decap type $pfet w 1 l 0.325 fingers 1 gate g rail vdd] \
    decap_lone_at       [list decap type $pfet w 1 l 0.33 fingers 1 gate g rail vdd] \
    decap_missing_gate  [list decap type $nfet w 2 l 1 fingers 4 rail vss] \
    decap_missing_count [list decap type $nfet w 2 l 1 gate g rail vss] \
    decap_zero_fingers  [list decap type $nfet w 2 l 1 fingers 0 gate g rail vss] \
    decap_garbled_count [list decap type $nfet w 2 l 1 fingers 3x gate g rail vss] \
    decap_same_nets     [list decap type $nfet w 2 l 1 fingers 4 gate vss rail vss] \
    decap_edge_l        [list decap type $pfet w 2 l 0.145 fingers 4 gate g rail vdd] \
    decap_edge_w        [list decap type $pfet w 0.415 l 1 fingers 4 gate g rail vdd] \
    decap_offgrid_w     [list decap type $pfet w 1.003 l 1 fingers 4 gate g rail vdd] \
    decap_nokit_type    [list decap type nokit_fd_pr__nfet_01v8 w 2 l 1 fingers 4 gate g rail vss] \
    decap_resistor_type [list decap type sky130_fd_pr__res_xhigh_po w 2 l 1 fingers 4 gate g rail vss] \
    decap_ring_edge     [list decap type $nfet w 2 l 1 fingers 4 gate g rail vss ring 0.285] \
    decap_unknown_key   [list decap type $nfet w 2 l 1 fingers 4 gate g rail vss dummies 1] \
    decap_bad_net       [list decap type $nfet w 2 l 1 fingers 4 gate g rail 1v] \
]

# gate track below a drain track, called on the row procedure directly
lappend cases fingers_gate_low [list fingers case $nfet 1 0.15 {s da s} {ga ga} s split {ga da}]

drc off
foreach {name call} $cases {
    load bad_$name -silent
    set code [catch {wigsettle::[lindex $call 0] {*}[lrange $call 1 end]} message]
    select top cell
    set paint [llength [what -list]]
    set values [box values]
    lassign $values x1 y1 x2 y2
    set empty [expr {$x2 - $x1 <= 1 && $y2 - $y1 <= 1}]
    puts "CASE $name code=$code empty=$empty message=[string map {\n { }} $message]"
}
