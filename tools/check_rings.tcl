# ------------------------------------------------------------------------------
# check_rings.tcl : every MOS device inside a strapped tap ring
# ------------------------------------------------------------------------------
# Devices come from the flattened layout, never from the generators' records,
# so a ring that was never drawn is seen as missing.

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

    # ring kind    tap types
    variable taps {
        p          {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        n          {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }

    # file sections that hold no paint type
    variable sections {labels properties end checkpaint error_p error_s error_ps}

    variable metal1 {}
    variable unit_um 0
    variable cells 0
    variable devices 0
    variable failures 0
}

# ==============================================================================
# Technology
# ==============================================================================

# Every type that carries metal1: the types of the metal1 plane and the
# contacts with a metal1 residue. Obstruction and fill shapes are left out,
# as they carry no current.
proc rings::metal1_types {} {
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
                lassign $line plane names
                set names [split $names ,]
                foreach name $names {
                    dict set canonical $name [lindex $names 0]
                }
                if {[string trimleft $plane -] eq "metal1"} {
                    lappend types [lindex $names 0]
                }
            }
            contact {
                set words [split [regsub -all {\s+} $line " "] " "]
                set residues [lmap name [lrange $words 1 end] {
                    expr {[dict exists $canonical $name] ? [dict get $canonical $name] : $name}
                }]
                if {"metal1" in $residues} {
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
    foreach type {metal1 viali via1} {
        if {$type ni $result} {
            error "check-rings: no $type among the metal1 types read from [magic::tech filename]"
        }
    }
    return $result
}

proc rings::setup {} {
    variable gates
    variable taps
    variable metal1
    variable unit_um

    foreach type [concat [dict keys $gates] {*}[dict values $taps] nwell] {
        if {[magic::tech layers $type] eq ""} {
            error "check-rings: type $type is unknown to technology [magic::tech name]"
        }
    }
    set metal1 [metal1_types]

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
# (type to list of rects) and uses (cell and path of each subcell).
proc rings::read_mag {path} {
    variable sections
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
            timestamp - array - transform - box - parameters -
            flabel - rlabel - label - port - string {}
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
    return [dict create tech $tech unit $unit paint $paint uses $uses]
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

# Each edge-connected group of gate rects of one type is one device. Devices
# are numbered per report name, left to right and then bottom to top.
proc rings::devices {paint} {
    variable gates
    set found {}
    dict for {type rects} $paint {
        if {![dict exists $gates $type]} {
            continue
        }
        lassign [dict get $gates $type] kind name

        # union of touching rects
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

# Cells of the grid lie between neighbouring distinct rect edges, plus one
# grid step all round, so each cell is wholly in or out of every rect.
proc rings::grid {paint} {
    set xs {}
    set ys {}
    dict for {type rects} $paint {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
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
        xindex $xindex yindex $yindex]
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
            foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                    continue
                }
                set neighbour [expr {$a * $ny + $b}]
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

# ==============================================================================
# One cell
# ==============================================================================

proc rings::report_box {box unit} {
    return [join [lmap value $box {format %.3f [expr {$value * $unit}]}] " "]
}

proc rings::check_cell {path scratch index} {
    variable taps
    variable metal1
    variable devices
    variable failures
    variable passive

    check_hierarchy $path
    lassign [flatten $path $scratch $index] cell flat
    if {[catch {read_mag $flat} record]} {
        error "flattened cell: $record"
    }
    set paint [dict get $record paint]
    set unit  [dict get $record unit]

    set found [rings::devices $paint]
    if {![llength $found]} {
        if {$cell in $passive} {
            puts "PASS cell=$cell devices=0 rings=none (passive)"
            return
        }
        error "cell $cell has no MOS device"
    }
    incr devices [llength $found]

    set grid [grid $paint]
    set strap [lrepeat [expr {[dict get $grid nx] * [dict get $grid ny]}] 0]
    foreach cell_number [layer_cells $grid $paint $metal1] {
        lset strap $cell_number 1
    }
    set nwell [lrepeat [llength $strap] 0]
    foreach cell_number [layer_cells $grid $paint nwell] {
        lset nwell $cell_number 1
    }

    # ring kind each device needs
    set kinds {}
    foreach device $found {
        set kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set kinds [lsort -decreasing $kinds]

    foreach kind $kinds {
        set wall {}
        foreach cell_number [layer_cells $grid $paint [dict get $taps $kind]] {
            if {[lindex $strap $cell_number]} {
                lappend wall $cell_number
            }
        }
        set outside($kind) [reached $grid $wall]
    }

    set failed 0
    foreach device $found {
        set kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
        set cells [cover $grid [dict get $device rects]]
        set reasons {}
        foreach cell_number $cells {
            if {[lindex $outside($kind) $cell_number]} {
                lappend reasons "not enclosed by a closed $kind+ tap ring strapped in metal1"
                break
            }
        }
        if {$kind eq "n"} {
            foreach cell_number $cells {
                if {![lindex $nwell $cell_number]} {
                    lappend reasons "not inside n-well"
                    break
                }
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

# A cell named by -passive may hold no MOS device at all (a capacitor array);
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
