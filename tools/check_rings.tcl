# ------------------------------------------------------------------------------
# check_rings.tcl : every device inside a strapped tap ring
# ------------------------------------------------------------------------------
# Devices come from the flattened layout, never from the generators' records,
# so a ring that was never drawn is seen as missing. Magic's extraction joins
# every p+ tap through the substrate, so neither LVS nor extraction sees a
# ring tied to nothing. The ring around each device must therefore carry a
# declaration of its net, and its own li, metal and tap must reach a port of
# that net.

namespace eval rings {
    # gate type       kind  report name
    variable gates {
        nmos          {n    nfet}
        nmoslvt       {n    nfetlvt}
        nnmos         {n    nnfet}
        scnmos        {n    scnfet}
        npd           {n    npd}
        npass         {n    npass}
        nsonos        {n    nsonos}
        mvnmos        {n    mvnfet}
        mvnnmos       {n    mvnnfet}
        mvnmosesd     {n    mvnfetesd}
        pmos          {p    pfet}
        pmoslvt       {p    pfetlvt}
        pmosmvt       {p    pfetmvt}
        pmoshvt       {p    pfethvt}
        scpmos        {p    scpfet}
        scpmoshvt     {p    scpfethvt}
        ppu           {p    ppu}
        mvpmos        {p    mvpfet}
        mvpmosesd     {p    mvpfetesd}
    }

    # Poly resistor bodies, which the kit places on the substrate, need a p+
    # ring like an nfet. A body or nfet drawn over n-well fails, because the
    # p+ ring around it ties the substrate and not the well under it.
    # body type       kind  report name
    variable resistors {
        ppolyres      {n    res_high_po}
        xpolyres      {n    res_xhigh_po}
    }

    # ring kind    tap types
    variable taps {
        p          {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        n          {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }

    # ring kind    tap contact types
    variable tap_contacts {
        p          {psubdiffcont mvpsubdiffcont}
        n          {nsubdiffcont mvnsubdiffcont}
    }
    variable via viali

    # Least contact area that holds a cut (licon.1, ct.1), in um. Magic
    # places no cut in a narrower piece, so such a piece is not counted.
    variable cut_um 0.17

    # Longest run of a ring without a tap contact, and without a via, in um.
    # The middle of a run of length g on a ring of the least width (0.34 um)
    # reaches the contacts at both ends through g * Rs / (4 * 0.34 um) of
    # tap. Held to the resistance of one contact, the typical values of the
    # extract section of the kit's Magic technology file (p+ tap 197 ohm/sq
    # and 585 ohm a psc, n+ tap 120 ohm/sq and 185 ohm an nsc) allow 4.0 um
    # on p+ and 2.1 um on n+. Both kinds get 2.0 um, and vias get the same
    # run as a margin. Runs are measured along the ring in x plus y, so a
    # corner counts in full.
    variable contact_gap_um 2.0

    # Conductors followed from a ring to a port: the ring's own tap, li and
    # metal1 to metal5 through their contacts and vias. The substrate and the
    # n-well are never followed, nor are poly and the wire resistor types,
    # which extraction makes devices.
    variable planes {locali metal1 metal2 metal3 metal4 metal5}
    variable wire_resistors {rlocali rmetal1 rmetal2 rmetal3 rmetal4 rm5}
    variable carriers {}

    # label lines: layer, sticky flag, rect, justification, the font fields
    # of an flabel, text
    variable label_patterns {
        rlabel {^rlabel\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+(\S.*)$}
        flabel {^flabel\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+\S+(?:\s+-?\d+){4}\s+(\S.*)$}
    }

    # file sections that hold no paint type
    variable sections {labels properties end checkpaint error_p error_s error_ps}

    variable metal1 {}
    variable li {}
    variable unit_um 0
    variable cells 0
    variable devices 0
    variable failures 0
}

# ==============================================================================
# Technology
# ==============================================================================

# Every type that carries the layer of a plane: the types of the plane and
# the contacts with a residue on it. Obstruction and fill shapes are left
# out, as they carry no current.
proc rings::plane_types {plane required} {
    set file [open [magic::tech filename]]
    set text [read $file]
    close $file

    set section ""
    set canonical [dict create]
    set types {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq "" && $line in {types contact}} {
            set section $line
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        switch -- $section {
            types {
                lassign $line kind names
                set names [split $names ,]
                foreach name $names {
                    dict set canonical $name [lindex $names 0]
                }
                if {[string trimleft $kind -] eq $plane} {
                    lappend types [lindex $names 0]
                }
            }
            contact {
                set words [split [regsub -all {\s+} $line " "] " "]
                set residues [lmap name [lrange $words 1 end] {
                    expr {[dict exists $canonical $name] ? [dict get $canonical $name] : $name}
                }]
                if {$plane in $residues} {
                    lappend types [dict get $canonical [lindex $words 0]]
                }
            }
        }
    }

    set result {}
    foreach type [lsort -unique $types] {
        if {![string match obs* $type] && ![string match *fill $type]} {
            lappend result $type
        }
    }
    foreach type $required {
        if {$type ni $result} {
            error "check-rings: no $type among the $plane types read from [magic::tech filename]"
        }
    }
    return $result
}

proc rings::setup {} {
    variable gates
    variable resistors
    variable taps
    variable tap_contacts
    variable via
    variable metal1
    variable li
    variable planes
    variable wire_resistors
    variable carriers
    variable unit_um

    foreach type [concat [dict keys $gates] [dict keys $resistors] {*}[dict values $taps] {*}[dict values $tap_contacts] $via nwell] {
        if {[magic::tech layers $type] eq ""} {
            error "check-rings: type $type is unknown to technology [magic::tech name]"
        }
    }
    set metal1 [plane_types metal1 {metal1 viali via1}]
    set li [plane_types locali {locali viali psubdiffcont nsubdiffcont}]

    # layers carried by each conductor type
    set carriers [dict create]
    foreach kind {p n} {
        foreach type [dict get $taps $kind] {
            dict lappend carriers $type ${kind}tap
        }
    }
    set required {
        locali {locali viali}
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4}
    }
    foreach plane $planes {
        foreach type [plane_types $plane [dict get $required $plane]] {
            if {$type ni $wire_resistors} {
                dict lappend carriers $type $plane
            }
        }
    }

    # internal unit from Magic's output scale, snapped to the picometre
    set unit_um [expr {round([magic::cif scale out] * 1e6) / 1e6}]
    if {$unit_um <= 0} {
        error "check-rings: no output scale in technology [magic::tech name]"
    }
}

# ==============================================================================
# Reading .mag text
# ==============================================================================

# Parses one .mag file and returns tech, unit (um per file unit), paint
# (type to list of rects), uses (cell and path of each subcell) and labels
# (type, rect, text, and port 1 for a port or 0 for a plain label).
proc rings::read_mag {path} {
    variable sections
    variable label_patterns
    variable unit_um

    if {[catch {open $path} file]} {
        error "cannot read: $file"
    }
    set text [read $file]
    close $file

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "line 1: no magic header"
    }

    set tech ""
    set scale {1 1}
    set section ""
    set paint [dict create]
    set uses {}
    set labels {}
    set label_line 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> section]} {
            if {$section ni $sections && [magic::tech layers $section] eq ""} {
                error "line $number: unknown layer $section"
            }
            continue
        }
        if {[catch {lindex $line 0} keyword]} {
            error "line $number: cannot parse '$line'"
        }
        switch -- $keyword {
            tech {
                set tech [lindex $line 1]
            }
            magscale {
                if {![regexp {^magscale\s+([1-9]\d*)\s+([1-9]\d*)$} $line -> a b]} {
                    error "line $number: unknown magscale '$line'"
                }
                set scale [list $a $b]
            }
            rect {
                set pattern {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$}
                if {![regexp $pattern $line -> x1 y1 x2 y2] || $x2 <= $x1 || $y2 <= $y1} {
                    error "line $number: bad rect line '$line'"
                }
                if {$section eq ""} {
                    error "line $number: rect outside a layer section"
                }
                dict lappend paint $section [list $x1 $y1 $x2 $y2]
            }
            tri {
                if {$section ni $sections} {
                    error "line $number: non-Manhattan paint, which this check cannot rasterise"
                }
            }
            use {
                if {[llength $line] < 3} {
                    error "line $number: bad use line '$line'"
                }
                lappend uses [list [lindex $line 1] [lindex $line 3]]
            }
            flabel - rlabel {
                set pattern [dict get $label_patterns $keyword]
                if {![regexp $pattern $line -> type x1 y1 x2 y2 text] || $x2 < $x1 || $y2 < $y1} {
                    error "line $number: bad label line '$line'"
                }
                if {$type ne "space" && [magic::tech layers $type] eq ""} {
                    error "line $number: label on unknown layer $type"
                }
                lappend labels [dict create type $type rect [list $x1 $y1 $x2 $y2] text $text port 0]
                set label_line $number
            }
            port {
                if {![regexp {^port\s+\d+(\s|$)} $line]} {
                    error "line $number: bad port line '$line'"
                }
                if {$label_line != $number - 1} {
                    error "line $number: port line not after its label"
                }
                lset labels end [dict replace [lindex $labels end] port 1]
            }
            label {
                error "line $number: label line of an old form, which this check does not read"
            }
            timestamp - array - transform - box - parameters - string {}
            default {
                error "line $number: unknown keyword '$keyword'"
            }
        }
    }

    if {$tech ne [magic::tech name]} {
        error "technology '$tech', not [magic::tech name]"
    }

    # File units are lambda * a / b. A unit that is not a whole number of
    # internal units would be rounded on load, so it is refused.
    lassign [magic::tech lambda] lambdas internals
    lassign $scale a b
    if {($a * $internals) % ($b * $lambdas) != 0} {
        error "unknown magscale $a $b: not a whole number of internal units"
    }
    set unit [expr {$unit_um * $a * $internals / double($b * $lambdas)}]
    return [dict create tech $tech unit $unit paint $paint uses $uses labels $labels]
}

# Reads a file and every subcell below it, each once; a subcell is looked for
# where Magic looks: its recorded path, the parent's folder, the search path.
proc rings::check_hierarchy {path {seen {}}} {
    set where [expr {[dict size $seen] ? "subcell file $path: " : ""}]
    if {![file isfile $path]} {
        error "${where}no such file"
    }
    if {[catch {read_mag $path} record]} {
        error "$where$record"
    }
    dict set seen [file normalize $path] 1

    set folder [file dirname $path]
    foreach use [dict get $record uses] {
        lassign $use cell recorded
        set places {}
        if {$recorded ne ""} {
            lappend places [file join $folder $recorded]
        }
        lappend places $folder {*}[magic::path search]
        set found ""
        foreach place $places {
            set candidate [file normalize [file join $place $cell.mag]]
            if {[file isfile $candidate]} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {
            error "${where}subcell $cell not found"
        }
        if {![dict exists $seen $found]} {
            set seen [check_hierarchy $found $seen]
        }
    }
    return $seen
}

# ==============================================================================
# Flattening
# ==============================================================================

# Magic keeps cells by name, so a second file of the same name would be
# served from memory. Every cell is removed after use for that reason.
proc rings::flatten {path scratch index} {
    set cell [file rootname [file tail $path]]
    magic::load $path -silent
    if {[magic::cellname list self] ne $cell} {
        error "Magic did not load cell $cell"
    }

    set flat check_rings_$index
    magic::flatten $flat
    magic::load $flat -silent
    set home [pwd]
    cd $scratch
    set code [catch {magic::save $flat} message]
    cd $home
    if {$code} {
        error "cannot save the flattened cell: $message"
    }

    magic::load check_rings_empty -silent
    foreach name [magic::cellname list allcells] {
        if {$name ni {(UNNAMED) check_rings_empty}} {
            catch {magic::cellname delete $name}
        }
    }
    return [list $cell [file join $scratch $flat.mag]]
}

# ==============================================================================
# Devices
# ==============================================================================

proc rings::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($overlap_x >= 0 && $overlap_y > 0) || ($overlap_x > 0 && $overlap_y >= 0)}]
}

# Group number of each rect, rects that touch along an edge sharing one
proc rings::joined {rects} {
    set count [llength $rects]
    set group [lsearch -all $rects *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touching [lindex $rects $i] [lindex $rects $j]]} {
                continue
            }
            set from [lindex $group $j]
            set to   [lindex $group $i]
            if {$from != $to} {
                set group [lmap g $group {expr {$g == $from ? $to : $g}}]
            }
        }
    }
    return $group
}

# Each edge-connected group of gate or resistor body rects of one type is one
# device. Devices are numbered per report name, left to right and then bottom
# to top.
proc rings::devices {paint} {
    variable gates
    variable resistors
    set types [dict merge $gates $resistors]
    set found {}
    dict for {type rects} $paint {
        if {![dict exists $types $type]} {
            continue
        }
        lassign [dict get $types $type] kind name

        set group [joined $rects]
        foreach root [lsort -unique -integer $group] {
            set members {}
            foreach g $group rect $rects {
                if {$g == $root} {
                    lappend members $rect
                }
            }
            set box [lindex $members 0]
            foreach rect $members {
                lassign $box x1 y1 x2 y2
                lassign $rect rx1 ry1 rx2 ry2
                set box [list [expr {min($x1, $rx1)}] [expr {min($y1, $ry1)}] \
                              [expr {max($x2, $rx2)}] [expr {max($y2, $ry2)}]]
            }
            lappend found [dict create name $name kind $kind box $box rects $members]
        }
    }

    set found [lsort -command rings::by_corner $found]
    set counts [dict create]
    set result {}
    foreach device $found {
        dict incr counts [dict get $device name]
        dict set device name [dict get $device name][dict get $counts [dict get $device name]]
        lappend result $device
    }
    return $result
}

proc rings::by_corner {a b} {
    lassign [dict get $a box] ax ay
    lassign [dict get $b box] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : ($ay > $by)}]
}

# ==============================================================================
# Grid
# ==============================================================================

# Cells of the grid lie between neighbouring distinct edges of the paint and
# of the extra boxes, plus one grid step all round, so each cell is wholly in
# or out of every rect and box.
proc rings::grid {paint {boxes {}}} {
    set rects $boxes
    dict for {type list} $paint {
        lappend rects {*}$list
    }
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [linsert $xs 0 [expr {[lindex $xs 0] - 1}]]
    set ys [linsert $ys 0 [expr {[lindex $ys 0] - 1}]]
    lappend xs [expr {[lindex $xs end] + 1}]
    lappend ys [expr {[lindex $ys end] + 1}]

    set xindex [dict create]
    set yindex [dict create]
    foreach x $xs i [lsearch -all $xs *] {
        dict set xindex $x $i
    }
    foreach y $ys j [lsearch -all $ys *] {
        dict set yindex $y $j
    }
    return [dict create nx [expr {[llength $xs] - 1}] ny [expr {[llength $ys] - 1}] \
        xs $xs ys $ys xindex $xindex yindex $yindex]
}

# Grid cells covered by the rects, as a list of cell numbers i * ny + j.
proc rings::cover {grid rects} {
    set ny [dict get $grid ny]
    set cells {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [dict get $grid xindex $x1]
        set i2 [dict get $grid xindex $x2]
        set j1 [dict get $grid yindex $y1]
        set j2 [dict get $grid yindex $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lappend cells [expr {$i * $ny + $j}]
            }
        }
    }
    return $cells
}

proc rings::layer_cells {grid paint types} {
    set rects {}
    foreach type $types {
        if {[dict exists $paint $type]} {
            lappend rects {*}[dict get $paint $type]
        }
    }
    return [cover $grid $rects]
}

# 0 or 1 for every cell of the grid, 1 for the given cells
proc rings::flags {grid cells} {
    set result [lrepeat [expr {[dict get $grid nx] * [dict get $grid ny]}] 0]
    foreach cell $cells {
        lset result $cell 1
    }
    return $result
}

# In-grid 8-neighbours of the cell in column i, row j
proc rings::around {nx ny i j} {
    set result {}
    foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny} {
            lappend result [expr {$a * $ny + $b}]
        }
    }
    return $result
}

# 8-neighbour fill from the outer border through cells off the wall, so a
# ring closed only by a diagonal corner touch counts as open. Returns a list
# of 0 or 1 per cell, 1 where the border reaches.
proc rings::reached {grid wall} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set seen [lrepeat [expr {$nx * $ny}] 0]
    foreach cell $wall {
        lset seen $cell 2
    }

    lset seen 0 1
    set queue [list 0]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell / $ny}]
            set j [expr {$cell % $ny}]
            foreach neighbour [around $nx $ny $i $j] {
                if {[lindex $seen $neighbour] == 0} {
                    lset seen $neighbour 1
                    lappend next $neighbour
                }
            }
        }
        set queue $next
    }
    return [lmap value $seen {expr {$value == 1}}]
}

# True when the fill past the named wall reaches any of the cells. Fills are
# kept in the caller's array, as most are needed only for a failing device.
proc rings::escapes {grid wallsName outsideName key cells} {
    upvar 1 $wallsName walls $outsideName outside
    if {![info exists outside($key)]} {
        set outside($key) [reached $grid $walls($key)]
    }
    foreach cell $cells {
        if {[lindex $outside($key) $cell]} {
            return 1
        }
    }
    return 0
}

# In-grid 4-neighbours of a cell, each with 1 for a step in x, 0 in y
proc rings::neighbours {nx ny cell} {
    set i [expr {$cell / $ny}]
    set j [expr {$cell % $ny}]
    set result {}
    foreach {di dj} {-1 0 1 0 0 -1 0 1} {
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny} {
            lappend result [expr {$a * $ny + $b}] [expr {$di != 0}]
        }
    }
    return $result
}

# 4-neighbour group of flagged cells that holds the start cell
proc rings::group {grid flags start} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            foreach {neighbour across} [neighbours $nx $ny $cell] {
                if {[lindex $flags $neighbour] && ![dict exists $seen $neighbour]} {
                    dict set seen $neighbour 1
                    lappend next $neighbour
                }
            }
        }
        set queue $next
    }
    return [dict keys $seen]
}

# ==============================================================================
# Contacts
# ==============================================================================

proc rings::overlapping {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Magic splits a contact strip where the paint beside it changes, so a
# piece alone can be shorter than a cut that the strip holds. Each piece is
# stretched through the pieces above and below that span it, and apart from
# that through those left and right of it.
proc rings::stretched {rects} {
    set up    [dict create]
    set down  [dict create]
    set right [dict create]
    set left  [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        dict lappend up    $y1 $rect
        dict lappend down  $y2 $rect
        dict lappend right $x1 $rect
        dict lappend left  $x2 $rect
    }

    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set top    [walk $up    $y2 {0 2} $x1 $x2 3]
        set bottom [walk $down  $y1 {0 2} $x1 $x2 1]
        set east   [walk $right $x2 {1 3} $y1 $y2 2]
        set west   [walk $left  $x1 {1 3} $y1 $y2 0]
        lappend result [list $x1 $bottom $x2 $top] [list $west $y1 $east $y2]
    }
    return [lsort -unique $result]
}

# Far edge reached from an edge through rects that start there and span low
# to high; span and far are indices into a rect
proc rings::walk {starting edge span low high far} {
    lassign $span from to
    while {[dict exists $starting $edge]} {
        set next ""
        foreach other [dict get $starting $edge] {
            if {[lindex $other $from] <= $low && [lindex $other $to] >= $high} {
                set next [lindex $other $far]
                break
            }
        }
        if {$next eq ""} {
            break
        }
        set edge $next
    }
    return $edge
}

# Contact areas of the types that hold a whole cut and lie on one of the
# given tap rects
proc rings::contacts {paint types taps cut} {
    set rects {}
    foreach type $types {
        if {[dict exists $paint $type]} {
            lappend rects {*}[dict get $paint $type]
        }
    }

    set result {}
    foreach rect [stretched $rects] {
        lassign $rect x1 y1 x2 y2
        if {$x2 - $x1 < $cut || $y2 - $y1 < $cut} {
            continue
        }
        foreach tap $taps {
            if {[overlapping $rect $tap]} {
                lappend result $rect
                break
            }
        }
    }
    return $result
}

# Tap contacts joined through li to one of the vias, as a tap contact and a
# via on separate li tie nothing. Each li group is filled once.
proc rings::linked {grid li contacts vias kind groupsName} {
    upvar 1 $groupsName groups
    if {![info exists groups(labels)]} {
        set groups(labels) [lrepeat [llength $li] -1]
        set groups(count) 0
    }
    set via_cells [flags $grid [cover $grid $vias]]

    set result {}
    foreach rect $contacts {
        set start [lindex [cover $grid [list $rect]] 0]
        if {![lindex $li $start]} {
            continue
        }
        set label [lindex $groups(labels) $start]
        if {$label < 0} {
            set label $groups(count)
            incr groups(count)
            set members [group $grid $li $start]
            foreach member $members {
                lset groups(labels) $member $label
            }
            set groups(members,$label) $members
        }
        if {![info exists groups($kind,$label)]} {
            set groups($kind,$label) 0
            foreach member $groups(members,$label) {
                if {[lindex $via_cells $member]} {
                    set groups($kind,$label) 1
                    break
                }
            }
        }
        if {$groups($kind,$label)} {
            lappend result $rect
        }
    }
    return $result
}

# Distance from the contacts through the wall, in file units. A step into a
# cell costs its whole width or height, so no point of a cell lies further
# from a contact, along the wall in x plus y, than the cell's distance. The
# grid holds the lines a reach away from every contact, which makes the
# distance exact along a straight side. Returns 0 or 1 per cell, 1 for wall
# cells no further than the reach.
proc rings::contacted {grid wall contacts reach} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set best [lrepeat [llength $wall] -1]

    foreach cell [cover $grid $contacts] {
        if {[lindex $wall $cell] && [lindex $best $cell] != 0} {
            lset best $cell 0
            lappend bucket(0) $cell
        }
    }

    # Steps cost at least one unit, so the buckets are taken in order once.
    for {set distance 0} {$distance <= $reach} {incr distance} {
        if {![info exists bucket($distance)]} {
            continue
        }
        foreach cell $bucket($distance) {
            if {[lindex $best $cell] != $distance} {
                continue
            }
            foreach {neighbour across} [neighbours $nx $ny $cell] {
                if {![lindex $wall $neighbour]} {
                    continue
                }
                set a [expr {$neighbour / $ny}]
                set b [expr {$neighbour % $ny}]
                if {$across} {
                    set step [expr {[lindex $xs [expr {$a + 1}]] - [lindex $xs $a]}]
                } else {
                    set step [expr {[lindex $ys [expr {$b + 1}]] - [lindex $ys $b]}]
                }
                set next [expr {$distance + $step}]
                set known [lindex $best $neighbour]
                if {$next > $reach || ($known >= 0 && $known <= $next)} {
                    continue
                }
                lset best $neighbour $next
                lappend bucket($next) $neighbour
            }
        }
        unset bucket($distance)
    }
    return [lmap value $best {expr {$value >= 0}}]
}

# ==============================================================================
# Wells
# ==============================================================================

# Groups of the n-well rects that hold the cell, from rects joined once
proc rings::wells_at {grid paint cell wellsName} {
    upvar 1 $wellsName wells
    if {![info exists wells(rects)]} {
        set wells(rects) [expr {[dict exists $paint nwell] ? [dict get $paint nwell] : {}}]
        set wells(groups) [joined $wells(rects)]
    }

    set ny [dict get $grid ny]
    set i [expr {$cell / $ny}]
    set j [expr {$cell % $ny}]
    lassign [lrange [dict get $grid xs] $i [expr {$i + 1}]] x1 x2
    lassign [lrange [dict get $grid ys] $j [expr {$j + 1}]] y1 y2
    set result {}
    foreach rect $wells(rects) group $wells(groups) {
        lassign $rect a1 b1 a2 b2
        if {$x1 >= $a1 && $x2 <= $a2 && $y1 >= $b1 && $y2 <= $b2 && $group ni $result} {
            lappend result $group
        }
    }
    return $result
}

# A pfet's n-well must hold part of a strapped n+ ring that encloses it on
# its own, because a ring around an island of well leaves the well floating.
proc rings::tied {grid paint cells wallsName outsideName wellsName} {
    upvar 1 $wallsName walls $outsideName outside $wellsName wells

    # strapped n+ rings, one group each
    if {![info exists walls(n,rings)]} {
        set strapped [flags $grid $walls(n,strapped)]
        set done [dict create]
        set rings {}
        foreach cell $walls(n,strapped) {
            if {[dict exists $done $cell]} {
                continue
            }
            set members [group $grid $strapped $cell]
            foreach member $members {
                dict set done $member 1
            }
            lappend rings $members
        }
        set walls(n,rings) $rings
    }

    # well groups under each ring
    if {![info exists walls(n,ring_wells)]} {
        set walls(n,ring_wells) {}
        foreach members $walls(n,rings) {
            set groups {}
            foreach cell $members {
                foreach group [wells_at $grid $paint $cell wells] {
                    if {$group ni $groups} {
                        lappend groups $group
                    }
                }
            }
            lappend walls(n,ring_wells) $groups
        }
    }

    # A lone ring is the whole strapped wall, whose fill is known.
    set well [lindex [wells_at $grid $paint [lindex $cells 0] wells] 0]
    foreach groups $walls(n,ring_wells) number [lsearch -all $walls(n,ring_wells) *] {
        if {$well ni $groups} {
            continue
        }
        if {[llength $walls(n,rings)] == 1} {
            return 1
        }
        set walls(n,ring,$number) [lindex $walls(n,rings) $number]
        if {![escapes $grid walls outside n,ring,$number $cells]} {
            return 1
        }
    }
    return 0
}

# ==============================================================================
# Ring ties
# ==============================================================================

proc rings::root {parentName node} {
    upvar 1 $parentName parent
    while {[set up [lindex $parent $node]] != $node} {
        set above [lindex $parent $up]
        lset parent $node $above
        set node $above
    }
    return $node
}

# Conductor nodes of the cell: every rect of a conductor type gives one entry
# per layer it carries, and rects of one layer that share an edge are joined.
# Rects of one plane never overlap in a file Magic wrote, so shared edges are
# all there is to find. Returns the entries by layer, each {node rect}, and
# the node of every entry's net.
proc rings::conductors {paint} {
    variable carriers
    set parent {}
    set entries [dict create]
    set node 0
    dict for {type rects} $paint {
        if {![dict exists $carriers $type]} {
            continue
        }
        foreach rect $rects {
            set first $node
            foreach layer [dict get $carriers $type] {
                lappend parent $first
                dict lappend entries $layer [list $node $rect]
                incr node
            }
        }
    }

    dict for {layer list} $entries {
        set left [dict create]
        set bottom [dict create]
        foreach entry $list {
            lassign [lindex $entry 1] x1 y1
            dict lappend left $x1 $entry
            dict lappend bottom $y1 $entry
        }
        foreach entry $list {
            lassign $entry node rect
            lassign $rect x1 y1 x2 y2
            set beside {}
            if {[dict exists $left $x2]} {
                foreach other [dict get $left $x2] {
                    lassign [lindex $other 1] - b1 - b2
                    if {min($y2, $b2) > max($y1, $b1)} {
                        lappend beside [lindex $other 0]
                    }
                }
            }
            if {[dict exists $bottom $y2]} {
                foreach other [dict get $bottom $y2] {
                    lassign [lindex $other 1] a1 - a2 -
                    if {min($x2, $a2) > max($x1, $a1)} {
                        lappend beside [lindex $other 0]
                    }
                }
            }
            foreach other $beside {
                set a [root parent $node]
                set b [root parent $other]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
    }

    set nets [lmap value [lsearch -all $parent *] {root parent $value}]
    return [dict create entries $entries nets $nets]
}

# Nets under a label: a label with an area must overlap the conductor, and
# a label on a line or point must touch it. A label on space or on a type
# that carries no conductor is on no net.
proc rings::label_nets {conductors label} {
    variable carriers
    set type [dict get $label type]
    if {![dict exists $carriers $type]} {
        return {}
    }
    lassign [dict get $label rect] x1 y1 x2 y2
    set flat [expr {$x1 == $x2 || $y1 == $y2}]
    set nets [dict get $conductors nets]
    set result {}
    foreach layer [dict get $carriers $type] {
        if {![dict exists $conductors entries $layer]} {
            continue
        }
        foreach entry [dict get $conductors entries $layer] {
            lassign $entry node rect
            lassign $rect a1 b1 a2 b2
            set across [expr {min($x2, $a2) - max($x1, $a1)}]
            set along  [expr {min($y2, $b2) - max($y1, $b1)}]
            if {$flat ? ($across >= 0 && $along >= 0) : ($across > 0 && $along > 0)} {
                set net [lindex $nets $node]
                if {$net ni $result} {
                    lappend result $net
                }
            }
        }
    }
    return $result
}

# Grid cells under a label. A label on a line or point takes the cells on
# both sides of it.
proc rings::label_cells {grid label} {
    lassign [dict get $label rect] x1 y1 x2 y2
    set ny [dict get $grid ny]
    set i1 [dict get $grid xindex $x1]
    set i2 [dict get $grid xindex $x2]
    set j1 [dict get $grid yindex $y1]
    set j2 [dict get $grid yindex $y2]
    if {$i1 == $i2} {
        incr i1 -1
        incr i2
    }
    if {$j1 == $j2} {
        incr j1 -1
        incr j2
    }
    set cells {}
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lappend cells [expr {$i * $ny + $j}]
        }
    }
    return $cells
}

# First wall cell of the innermost ring around the cells: the cell left of
# the leftmost cell that an 8-neighbour fill from them reaches off the wall.
# That cell lies on the loop that bounds the fill. The fill of each region is
# kept, as every device inside one ring shares it. Returns -1 when the fill
# reaches the border.
proc rings::innermost {grid wall cells regionsName} {
    upvar 1 $regionsName regions
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    if {![info exists regions(of)]} {
        set regions(of) [lrepeat [expr {$nx * $ny}] -1]
        set regions(count) 0
    }
    set start [lindex $cells 0]
    set known [lindex $regions(of) $start]
    if {$known >= 0} {
        return $regions(edge,$known)
    }

    set id $regions(count)
    incr regions(count)
    set queue {}
    foreach cell $cells {
        if {[lindex $regions(of) $cell] < 0} {
            lset regions(of) $cell $id
            lappend queue $cell
        }
    }
    set leftmost $start
    set open 0
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell / $ny}]
            set j [expr {$cell % $ny}]
            if {$i < $leftmost / $ny} {
                set leftmost $cell
            }
            if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
                set open 1
            }
            foreach neighbour [around $nx $ny $i $j] {
                if {![lindex $wall $neighbour] && [lindex $regions(of) $neighbour] < 0} {
                    lset regions(of) $neighbour $id
                    lappend next $neighbour
                }
            }
        }
        set queue $next
    }
    set regions(edge,$id) [expr {$open ? -1 : $leftmost - $ny}]
    return $regions(edge,$id)
}

# Reason the ring through a wall cell does not count, or "" when it does. A
# ring counts when it declares one net and its conductors reach a port of
# that net. A net that is no port of the cell (the well of a pfet tied to
# an inner node) is reached through a plain label of the net off the ring,
# as a label on the ring itself would name only the ring. A floating n+ ring
# on an inner net also splits the pfet bodies from their net in LVS, but a
# p+ ring does not, so both kinds are held to the same rule. Flattening
# prefixes the labels of a subcell with its instance name and drops their
# port flags, so a ring drawn in a subcell is held to that subcell's own
# pins as to an inner net. Results are kept per ring.
proc rings::tie {grid kind start context tiesName} {
    upvar 1 $tiesName ties
    if {[info exists ties(ring,$start)]} {
        return $ties(reason,$ties(ring,$start))
    }
    set ny [dict get $grid ny]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set unit [dict get $context unit]
    set conductors [dict get $context conductors]
    set labels [dict get $context labels]

    # whole ring, kept for every cell of its strapped loop
    set members [group $grid [dict get $context full] $start]
    set ring [dict create]
    foreach cell $members {
        dict set ring $cell 1
    }
    foreach cell [group $grid [dict get $context strapped] $start] {
        set ties(ring,$cell) $start
    }
    set columns [lmap cell $members {expr {$cell / $ny}}]
    set rows [lmap cell $members {expr {$cell % $ny}}]
    set box [list [lindex $xs [tcl::mathfunc::min {*}$columns]] [lindex $ys [tcl::mathfunc::min {*}$rows]] \
                  [lindex $xs [expr {[tcl::mathfunc::max {*}$columns] + 1}]] \
                  [lindex $ys [expr {[tcl::mathfunc::max {*}$rows] + 1}]]]
    set name "$kind+ ring ([report_box $box $unit]) um around it"

    # declarations on the ring
    set declared {}
    foreach label $labels {
        if {[dict get $label type] ne "space"} {
            continue
        }
        foreach cell [label_cells $grid $label] {
            if {[dict exists $ring $cell]} {
                if {[dict get $label text] ni $declared} {
                    lappend declared [dict get $label text]
                }
                break
            }
        }
    }

    # net of the ring's metal1
    set i [expr {$start / $ny}]
    set j [expr {$start % $ny}]
    set x [lindex $xs $i]
    set y [lindex $ys $j]
    set net -1
    foreach entry [dict get $conductors entries metal1] {
        lassign [lindex $entry 1] x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            set net [lindex [dict get $conductors nets] [lindex $entry 0]]
            break
        }
    }
    if {$net < 0} {
        error "no metal1 found over the $name"
    }

    set ports {}
    foreach label $labels {
        if {[dict get $label port]} {
            lappend ports [dict get $label text]
        }
    }
    if {![llength $declared]} {
        set reason "$name declares no net"
    } elseif {[llength $declared] > 1} {
        set reason "$name declares more than one net ([join [lsort $declared] {, }])"
    } elseif {[lindex $declared 0] in $ports} {
        set target [lindex $declared 0]
        set reason "$name is declared on $target but reaches no port of $target"
        foreach label $labels {
            if {[dict get $label port] && [dict get $label text] eq $target
                    && $net in [label_nets $conductors $label]} {
                set reason ""
                break
            }
        }
    } else {
        set target [lindex $declared 0]
        set reason "$name is declared on $target, which is no port, but reaches no label of $target off the ring"
        foreach label $labels {
            if {[dict get $label text] ne $target || $net ni [label_nets $conductors $label]} {
                continue
            }
            set on_ring 0
            foreach cell [label_cells $grid $label] {
                if {[dict exists $ring $cell]} {
                    set on_ring 1
                    break
                }
            }
            if {!$on_ring} {
                set reason ""
                break
            }
        }
    }
    set ties(reason,$start) $reason
    return $reason
}

# ==============================================================================
# One cell
# ==============================================================================

proc rings::report_box {box unit} {
    return [join [lmap value $box {format %.3f [expr {$value * $unit}]}] " "]
}

proc rings::check_cell {path scratch index} {
    variable taps
    variable tap_contacts
    variable via
    variable metal1
    variable li
    variable cut_um
    variable contact_gap_um
    variable devices
    variable failures
    variable passive

    check_hierarchy $path
    lassign [flatten $path $scratch $index] cell flat
    if {[catch {read_mag $flat} record]} {
        error "flattened cell: $record"
    }
    set paint  [dict get $record paint]
    set unit   [dict get $record unit]
    set labels [dict get $record labels]

    set found [rings::devices $paint]
    if {![llength $found]} {
        if {$cell in $passive} {
            puts "PASS cell=$cell devices=0 rings=none (passive)"
            return
        }
        error "cell $cell has no MOS device or poly resistor"
    }
    incr devices [llength $found]

    # reach and cut in file units
    set half [expr {$contact_gap_um / 2.0}]
    set reach [expr {round($half / $unit)}]
    if {abs($reach * $unit - $half) > 1e-9} {
        error "half the contact gap ($half um) is not a whole number of file units ($unit um)"
    }
    set cut [expr {int(ceil($cut_um / $unit - 1e-6))}]

    # ring kind each device needs
    set kinds {}
    foreach device $found {
        set kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set kinds [lsort -decreasing $kinds]

    # contacts on the taps, and the boxes of their reach
    set boxes {}
    foreach kind $kinds {
        set tap_rects {}
        foreach type [dict get $taps $kind] {
            if {[dict exists $paint $type]} {
                lappend tap_rects {*}[dict get $paint $type]
            }
        }
        set found_contacts($kind,tap) [contacts $paint [dict get $tap_contacts $kind] $tap_rects $cut]
        set found_contacts($kind,via) [contacts $paint [list $via] $tap_rects $cut]
        foreach rect [concat $found_contacts($kind,tap) $found_contacts($kind,via)] {
            lassign $rect x1 y1 x2 y2
            lappend boxes [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] \
                                [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
        }
    }

    foreach label $labels {
        lappend boxes [dict get $label rect]
    }

    set grid [grid $paint $boxes]
    set strap [flags $grid [layer_cells $grid $paint $metal1]]
    set nwell [flags $grid [layer_cells $grid $paint nwell]]
    set li_cells [flags $grid [layer_cells $grid $paint $li]]

    # Every tap cell under metal1 is wall. Only wall cells within reach of a
    # via, and of a tap contact joined to a via, count as strapped.
    foreach kind $kinds {
        set wall_cells {}
        foreach cell_number [layer_cells $grid $paint [dict get $taps $kind]] {
            if {[lindex $strap $cell_number]} {
                lappend wall_cells $cell_number
            }
        }
        set wall_cells [lsort -integer -unique $wall_cells]
        set wall [flags $grid $wall_cells]
        set joined_taps [linked $grid $li_cells $found_contacts($kind,tap) $found_contacts($kind,via) $kind links]
        set by_tap [contacted $grid $wall $joined_taps $reach]
        set by_any_tap [contacted $grid $wall $found_contacts($kind,tap) $reach]
        set by_via [contacted $grid $wall $found_contacts($kind,via) $reach]

        set walls($kind,full) $wall_cells
        foreach key {tap any_tap via strapped} {
            set walls($kind,$key) {}
        }
        foreach cell_number $wall_cells {
            set tap_reached [lindex $by_tap $cell_number]
            set via_reached [lindex $by_via $cell_number]
            if {$tap_reached} {
                lappend walls($kind,tap) $cell_number
            }
            if {[lindex $by_any_tap $cell_number]} {
                lappend walls($kind,any_tap) $cell_number
            }
            if {$via_reached} {
                lappend walls($kind,via) $cell_number
            }
            if {$tap_reached && $via_reached} {
                lappend walls($kind,strapped) $cell_number
            }
        }
    }

    set gap [format %.3f $contact_gap_um]
    set failed 0
    foreach device $found {
        set kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
        set cells [cover $grid [dict get $device rects]]
        set reasons {}

        # enclosure, then contacts
        if {[escapes $grid walls outside $kind,strapped $cells]} {
            if {[escapes $grid walls outside $kind,full $cells]} {
                lappend reasons "not enclosed by a closed $kind+ tap ring strapped in metal1"
            } else {
                set missing {}
                if {[escapes $grid walls outside $kind,any_tap $cells]} {
                    lappend missing "a tap contact"
                }
                if {[escapes $grid walls outside $kind,via $cells]} {
                    lappend missing "a via"
                }
                if {![llength $missing] && [escapes $grid walls outside $kind,tap $cells]} {
                    lappend missing "a tap contact joined by li to a via"
                }
                if {![llength $missing]} {
                    lappend missing "a tap contact and a via together"
                }
                lappend reasons "$kind+ ring around it runs more than $gap um without [join $missing { or }]"
            }
        }

        # well and its tie
        if {$kind eq "n"} {
            set inside 1
            foreach cell_number $cells {
                if {![lindex $nwell $cell_number]} {
                    set inside 0
                    break
                }
            }
            if {!$inside} {
                lappend reasons "not inside n-well"
            } elseif {![llength $reasons] && ![tied $grid $paint $cells walls outside wells]} {
                lappend reasons "n-well under it not tied to the n+ ring around it"
            }
        } else {
            foreach cell_number $cells {
                if {[lindex $nwell $cell_number]} {
                    lappend reasons "sits on n-well, which the p+ ring around it does not tie"
                    break
                }
            }
        }

        # innermost ring and its tie to a port
        if {![escapes $grid walls outside $kind,strapped $cells]} {
            if {![info exists context($kind)]} {
                if {![info exists conductors]} {
                    set conductors [rings::conductors $paint]
                }
                set strapped($kind) [flags $grid $walls($kind,strapped)]
                set context($kind) [dict create unit $unit labels $labels conductors $conductors \
                    full [flags $grid $walls($kind,full)] strapped $strapped($kind)]
            }
            set edge [innermost $grid $strapped($kind) $cells regions_$kind]
            if {$edge < 0} {
                error "device [dict get $device name] is enclosed, but no ring around it was found"
            }
            set reason [tie $grid $kind $edge $context($kind) ties_$kind]
            if {$reason ne ""} {
                lappend reasons $reason
            }
        }

        if {[llength $reasons]} {
            incr failed
            puts "FAIL cell=$cell device=[dict get $device name]\
                box=([report_box [dict get $device box] $unit]) um: [join $reasons {; }]"
        }
    }

    incr failures $failed
    if {!$failed} {
        puts "PASS cell=$cell devices=[llength $found] rings=[join $kinds ,]"
    }
}

# ==============================================================================
# Main
# ==============================================================================

# A cell named by -passive may hold no device at all (a capacitor array);
# any device it does hold is checked like any other.
proc rings::main {arguments} {
    variable cells
    variable devices
    variable failures
    variable passive {}

    set paths {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-passive"} {
            if {![llength $arguments]} {
                error "check-rings: -passive needs a cell name"
            }
            set arguments [lassign $arguments name]
            lappend passive $name
        } else {
            lappend paths $word
        }
    }
    if {![llength $paths]} {
        error "usage: magic-batch tools/check_rings.tcl \[-passive CELL\] ... CELL.mag ..."
    }
    setup

    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $base check_rings.[pid]]
    file mkdir $scratch
    magic::drc off

    foreach path $paths index [lsearch -all $paths *] {
        incr cells
        if {[file extension $path] ne ".mag"} {
            set code 1
            set message "not a .mag file"
        } else {
            set code [catch {check_cell $path $scratch $index} message]
        }
        if {$code} {
            incr failures
            puts "FAIL file=$path: [string map {\n { }} $message]"
        }
    }
    file delete -force $scratch

    puts "check-rings: $cells cells, $devices devices, $failures failures"
    return $failures
}

if {[rings::main $::argv]} {
    exit 1
}
