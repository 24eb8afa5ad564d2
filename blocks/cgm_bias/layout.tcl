# ------------------------------------------------------------------------------
# layout.tcl : constant-gm bias cell cgm_bias, drawn and wired
# ------------------------------------------------------------------------------
package require wigsettle

lassign $::argv out
if {$out eq ""} {
    error "usage: layout.tcl OUTPUT_FOLDER"
}

namespace eval cgm_bias {
    # ring to ring space between parts
    variable gap 2.0
    # The matched rows stand at the least ring space that keeps the vdda and
    # nres wells nwell.2a apart, each well 0.18 um outside its ring.
    variable row_gap [expr {[wigsettle::rule nwell.space] + 2 * [wigsettle::rule nwell.pdiff]}]
    # ring to ring space of the decoupling rows on one net
    variable decap_gap 1.0
    # trunk width and the least clearance of a tap from the end of its shape
    variable width 0.40
    variable margin 0.20
    # trunk extension above the highest ring, where the pins stand
    variable head 1.0
    variable ring_width 0.34

    # Parts and their generators. XP1 and XP2 share the 10/1 finger, so the
    # K = 4 pair is matched finger for finger, and the XC1 fingers beside XP1
    # and XP3 are also the neighbours that keep their row regular. Gates on
    # their own drain are joined on the trunks (top_gate, bottom_gate,
    # fold_gate), because mirror takes no gate equal to a drain.
    # name    generator and parameters
    variable parts {
        top     {mirror type sky130_fd_pr__pfet_01v8 w 10 l 1 ratio {1} fill 7
                        gate top_gate source vdda drains {vbp_tail} supply vdda well source}
        middle  {mirror type sky130_fd_pr__pfet_01v8 w 10 l 1 ratio {8}
                        gate vbp_tail source nres drains {vbn_fold} supply vdda well source}
        bottom  {mirror type sky130_fd_pr__pfet_01v8 w 10 l 1 ratio {1} fill 7
                        gate bottom_gate source vdda drains {vbp_tail} supply vdda well source}
        casc_p  {mirror type sky130_fd_pr__pfet_01v8 w 10 l 1 ratio {1} fill 2
                        gate vbp_tail source vdda drains {vbn_casc} supply vdda well source}
        fold    {mirror type sky130_fd_pr__nfet_01v8 w 1 l 4 ratio {1 1}
                        gate fold_gate source vss drains {vbp_tail vbn_fold} supply vss}
        casc_n  {mirror type sky130_fd_pr__nfet_01v8 w 1 l 4 ratio {2}
                        gate vbn_fold source vss drains {vbp_casc} supply vss}
        diode_n {device type sky130_fd_pr__nfet_01v8 w 0.42 l 5 fingers 2
                        source vss drain vbn_casc gate vbn_casc tracks {vbn_casc}}
        diode_p {device type sky130_fd_pr__pfet_01v8 w 0.7 l 2 fingers 2
                        source vdda drain vbp_casc gate vbp_casc tracks {vbp_casc}}
        start_p {device type sky130_fd_pr__pfet_01v8 w 0.42 l 20 fingers 1
                        source vdda drain nstart gate vss tracks {nstart vss} base 1.8}
        start_n {device type sky130_fd_pr__nfet_01v8 w 1 l 4 fingers 4
                        source vss drain nstart gate vbn_fold tracks {nstart shield vbn_fold}}
        inject  {device type sky130_fd_pr__nfet_01v8 w 1 l 0.5 fingers 1
                        source vss drain vbp_tail gate nstart tracks {nstart shield vbp_tail}}
        cap_pa  {decap type sky130_fd_pr__pfet_01v8 w 5 l 2 fingers 6 gate vbp_casc rail vdda}
        cap_pb  {decap type sky130_fd_pr__pfet_01v8 w 5 l 2 fingers 6 gate vbp_casc rail vdda}
        cap_na  {decap type sky130_fd_pr__nfet_01v8 w 5 l 2 fingers 4 gate vbn_casc rail vss}
        cap_nb  {decap type sky130_fd_pr__nfet_01v8 w 5 l 2 fingers 4 gate vbn_casc rail vss}
        cap_nc  {decap type sky130_fd_pr__nfet_01v8 w 5 l 2 fingers 4 gate vbn_casc rail vss}
        res     {polyres kind res_xhigh_po w 1.41 l 10 segments 1 a vdda b nres bulk vss}
    }

    # ports in the order of the schematic
    variable ports {vdda vss vbp_tail vbn_fold vbn_casc vbp_casc}
}

# A few fingers of one device with no dummies, source bus strapped to the
# ring. A gate on the drain net makes the device diode connected through
# the shared track. Tracks are listed from the bottom up.
proc cgm_bias::device {args} {
    set type [dict get $args type]
    set source [dict get $args source]
    set drain [dict get $args drain]
    set count [dict get $args fingers]
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        lappend columns [expr {$column % 2 ? $drain : $source}]
    }
    set gates [lrepeat $count [dict get $args gate]]
    set base [expr {[dict exists $args base] ? [dict get $args base] : ""}]
    set row [wigsettle::fingers cgm_bias $type [dict get $args w] [dict get $args l] \
        $columns $gates $source strip [dict get $args tracks] $base]
    set guard [wigsettle::guard [wigsettle::ring_kind $type] [dict get $row bbox] 0.34 $source]
    lassign [dict get $row terminals $source box] x1 y1 x2 y2
    wigsettle::paint metal1 $x1 [lindex [dict get $guard inner] 1] $x2 $y1
    set terminals [dict get $row terminals]
    dict set terminals ring [dict get $guard terminals bottom]
    return [dict create terminals $terminals bbox [dict get $guard bbox]]
}

proc cgm_bias::draw {call} {
    set generator [lindex $call 0]
    if {$generator eq "device"} {
        return [device {*}[lrange $call 1 end]]
    }
    return [wigsettle::$generator {*}[lrange $call 1 end]]
}

# ==============================================================================
# Part sizes
# ==============================================================================

# Each part is drawn once at the origin in a scratch cell for its ring box.
drc off
load cgm_bias_sizes -silent
set size [dict create]
set corner [dict create]
foreach {name call} $cgm_bias::parts {
    set part [cgm_bias::draw $call]
    lassign [dict get $part bbox] x1 y1 x2 y2
    dict set size $name [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    dict set corner $name [list $x1 $y1]
}
proc part_width {name} {
    return [lindex [dict get $::size $name] 0]
}
proc part_height {name} {
    return [lindex [dict get $::size $name] 1]
}

# ==============================================================================
# Floorplan
# ==============================================================================

# Lower-left corners of the rings. The matched rows stand in the middle,
# one above the other, the pfet decoupling, XP4 and the resistor in the
# left column beside them, XP3 and the nfet decoupling in the right column,
# and the nfet mirror, cascode devices and start-up in three tiers below.
set gap $cgm_bias::gap
set row_gap $cgm_bias::row_gap
set place [dict create]

set left [tcl::mathfunc::max [part_width cap_pa] [part_width res] [part_width diode_p]]
set core [expr {$left + $gap}]
set right [expr {$core + [part_width top] + $gap}]
set edge [expr {$right + [part_width casc_p]}]

dict set place bottom [list $core 0]
dict set place middle [list $core [expr {[part_height bottom] + $row_gap}]]
dict set place top    [list $core [expr {[part_height bottom] + [part_height middle] + 2 * $row_gap}]]
set top_y [lindex [dict get $place top] 1]
set roof [expr {$top_y + [part_height top]}]

# right column: XP3 level with the top row, nfet decoupling below
dict set place casc_p [list $right $top_y]
set y 0
foreach name {cap_na cap_nb cap_nc} {
    dict set place $name [list [expr {$edge - [part_width $name]}] $y]
    set y [expr {$y + [part_height $name] + $cgm_bias::decap_gap}]
}

# left column: pfet decoupling level with the outer rows, the resistor
# beside the middle row, XP4 above it
dict set place cap_pb [list 0 0]
dict set place res [list [expr {$left - [part_width res]}] [expr {[part_height cap_pb] + $gap}]]
dict set place diode_p [list 0 [expr {[lindex [dict get $place res] 1] + [part_height res] + $gap}]]
dict set place cap_pa [list 0 [expr {$roof - [part_height cap_pa]}]]

# Trunk positions. vdda and vbp_casc run over the left column, vbn_casc and
# vss over the right one, vbp_tail and vbn_fold over the matched rows. The
# start-up tier below is laid out around the two core trunks, so that
# vbp_tail lands on XS3 and vbn_fold on XS2 and on the cascode mirror.
# A track ends 0.695 um inside its ring's box (the ring, its clearance and
# the 0.015 um by which the diffusion outruns the track), and a trunk near
# the end of a track stands 0.4 um further in.
set inset [expr {$cgm_bias::ring_width + $wigsettle::ring_gap + 0.015 + 0.4}]
set trunk [dict create]
dict set trunk vdda     1.5
dict set trunk vbp_casc 4.5
dict set trunk vss_left [expr {$left - 0.6}]
dict set trunk vbn_casc [expr {$edge - [part_width cap_na] + 2.2}]
dict set trunk vss      [expr {$edge - 1.5}]

# tiers below the matched rows, from the top down
set tier1 [expr {-$gap - [part_height fold]}]
set tier2 [expr {$tier1 - $gap - [part_height casc_n]}]
set tier3 [expr {$tier2 - $gap - [part_height start_n]}]
dict set place start_p [list 0 $tier3]
set inject_x [expr {[part_width start_p] + $gap}]
dict set place inject [list $inject_x $tier3]
dict set trunk vbp_tail [expr {$inject_x + [part_width inject] / 2.0}]
set start_x [expr {$inject_x + [part_width inject] + $gap}]
dict set place start_n [list $start_x $tier3]
dict set trunk vbn_fold [expr {$start_x + $inset}]
dict set place casc_n [list [expr {[dict get $trunk vbp_casc] - $inset}] $tier2]
dict set place diode_n [list [expr {$edge - [part_width diode_n]}] $tier2]
# The nfet mirror stays clear of the vdda and vbp_casc trunks on its left
# and of vbn_casc on its right.
dict set place fold [list 2.5 $tier1]

# ==============================================================================
# Drawing
# ==============================================================================

# Moves the paint inside a box by dx, dy
proc cgm_bias::move {area dx dy} {
    lassign $area x1 y1 x2 y2
    magic::select clear
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::select area
    magic::move to [wigsettle::snap [expr {$x1 + $dx}]]um [wigsettle::snap [expr {$y1 + $dy}]]um
    magic::select clear
}

# Terminal and box coordinates of a part after its move
proc cgm_bias::moved {part dx dy} {
    set shift [list $dx $dy $dx $dy]
    set terminals [dict create]
    dict for {key terminal} [dict get $part terminals] {
        dict set terminal box [lmap value [dict get $terminal box] step $shift {wigsettle::snap [expr {$value + $step}]}]
        dict set terminals $key $terminal
    }
    set bbox [lmap value [dict get $part bbox] step $shift {wigsettle::snap [expr {$value + $step}]}]
    return [dict create terminals $terminals bbox $bbox]
}

# The generators draw at the origin only, so each part is drawn there and
# its paint is moved to its place. The floorplan is drawn well clear of the
# origin and moved back once wired.
set away 500.0
load cgm_bias -silent
set placed [dict create]
foreach {name call} $cgm_bias::parts {
    set part [cgm_bias::draw $call]
    lassign [dict get $place $name] x y
    lassign [dict get $part bbox] x0 y0
    set dx [wigsettle::snap [expr {$x + $away - $x0}]]
    set dy [wigsettle::snap [expr {$y + $away - $y0}]]
    cgm_bias::move [wigsettle::grown [dict get $part bbox] 1.0] $dx $dy
    dict set placed $name [cgm_bias::moved $part $dx $dy]
    puts "cgm_bias: part $name ring [format %.3f [part_width $name]] x [format %.3f [part_height $name]] um"
}

# floorplan coordinates, in which the wiring below is written
dict for {name part} $placed {
    dict set placed $name [cgm_bias::moved $part [expr {-$away}] [expr {-$away}]]
}

# ==============================================================================
# Wiring
# ==============================================================================

# Wiring is painted through the library's drawing offset, so that its
# coordinates are those of the floorplan.
set wigsettle::origin [list $away $away]

proc cgm_bias::box {name key} {
    return [dict get $::placed $name terminals $key box]
}

proc cgm_bias::ring_box {name} {
    return [dict get $::placed $name bbox]
}

proc cgm_bias::inside {what value low high} {
    variable margin
    if {$value < $low + $margin || $value > $high - $margin} {
        error "cgm_bias: $what at $value lies outside $low to $high"
    }
}

# via2 from a trunk at x onto a metal2 track; returns the height
proc cgm_bias::tap_track {name key x} {
    lassign [box $name $key] x1 y1 x2 y2
    inside "tap of $name $key" $x $x1 $x2
    set y [expr {($y1 + $y2) / 2.0}]
    wigsettle::via2_at $x $y
    return $y
}

# via1 and via2 from a trunk at x onto the top or bottom side of a ring
proc cgm_bias::tap_ring {name side x} {
    variable ring_width
    lassign [ring_box $name] x1 y1 x2 y2
    inside "tap of $name ring" $x [expr {$x1 + $ring_width}] [expr {$x2 - $ring_width}]
    set y [expr {$side eq "top" ? $y2 - $ring_width / 2.0 : $y1 + $ring_width / 2.0}]
    wigsettle::via1_at $x $y
    wigsettle::via2_at $x $y
    return $y
}

# metal1 strap across the space between two rings side by side, at height y
proc cgm_bias::strap_across {left right y} {
    variable ring_width
    lassign [ring_box $left] -> ly1 lx2 ly2
    lassign [ring_box $right] rx1 ry1 -> ry2
    inside "strap from $left" $y [expr {$ly1 + 0.25}] [expr {$ly2 - 0.25}]
    inside "strap to $right" $y [expr {$ry1 + 0.25}] [expr {$ry2 - 0.25}]
    wigsettle::paint metal1 [expr {$lx2 - $ring_width}] [expr {$y - 0.25}] [expr {$rx1 + $ring_width}] [expr {$y + 0.25}]
}

# metal1 strap across the space between two rings one above the other, at x
proc cgm_bias::strap_up {lower upper x} {
    variable ring_width
    lassign [ring_box $lower] lx1 -> lx2 ly2
    lassign [ring_box $upper] ux1 uy1 ux2 -
    inside "strap from $lower" $x [expr {$lx1 + 0.25}] [expr {$lx2 - 0.25}]
    inside "strap to $upper" $x [expr {$ux1 + 0.25}] [expr {$ux2 - 0.25}]
    wigsettle::paint metal1 [expr {$x - 0.25}] [expr {$ly2 - $ring_width}] [expr {$x + 0.25}] [expr {$uy1 + $ring_width}]
}

# Taps of each trunk: {part track} or {part ring top|bottom}
set taps {
    vdda     {{cap_pa ring bottom} {diode_p ring top} {cap_pb ring bottom} {start_p ring top}}
    vbp_casc {{cap_pa vbp_casc} {diode_p vbp_casc} {cap_pb vbp_casc} {casc_n vbp_casc}}
    vss_left {{res ring bottom} {fold ring top} {casc_n ring top}}
    vbp_tail {{top top_gate} {top vbp_tail} {middle vbp_tail} {bottom bottom_gate} {bottom vbp_tail}
              {fold vbp_tail} {inject vbp_tail}}
    vbn_fold {{middle vbn_fold} {fold fold_gate} {fold vbn_fold} {casc_n vbn_fold} {start_n vbn_fold}}
    vbn_casc {{casc_p vbn_casc} {cap_na vbn_casc} {cap_nb vbn_casc} {cap_nc vbn_casc} {diode_n vbn_casc}}
    vss      {{cap_na ring top} {cap_nb ring top} {cap_nc ring top} {diode_n ring top}}
}

# trunks from their lowest tap up to the pins above the highest ring
set pin_y [expr {$roof + $cgm_bias::head}]
set half [expr {$cgm_bias::width / 2.0}]
dict for {trunk_name points} $taps {
    set x [dict get $trunk $trunk_name]
    set low 1e9
    set high -1e9
    foreach tap $points {
        lassign $tap name key side
        if {$key eq "ring"} {
            set y [cgm_bias::tap_ring $name $side $x]
        } else {
            set y [cgm_bias::tap_track $name $key $x]
        }
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$trunk_name in $cgm_bias::ports} {
        set high $pin_y
    }
    wigsettle::paint metal3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
}

# vdda rings beside the left column and XP3
cgm_bias::strap_across cap_pb bottom 4.0
cgm_bias::strap_across cap_pa top [expr {$roof - 4.0}]
cgm_bias::strap_across top casc_p [expr {$top_y + 2.0}]

# vss rings of the lower tiers
lassign [cgm_bias::ring_box inject] x1 - x2 -
cgm_bias::strap_up inject casc_n [expr {($x1 + $x2) / 2.0}]
lassign [cgm_bias::ring_box casc_n] - - x2 -
lassign [cgm_bias::ring_box start_n] x1 - - -
cgm_bias::strap_up start_n casc_n [expr {($x1 + $x2) / 2.0}]
lassign [cgm_bias::ring_box diode_n] x1 - - -
lassign [cgm_bias::ring_box start_n] - - x2 -
cgm_bias::strap_up start_n diode_n [expr {($x1 + $x2) / 2.0}]

# The gate of the top row reaches XP3's gate track at the same height.
lassign [cgm_bias::box top top_gate] -> y1 x1 y2
lassign [cgm_bias::box casc_p vbp_tail] x2 v1 -> v2
if {$y1 != $v1 || $y2 != $v2} {
    error "cgm_bias: gate tracks of the top row and XP3 are not level"
}
wigsettle::paint metal2 $x1 $y1 $x2 $y2

# nres: resistor head to the ring of the middle row, which is its source
lassign [cgm_bias::box res b] x1 y1 x2 y2
set nres_x [expr {($x1 + $x2) / 2.0}]
set nres_y [expr {($y1 + $y2) / 2.0}]
lassign [cgm_bias::ring_box middle] mx1 my1 - my2
cgm_bias::inside "nres on the middle ring" $nres_y [expr {$my1 + 0.34}] [expr {$my2 - 0.34}]
set ring_x [expr {$mx1 + $cgm_bias::ring_width / 2.0}]
wigsettle::via1_at $nres_x $nres_y
wigsettle::via1_at $ring_x $nres_y
set nres_wire [wigsettle::paint metal2 $nres_x [expr {$nres_y - 0.13}] $ring_x [expr {$nres_y + 0.13}]]

# vdda: resistor head down to the ring top of the pfet decoupling below
lassign [cgm_bias::box res a] x1 y1 x2 y2
set a_x [expr {($x1 + $x2) / 2.0}]
set a_y [expr {($y1 + $y2) / 2.0}]
set ring_y [expr {[lindex [cgm_bias::ring_box cap_pb] 3] - $cgm_bias::ring_width / 2.0}]
wigsettle::via1_at $a_x $a_y
wigsettle::via1_at $a_x $ring_y
wigsettle::paint metal2 [expr {$a_x - 0.13}] $ring_y [expr {$a_x + 0.13}] $a_y

# nstart: one metal2 line through the lower tracks of XS1, XS3 and XS2
lassign [cgm_bias::box start_p nstart] - y1 x1 y2
lassign [cgm_bias::box inject nstart] - v1 - v2
lassign [cgm_bias::box start_n nstart] x2 w1 - w2
if {$y1 != $v1 || $y1 != $w1} {
    error "cgm_bias: nstart tracks of XS1, XS3 and XS2 are not level"
}
set nstart_wire [wigsettle::paint metal2 $x1 $y1 $x2 $y2]

# The gate track of XS1 and the shield tracks of XS3 and XS2, between nstart
# and the output tracks above it, form one vss line tied to the ring of XS3.
lassign [cgm_bias::box start_p vss] - y1 x1 y2
lassign [cgm_bias::box inject shield] - v1 - v2
lassign [cgm_bias::box start_n shield] x2 w1 - w2
if {$y1 != $v1 || $y1 != $w1} {
    error "cgm_bias: vss tracks of XS1, XS3 and XS2 are not level"
}
wigsettle::paint metal2 $x1 $y1 $x2 $y2
wigsettle::via1_at [expr {[lindex [cgm_bias::ring_box inject] 0] + $cgm_bias::ring_width / 2.0}] \
    [expr {($y1 + $y2) / 2.0}]

# ==============================================================================
# Pins
# ==============================================================================

foreach net $cgm_bias::ports {
    set x [dict get $trunk $net]
    wigsettle::pin $net metal3 [wigsettle::shifted [list [expr {$x - $half}] [expr {$pin_y - $half}] \
        [expr {$x + $half}] [expr {$pin_y + $half}]]]
}

# inner nets, labelled for the testbench (the boxes are drawn ones)
foreach {net rect} [list nres $nres_wire nstart $nstart_wire] {
    lassign $rect x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set box [lmap value [list [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2] {wigsettle::snap $value}]
    magic::box {*}[lmap value $box {string cat $value um}]
    label $net FreeSans 0.1 0 0 0 c metal2
}

# floorplan back to the origin, the lowest ring on the x axis
set wigsettle::origin {0 0}
lassign [wigsettle::bounds] x1 y1 x2 y2
cgm_bias::move [list $x1 $y1 $x2 $y2] [expr {-$away}] [expr {-$away - $tier3}]

# ==============================================================================
# Output
# ==============================================================================

foreach folder {mag gds} {
    file mkdir [file join $out $folder]
}

# Magic names the cell after the path it is saved to, so save from inside
set home [pwd]
cd [file join $out mag]
select top cell
save cgm_bias
gds write [file join .. gds cgm_bias.gds]
cd $home
puts "cgm_bias: bbox [wigsettle::bounds] um"
