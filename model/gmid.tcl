# ------------------------------------------------------------------------------
# gmid.tcl : gm/Id tables of the 1.8 V fets
# ------------------------------------------------------------------------------

namespace eval gmid {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable folder  [file join $root model gmid]
    variable library sky130A/libs.tech/combined/sky130.lib.spice

    variable devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 sign  1}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 sign -1}
    }

    # The two ff corners differ only in vdd, which a sweep at fixed Vds does
    # not see, so they share one table.
    variable corners {
        tt          {process tt temp  27 table tt}
        ss_cold_low {process ss temp -40 table ss_cold_low}
        ff_hot_high {process ff temp 125 table ff_hot}
        ff_hot_low  {process ff temp 125 table ff_hot}
    }

    # sweep conditions
    variable width   5
    variable lengths {0.15 0.25 0.5 1 2}
    variable vds     0.9
    variable vgs_end 1.8
    variable steps   90

    variable fields  {gm_id id_w gm_gds cgg_w vdsat}
    variable columns {l vgs gm_id id_w gm_gds cgg_w vdsat}
    variable jobs    3
    variable cache   [dict create]
}

# ==============================================================================
# Input checks
# ==============================================================================

proc gmid::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "gmid: $name is not a number ('$value')"
    }
    return $value
}

proc gmid::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "gmid: no device $name (known: [dict keys $devices])"
    }
    return [dict get $devices $name]
}

proc gmid::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "gmid: no corner $name (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# Table names with the corners each one serves, in order.
proc gmid::tables {} {
    variable corners
    set tables [dict create]
    dict for {name corner} $corners {
        dict lappend tables [dict get $corner table] $name
    }
    return $tables
}

# ==============================================================================
# Table files
# ==============================================================================

proc gmid::path {device corner} {
    variable folder
    gmid::device $device
    set table [dict get [gmid::corner $corner] table]
    return [file join $folder ${device}_$table.tbl]
}

# Parses one table file; returns {lengths vgs data} with data keyed by
# {length field}, each a list along vgs.
proc gmid::parse {file} {
    variable columns
    variable fields
    if {![file exists $file]} {
        error "gmid: missing table $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set header 0
    set data [dict create]
    set lengths {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne $columns} {
                error "gmid: $file line $number: expected the column line '$columns'"
            }
            set header 1
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "gmid: $file line $number: [llength $line] values, expected [llength $columns]"
        }
        foreach column $columns value $line {
            number "$file line $number $column" $value
        }
        lassign $line length vgs
        if {$length ni $lengths} {
            lappend lengths $length
        }
        foreach field [concat vgs $fields] value [lrange $line 1 end] {
            dict lappend data [list $length $field] $value
        }
    }
    if {!$header || ![llength $lengths]} {
        error "gmid: $file holds no table"
    }

    # every length on the same rising vgs grid
    set grid [dict get $data [list [lindex $lengths 0] vgs]]
    foreach length $lengths {
        if {[dict get $data [list $length vgs]] ne $grid} {
            error "gmid: $file: the vgs points of l $length differ from l [lindex $lengths 0]"
        }
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {$high <= $low} {
            error "gmid: $file: vgs does not rise at $low to $high"
        }
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$high <= $low} {
            error "gmid: $file: lengths do not rise at $low to $high"
        }
    }
    if {[llength $grid] < 2} {
        error "gmid: $file holds fewer than two vgs points"
    }
    return [list $lengths $grid $data]
}

proc gmid::load {device corner} {
    variable cache
    set file [path $device $corner]
    if {![dict exists $cache $file]} {
        dict set cache $file [parse $file]
    }
    return [dict get $cache $file]
}

proc gmid::forget {} {
    variable cache
    set cache [dict create]
}

# ==============================================================================
# Lookup
# ==============================================================================

# Linear interpolation of ys at x along a rising or falling xs.
proc gmid::interpolate {xs ys x} {
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {($x - $x1) * ($x - $x2) <= 0} {
            if {$x == $x1} {
                return $y1
            }
            if {$x == $x2} {
                return $y2
            }
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
        }
    }
    error "outside"
}

# Points of one length along the key. Along gm_id only the tail of the
# sweep where gm/Id falls strictly is used, because in weak inversion it is
# flat to the printed digits and below that leakage folds it back, so one
# value would have several answers. Along id_w the tail where it rises
# strictly is used, for the same reason.
proc gmid::branch {device corner length key field} {
    lassign [load $device $corner] lengths grid data
    set keys [dict get $data [list $length $key]]
    set values [dict get $data [list $length $field]]
    if {$key eq "vgs"} {
        return [list $keys $values]
    }
    set sense [expr {$key eq "id_w" ? 1 : -1}]
    set start [expr {[llength $keys] - 1}]
    while {$start > 0 && $sense * ([lindex $keys $start] - [lindex $keys $start-1]) > 0} {
        incr start -1
    }
    if {$start == [llength $keys] - 1} {
        error "gmid: $device $corner l $length: $key does not [expr {$sense > 0 ? "rise" : "fall"}] at the end of the sweep"
    }
    return [list [lrange $keys $start end] [lrange $values $start end]]
}

# FIELD at KEY = VALUE and length L, linear between table points in both.
proc gmid::lookup {device corner length key value field} {
    variable fields
    if {$key ni {vgs gm_id id_w}} {
        error "gmid: lookup key $key is not vgs, gm_id or id_w"
    }
    number l $length
    number $key $value
    if {$field ni [concat vgs $fields]} {
        error "gmid: no field $field (known: vgs $fields)"
    }
    lassign [load $device $corner] lengths

    # bracketing lengths
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error "gmid: l $length is outside $device $corner ([lindex $lengths 0] to [lindex $lengths end] um)"
    }
    set pair {}
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$length == $low} {
            set pair [list $low]
            break
        }
        if {$length == $high} {
            set pair [list $high]
            break
        }
        if {$length > $low && $length < $high} {
            set pair [list $low $high]
            break
        }
    }
    if {![llength $pair]} {
        set pair [list $length]
    }

    # along the key at each length, then along l
    set results {}
    foreach point $pair {
        lassign [branch $device $corner $point $key $field] keys values
        if {[catch {interpolate $keys $values $value} result]} {
            set ends [lsort -real [list [lindex $keys 0] [lindex $keys end]]]
            error "gmid: $key $value is outside $device $corner at l $point ([lindex $ends 0] to [lindex $ends 1])"
        }
        lappend results $result
    }
    if {[llength $pair] == 1} {
        return [lindex $results 0]
    }
    return [interpolate $pair $results $length]
}

# Corner of the least FIELD at one point; returns {corner value}. The first
# corner listed wins a tie.
proc gmid::least {device corners length key value field} {
    if {![llength $corners]} {
        error "gmid: least needs at least one corner"
    }
    set best {}
    foreach corner $corners {
        set result [lookup $device $corner $length $key $value $field]
        if {![llength $best] || $result < [lindex $best 1]} {
            set best [list $corner $result]
        }
    }
    return $best
}

# ==============================================================================
# Generation
# ==============================================================================

proc gmid::kit {} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set file [file join $::env(PDK_ROOT) $library]
    if {![file exists $file]} {
        error "gmid: missing library $file"
    }
    return $file
}

proc gmid::vectors {device index} {
    set model [dict get [gmid::device $device] model]
    return [lmap name {id gm gds cgg vdsat} {format "@m.x%d.m%s\[%s\]" $index $model $name}]
}

proc gmid::deck {device table} {
    variable lengths
    variable width
    variable vds
    variable vgs_end
    variable steps
    set model [dict get [gmid::device $device] model]
    set sign [dict get [gmid::device $device] sign]
    set corner [gmid::corner [lindex [dict get [tables] $table] 0]]

    set text "gm/Id sweep of $model, [dict get $corner process] [dict get $corner temp] C\n"
    append text ".lib [kit] [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n\n"
    append text "vd d 0 [expr {$sign * $vds}]\n"
    append text "vg g 0 0\n"
    set index 0
    set saved {}
    foreach length $lengths {
        incr index
        append text "x$index d g 0 0 $model w=$width l=$length nf=1\n"
        lappend saved {*}[vectors $device $index]
    }
    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "save [join $saved]\n"
    append text "dc vg 0 [expr {$sign * $vgs_end}] [expr {$sign * $vgs_end / $steps}]\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata sweep.txt [join $saved]\n"
    append text "echo end of sweep\n"
    append text ".endc\n.end\n"
    return $text
}

# Reads wrdata columns into table rows; every value must be there and finite.
proc gmid::rows {device file} {
    variable lengths
    variable width
    variable vgs_end
    variable steps
    if {![file exists $file]} {
        error "gmid: ngspice wrote no $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set wanted [expr {1 + 5 * [llength $lengths]}]
    if {[llength $names] != $wanted} {
        error "gmid: $file has [llength $names] columns, expected $wanted"
    }
    set sweep [lrange $lines 1 end]
    if {[llength $sweep] != $steps + 1} {
        error "gmid: $file has [llength $sweep] sweep points, expected [expr {$steps + 1}]"
    }

    set rows {}
    foreach length $lengths {
        set offset [expr {1 + 5 * [lsearch $lengths $length]}]
        set step 0
        foreach line $sweep {
            if {[llength $line] != $wanted} {
                error "gmid: $file point $step has [llength $line] values"
            }
            set vgs [format %.2f [expr {$vgs_end * $step / double($steps)}]]
            set scale [number "$file point $step v-sweep" [lindex $line 0]]
            if {abs(abs($scale) - $vgs) > 1e-6} {
                error "gmid: $file point $step is at $scale V, expected $vgs"
            }
            lassign [lrange $line $offset [expr {$offset + 4}]] id gm gds cgg vdsat
            foreach name {id gm gds cgg vdsat} {
                number "$file l $length vgs $vgs $name" [set $name]
            }
            set id [expr {abs($id)}]
            if {$id <= 0 || $gds <= 0} {
                error "gmid: $file l $length vgs $vgs: id $id or gds $gds is not positive"
            }
            lappend rows [list $length $vgs \
                [format %.5g [expr {$gm / $id}]] \
                [format %.5g [expr {$id / $width}]] \
                [format %.5g [expr {$gm / $gds}]] \
                [format %.5g [expr {$cgg / $width}]] \
                [format %.5g [expr {abs($vdsat)}]]]
            incr step
        }
    }
    return $rows
}

proc gmid::header {device table command} {
    variable width
    variable vds
    variable library
    set model [dict get [gmid::device $device] model]
    set corner [gmid::corner [lindex [dict get [tables] $table] 0]]
    set lines [list \
        "# $model, table $table" \
        "# generated by model/gmid.tcl: $command" \
        "# library \$PDK_ROOT/$library [dict get $corner process], [dict get $corner temp] C" \
        "# corners [dict get [tables] $table]" \
        "# w $width um, nf 1, |Vds| $vds V, source and body at the rail, magnitudes for the pfet" \
        "# units: l um, vgs V, gm_id 1/V, id_w A/um, gm_gds V/V, cgg_w F/um, vdsat V"]
    return [join $lines \n]
}

# Runs every sweep, at most $jobs at once, each in its own folder; writes
# the tables only once all of them have passed.
proc gmid::generate {runs command} {
    variable devices
    variable jobs
    variable columns
    variable folder

    set work {}
    foreach device [dict keys $devices] {
        foreach table [dict keys [tables]] {
            lappend work [list $device $table]
        }
    }

    set here [pwd]
    set results [dict create]
    for {set first 0} {$first < [llength $work]} {incr first $jobs} {
        set running {}
        foreach item [lrange $work $first [expr {$first + $jobs - 1}]] {
            lassign $item device table
            set run [file join $runs ${device}_$table]
            file delete -force $run
            file mkdir $run
            set channel [open [file join $run .spiceinit] w]
            puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
            close $channel
            set channel [open [file join $run sweep.sp] w]
            puts -nonewline $channel [deck $device $table]
            close $channel
            cd $run
            set code [catch {open "|ngspice -b sweep.sp 2>@1"} pipe]
            cd $here
            if {$code} {
                set failure "gmid: ngspice did not start on $item: $pipe"
                break
            }
            lappend running [list $item $run $pipe]
        }

        # Every started run is waited for before a failure is raised, so
        # that no ngspice is left behind.
        foreach job $running {
            lassign $job item run pipe
            set listing [read $pipe]
            set code [catch {close $pipe}]
            set channel [open [file join $run run.out] w]
            puts $channel $listing
            close $channel
            if {[info exists failure]} {
                continue
            }
            if {$code || [regexp -nocase -line {^\s*error|fatal} $listing]
                    || ![regexp -line {^end of sweep$} $listing]} {
                set failure "gmid: ngspice failed on $item, see [file join $run run.out]"
            } elseif {[catch {rows [lindex $item 0] [file join $run sweep.txt]} rows]} {
                set failure $rows
            } else {
                dict set results $item $rows
            }
        }
        if {[info exists failure]} {
            error $failure
        }
    }

    file mkdir $folder
    dict for {item rows} $results {
        lassign $item device table
        set channel [open [file join $folder ${device}_$table.tbl] w]
        puts $channel [header $device $table $command]
        puts $channel [join $columns]
        foreach row $rows {
            puts $channel [join $row]
        }
        close $channel
    }
    forget
    return [dict keys $results]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "generate" || [llength $argv] != 2} {
        puts stderr "usage: tclsh model/gmid.tcl generate RUN_FOLDER"
        exit 2
    }
    if {[catch {gmid::generate [file normalize [lindex $argv 1]] "tclsh model/gmid.tcl [join $argv]"} message]} {
        puts stderr $message
        exit 1
    }
    foreach item $message {
        lassign $item device table
        puts "wrote model/gmid/${device}_$table.tbl"
    }
}
