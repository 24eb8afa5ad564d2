# ------------------------------------------------------------------------------
# bad_caparray.tcl : capacitor array calls that must stop before drawing
# ------------------------------------------------------------------------------
package require wigsettle

set nets [list tops {ta tb} bottoms {ba bb}]
set cases [list \
    caparray_good          [list w 10 l 10 counts {1 4} {*}$nets] \
    caparray_two_odd       [list w 10 l 10 counts {1 3} {*}$nets] \
    caparray_zero_count    [list w 10 l 10 counts {1 0} {*}$nets] \
    caparray_zero_w        [list w 0 l 10 counts {1 4} {*}$nets] \
    caparray_missing_tops  [list w 10 l 10 counts {1 4} bottoms {ba bb}] \
    caparray_garbled_w     [list w abc l 10 counts {1 4} {*}$nets] \
    caparray_small_l       [list w 10 l 1.5 counts {1 4} {*}$nets] \
    caparray_edge_w        [list w 1.995 l 10 counts {1 4} {*}$nets] \
    caparray_bottom_count  [list w 10 l 10 counts {1 4} tops {ta tb} bottoms {ba}] \
    caparray_repeated_net  [list w 10 l 10 counts {1 4} {*}$nets shield ta] \
    caparray_same_tops     [list w 10 l 10 counts {1 4} tops {ta ta} bottoms {ba bb}] \
    caparray_at_limit      [list w 2 l 2 counts {1 4} {*}$nets] \
]

drc off
foreach {name call} $cases {
    load bad_$name -silent
    set code [catch {wigsettle::caparray {*}$call} message]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set empty [expr {$x2 - $x1 <= 1 && $y2 - $y1 <= 1}]
    puts "CASE $name code=$code empty=$empty message=[string map {\n { }} $message]"
}
