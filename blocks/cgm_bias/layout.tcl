# ------------------------------------------------------------------------------
# layout.tcl : constant-gm bias cell cgm_bias, drawn and wired
# ------------------------------------------------------------------------------
package require wigsettle

lassign $::argv out
if {$out eq ""} {
    error "usage: layout.tcl OUTPUT_FOLDER"
}

namespace eval cgm_bias {
    # space between neighbouring rings, above nwell.2a between the nres and
    # vdda wells
    variable gap 2.0
    # trunk pitch and width, vertical metal1 outside every ring
    variable pitch 1.0
    variable width 0.40

    # Parts from the bottom of the stack up. XP2a to XP2d are 16 fingers of
    # 1/1 and XP1 is 4 of the same fingers, so the K = 4 pair is matched
    # finger for finger. Diode-connected gates are joined on their trunks.
    # name  generator and parameters
    variable parts {
        r   {polyres kind res_xhigh_po w 1.41 l 10 segments 1 a vdda b nres bulk vss}
        pb  {mirror type sky130_fd_pr__pfet_01v8 w 1.0 l 1.0 ratio {8}
                    gate vbp_tail source nres drains {vbn_fold} supply vdda well source}
        pa  {mirror type sky130_fd_pr__pfet_01v8 w 1.0 l 1.0 ratio {1 1}
                    gate pa_gate source vdda drains {vbp_tail vbn_casc} supply vdda well source}
        pc  {mirror type sky130_fd_pr__pfet_01v8 w 0.5 l 1.0 ratio {1}
                    gate pc_gate source vdda drains {vbp_casc} supply vdda well source}
        ps  {single type sky130_fd_pr__pfet_01v8 w 0.42 l 20 source vdda drain nstart gate vss}
        na  {mirror type sky130_fd_pr__nfet_01v8 w 0.5 l 1.0 ratio {1 1 1 1}
                    gate na_gate source vss drains {vbp_tail vbn_fold vbp_casc nstart} supply vss}
        nc  {single type sky130_fd_pr__nfet_01v8 w 0.5 l 1.0 source vss drain vbn_casc gate vbn_casc}
        ns  {single type sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 source vss drain vbp_tail gate nstart}
    }

    # generator nets that belong to a cell net
    variable aliases {pa_gate vbp_tail pc_gate vbp_casc na_gate vbn_fold}

    # trunks left of the stack, innermost first, then right of it
    variable left  {vss vdda nres}
    variable right {vbp_tail vbn_fold vbn_casc vbp_casc nstart}

    # ports in the order of the schematic, then named inner nets
    variable ports {vdda vss vbp_tail vbn_fold vbn_casc vbp_casc}
    variable inner {nres nstart}
}

# One finger in its own ring, source bus strapped to the ring. A gate on the
# drain net makes it diode connected through the shared track.
proc cgm_bias::single {args} {
    set type [dict get $args type]
    set source [dict get $args source]
    set drain [dict get $args drain]
    set gate [dict get $args gate]
    set tracks [lsort -unique [list $gate $drain]]
    set row [wigsettle::fingers single $type [dict get $args w] [dict get $args l] \
        [list $source $drain] [list $gate] $source strip $tracks]
    set guard [wigsettle::guard [wigsettle::ring_kind $type] [dict get $row bbox] 0.34 $source]
    lassign [dict get $row terminals $source box] x1 y1 x2 y2
    wigsettle::paint metal1 $x1 [lindex [dict get $guard inner] 1] $x2 $y1
    set terminals [dict get $row terminals]
    dict set terminals ring [dict get $guard terminals bottom]
    return [dict create terminals $terminals bbox [dict get $guard bbox]]
}

proc cgm_bias::draw {call} {
    set generator [lindex $call 0]
    if {$generator eq "single"} {
        return [single {*}[lrange $call 1 end]]
    }
    return [wigsettle::$generator {*}[lrange $call 1 end]]
}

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

proc cgm_bias::net {name} {
    variable aliases
    return [expr {[dict exists $aliases $name] ? [dict get $aliases $name] : $name}]
}

drc off

# ==============================================================================
# Placement
# ==============================================================================

# The generators draw at the origin only, so each part is drawn there and its
# paint is moved up into the stack before the next part is drawn. The stack
# starts well clear of the origin and is moved down once complete.
load cgm_bias -silent
set start 200.0
set floor $start
set placed [dict create]
foreach {name call} $cgm_bias::parts {
    set part [cgm_bias::draw $call]
    lassign [dict get $part bbox] x1 y1 x2 y2
    set dx [wigsettle::snap [expr {-($x1 + $x2) / 2.0}]]
    set dy [wigsettle::snap [expr {$floor - $y1}]]
    cgm_bias::move [wigsettle::grown [dict get $part bbox] 1.0] $dx $dy
    dict set placed $name [cgm_bias::moved $part $dx $dy]
    puts "cgm_bias: part $name ring [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
    set floor [expr {$floor + ($y2 - $y1) + $cgm_bias::gap}]
}

# ==============================================================================
# Wiring
# ==============================================================================

set left_edge 1e9
set right_edge -1e9
dict for {name part} $placed {
    lassign [dict get $part bbox] x1 - x2 -
    set left_edge [expr {min($left_edge, $x1)}]
    set right_edge [expr {max($right_edge, $x2)}]
}
set trunk_x [dict create]
foreach net $cgm_bias::left index [lsearch -all $cgm_bias::left *] {
    dict set trunk_x $net [wigsettle::snap [expr {$left_edge - ($index + 1) * $cgm_bias::pitch}]]
}
foreach net $cgm_bias::right index [lsearch -all $cgm_bias::right *] {
    dict set trunk_x $net [wigsettle::snap [expr {$right_edge + ($index + 1) * $cgm_bias::pitch}]]
}

# taps of each net: {x y} where a metal2 branch leaves a metal1 or metal2 shape
set taps [dict create]
proc tap {net x y} {
    dict lappend ::taps $net [list [wigsettle::snap $x] [wigsettle::snap $y]]
}

# ring and resistor heads, via1 on metal1
dict for {name part} $placed {
    set terminals [dict get $part terminals]
    set ring [dict get $terminals ring]
    lassign [dict get $ring box] x1 y1 x2 y2
    set x [expr {$x1 + 0.17}]
    set y [expr {($y1 + $y2) / 2.0}]
    wigsettle::via1_at $x $y
    tap [dict get $ring net] $x $y
    if {$name eq "r"} {
        foreach end {a b} {
            set head [dict get $terminals $end]
            lassign [dict get $head box] hx1 hy1 hx2 hy2
            set x [expr {($hx1 + $hx2) / 2.0}]
            set y [expr {($hy1 + $hy2) / 2.0}]
            wigsettle::via1_at $x $y
            tap [dict get $head net] $x $y
        }
    }
}

# metal2 tracks, extended out of their ring toward their trunk
dict for {name part} $placed {
    dict for {key terminal} [dict get $part terminals] {
        if {[dict get $terminal layer] ne "metal2"} {
            continue
        }
        set net [cgm_bias::net [dict get $terminal net]]
        lassign [dict get $terminal box] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        tap $net [expr {$net in $cgm_bias::left ? $x1 : $x2}] $y
    }
}

# branches and trunks
dict for {net points} $taps {
    set x [dict get $trunk_x $net]
    set low 1e9
    set high -1e9
    foreach point $points {
        lassign $point px py
        wigsettle::paint metal2 [expr {min($px, $x)}] [expr {$py - 0.13}] [expr {max($px, $x)}] [expr {$py + 0.13}]
        wigsettle::via1_at $x $py
        set low [expr {min($low, $py)}]
        set high [expr {max($high, $py)}]
    }
    set half [expr {$cgm_bias::width / 2.0}]
    wigsettle::paint metal1 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    dict set trunk_y $net [list $low $high]
}

# ==============================================================================
# Pins
# ==============================================================================

proc trunk_label {net port} {
    set x [dict get $::trunk_x $net]
    lassign [dict get $::trunk_y $net] low high
    set y [expr {($low + $high) / 2.0}]
    set half [expr {$cgm_bias::width / 2.0}]
    set rect [wigsettle::shifted [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
    if {$port} {
        wigsettle::pin $net metal1 $rect
        return
    }
    lassign $rect x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.1 0 0 0 c metal1
}
foreach net $cgm_bias::ports {
    trunk_label $net 1
}
foreach net $cgm_bias::inner {
    trunk_label $net 0
}

# stack down to the origin
lassign [wigsettle::bounds] x1 y1 x2 y2
cgm_bias::move [list $x1 $y1 $x2 $y2] 0 [expr {-$start}]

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
