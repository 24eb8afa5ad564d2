# ------------------------------------------------------------------------------
# bad_input.tcl : generator calls that must stop before drawing
# ------------------------------------------------------------------------------
package require wigsettle

set nfet sky130_fd_pr__nfet_01v8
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
]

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
