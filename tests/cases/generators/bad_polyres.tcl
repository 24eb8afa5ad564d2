# ------------------------------------------------------------------------------
# bad_polyres.tcl : poly resistor calls that must stop before drawing
# ------------------------------------------------------------------------------
package require wigsettle

set xhigh [list kind res_xhigh_po]
set high  [list kind res_high_po]
set cases [list \
    polyres_good           [list {*}$xhigh w 1.41 l 10 segments 2] \
    polyres_least_w        [list {*}$xhigh w 0.35 l 2] \
    polyres_least_l        [list {*}$high w 0.69 l 0.51] \
    polyres_no_dummies     [list {*}$high w 0.69 l 2 dummies 0] \
    polyres_edge_w         [list {*}$xhigh w 0.345 l 2] \
    polyres_edge_l         [list {*}$high w 0.69 l 0.505] \
    polyres_between_w      [list {*}$xhigh w 1.0 l 2] \
    polyres_nokit_kind     [list kind nokit w 1.41 l 10] \
    polyres_mos_kind       [list kind nfet_01v8 w 1.41 l 10] \
    polyres_zero_segments  [list {*}$xhigh w 1.41 l 10 segments 0] \
    polyres_garbled_l      [list {*}$xhigh w 1.41 l 1O] \
    polyres_garbled_count  [list {*}$xhigh w 1.41 l 10 segments 2.5] \
    polyres_offgrid_l      [list {*}$xhigh w 1.41 l 10.002] \
    polyres_missing_kind   [list w 1.41 l 10] \
    polyres_same_nets      [list {*}$xhigh w 1.41 l 10 b vss] \
    polyres_narrow_ring    [list {*}$xhigh w 1.41 l 10 ring 0.285] \
]

drc off
foreach {name call} $cases {
    load bad_$name -silent
    set code [catch {wigsettle::polyres {*}$call} message]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set empty [expr {$x2 - $x1 <= 1 && $y2 - $y1 <= 1}]
    puts "CASE $name code=$code empty=$empty message=[string map {\n { }} $message]"
}
