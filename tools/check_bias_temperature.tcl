# ------------------------------------------------------------------------------
# check_bias_temperature.tcl : extracted cgm_bias against the OTA's needs
# ------------------------------------------------------------------------------
# Usage: tclsh tools/check_bias_temperature.tcl EXTRACTED_NETLIST RUN_FOLDER BIAS_SCHEMATIC OTA_NETLIST

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]
source [file join $root model size.tcl]

namespace eval biastemp {
    variable root $::root
    variable bench [file join $root benches bias.sp]

    # name, fet section, vdd, temperature, resistor and capacitor files of
    # libs.tech/ngspice/r+c, and what the corner holds
    variable corners {
        ss_cold_low  ss  1.62  -40  res_high__cap_high  need
        ss_hot_high  ss  1.98  125  res_low__cap_low    budget
        sf_hot_high  sf  1.98  125  res_low__cap_low    budget
        ff_hot_high  ff  1.98  125  res_low__cap_low    budget
    }
    variable figures {i_branch_ua gm_ref_us i_supply_ua}
}

# ==============================================================================
# Netlists
# ==============================================================================

# Extracted netlist with every fixed-width res_xhigh_po written as the
# generic device. In libs.tech/ngspice the fixed-width subcircuits keep the
# typical sheet resistance at every resistor corner (16344 Ohm against 18907
# Ohm for 1.41/10 um at ss, -40 C, res_high), while the generic device
# follows both corner and temperature. A schematic already holds the generic
# device and passes unchanged.
proc biastemp::mapped {netlist} {
    if {![file readable $netlist]} {
        error "check-bias-temperature: no extracted netlist $netlist"
    }
    set text [study::read_text $netlist]
    regsub -all {sky130_fd_pr__res_xhigh_po_(\d)p(\d+)(\s)} $text {sky130_fd_pr__res_xhigh_po w=\1.\2\3} text
    if {![regexp {sky130_fd_pr__res_xhigh_po\s} $text]} {
        error "check-bias-temperature: $netlist holds no res_xhigh_po"
    }
    if {[regexp {sky130_fd_pr__res_xhigh_po_\S*} $text left]} {
        error "check-bias-temperature: $netlist holds $left, which the check does not map"
    }
    return $text
}

# Fingers of one device in a subcircuit, by instance name, the prefix and a
# suffix pattern: their count and their shared model, W and L. Every
# instance that begins with the prefix must be a finger, a four-terminal
# instance with w and l alone, and all must share model, size, gate, source
# and body, or the netlist fails.
proc biastemp::fingers {path subckt prefix suffix} {
    if {![file readable $path]} {
        error "check-bias-temperature: no netlist $path"
    }
    set lines [split [study::read_text $path] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$subckt\\M"]
    if {$start < 0} {
        error "check-bias-temperature: $path holds no subcircuit $subckt"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends\M}]
    if {$stop < 0} {
        error "check-bias-temperature: $path does not end $subckt"
    }

    set names {}
    set shared {}
    set previous ""
    foreach line [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] {
        if {[regexp {^\s*\+} $line] && $previous ne ""} {
            error "check-bias-temperature: $path continues $previous on another line, which the check does not read"
        }
        set previous ""
        if {![regexp -nocase "^$prefix" $line]} {
            continue
        }
        if {![regexp -nocase "^$prefix$suffix\\s" $line]
            || ![regexp {^(\S+)\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)\s*$} \
                 $line -> name gate source body model width length]
            || ![string is double -strict $width] || ![string is double -strict $length]} {
            error "check-bias-temperature: $path: unread finger line '[string trim $line]'"
        }
        if {[string tolower $name] in $names} {
            error "check-bias-temperature: $path names $name twice"
        }
        lappend names [string tolower $name]
        set previous $name
        set this [list $model [expr {double($width)}] [expr {double($length)}] $gate $source $body]
        if {![llength $shared]} {
            set shared $this
        } elseif {$this ne $shared} {
            error "check-bias-temperature: $path: $name ([lindex $this 0] [lindex $this 1]/[lindex $this 2], gate [lindex $this 3], source [lindex $this 4], body [lindex $this 5]) differs from the first finger ([lindex $shared 0] [lindex $shared 1]/[lindex $shared 2], gate [lindex $shared 3], source [lindex $shared 4], body [lindex $shared 5])"
        }
    }
    if {![llength $names]} {
        error "check-bias-temperature: $path holds no $prefix finger in $subckt"
    }
    lassign $shared model width length
    return [dict create count [llength $names] model $model width $width length $length]
}

# Replica of the bench: its finger count and size
proc biastemp::replica {bench} {
    if {![file readable $bench]} {
        error "check-bias-temperature: no bench $bench"
    }
    set text [study::read_text $bench]
    set counts [regexp -all -inline -line {^\.param ref_fingers=(\S+)\s*$} $text]
    if {[llength $counts] != 2 || ![string is integer -strict [lindex $counts 1]]} {
        error "check-bias-temperature: $bench does not set ref_fingers once to a whole number"
    }
    set devices [regexp -all -inline -line {^Xref\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)\s*$} $text]
    if {[llength $devices] != 4 || ![string is double -strict [lindex $devices 2]]
        || ![string is double -strict [lindex $devices 3]]} {
        error "check-bias-temperature: $bench holds no single Xref with w and l"
    }
    lassign $devices -> model width length
    return [dict create count [lindex $counts 1] model $model \
        width [expr {double($width)}] length [expr {double($length)}]]
}

# Ratio of the OTA tail to the branch current of the bias cell: Xtail fingers
# over XP1 fingers. The fingers of both and the bench's replica must be one
# device of one size, and the bench must count the XP1 fingers.
proc biastemp::ratio {schematic ota bench} {
    set reference [fingers $schematic cgm_bias XP1 {(_\d+)?}]
    set tail [fingers $ota fc_sre_cgm Xtail {\d*}]
    set replica [replica $bench]
    foreach {name figures} [list "Xtail of $ota" $tail "Xref of $bench" $replica] {
        foreach field {model width length} {
            if {[dict get $figures $field] ne [dict get $reference $field]} {
                error "check-bias-temperature: $name is [dict get $figures model] [dict get $figures width]/[dict get $figures length], XP1 of $schematic [dict get $reference model] [dict get $reference width]/[dict get $reference length]"
            }
        }
    }
    if {[dict get $replica count] != [dict get $reference count]} {
        error "check-bias-temperature: $bench counts [dict get $replica count] fingers of XP1, $schematic holds [dict get $reference count]"
    }
    return [dict create tail [dict get $tail count] reference [dict get $reference count] \
        ratio [expr {double([dict get $tail count]) / [dict get $reference count]}] \
        width [dict get $reference width] length [dict get $reference length]]
}

# ==============================================================================
# Runs
# ==============================================================================

# Deck of the bias bench on the mapped netlist with the libs.tech/ngspice
# files of one corner. The bench prints no end marker, so the deck adds the
# one that study::read_figures requires.
proc biastemp::deck {netlist process vdd temp rescap} {
    variable bench
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    if {![file readable $netlist]} {
        error "check-bias-temperature: no netlist $netlist"
    }
    set lines [split [study::read_text $bench] \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^\.param vdd=\S+$} $body ".param vdd=$vdd" body]} {
        error "check-bias-temperature: $bench sets no vdd"
    }
    if {[regsub -all -line {^\.endc\s*$} $body "echo \"end of figures\"\n.endc" body] != 1} {
        error "check-bias-temperature: $bench has no single .endc"
    }
    set header [study::spicelib_header $pdk $process $temp $rescap]
    return "cgm_bias extracted, libs.tech/ngspice $process $temp C\n[join $header \n]\n.include [file normalize $netlist]\n$body"
}

# Figures of one run, read as the studies read theirs
proc biastemp::read {folder} {
    variable figures
    if {[catch {study::read_figures $folder $figures} values]} {
        error "check-bias-temperature: $values"
    }
    return $values
}

# ==============================================================================
# Verdict
# ==============================================================================

# What the rows need of the bias cell, from the sizing: the current ratio
# and tail ratio, the budget, the chosen width and the settling need there.
proc biastemp::plan {ratio} {
    set need [size::need ss_cold_low]
    return [dict create ratio $ratio k_ota [dict get [size::calibration] ota] \
        budget $size::budget width [dict get $need width] need $need]
}

# Verdict on one row per corner, {corner I_branch_uA gm_XP1_uS I_supply_uA},
# against a plan: a dict of pass, the report lines and the misses. At
# ss_cold_low the tail current, ratio x I_branch, must give the OTA gm that
# the sizing needs. At the hot corners the OTA, k_ota x ratio x I_branch,
# and the cell's supply must stay within the budget. The gm of XP1 is
# reported only. A missing, repeated or unknown corner is an error.
proc biastemp::verdict {rows plan} {
    variable corners
    set names [lmap {corner process vdd temp rescap role} $corners {set corner}]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "check-bias-temperature: row '$row' does not hold 4 values"
        }
        if {[lindex $row 0] ni $names} {
            error "check-bias-temperature: [lindex $row 0] is not a corner of the check"
        }
    }
    set ratio [size::positive ratio [dict get $plan ratio]]
    set k_ota [size::positive k_ota [dict get $plan k_ota]]
    set budget [size::positive budget [dict get $plan budget]]
    set width [dict get $plan width]
    set need [dict get $plan need]
    set tail_need [dict get $need tail_current]
    set gm_need [dict get $need gm]

    set need_lines [list [format "%-12s %9s %9s %9s %9s %9s %9s %9s" corner I_br_uA gm_XP1_uS tail_uA need_uA gm_mS need_mS gm_margin]]
    set budget_lines [list [format "%-12s %9s %9s %9s %9s %9s %9s %11s" corner I_br_uA gm_XP1_uS I_cell_uA OTA_uA total_uA budget I_br_max_uA]]
    set misses {}
    foreach {name process vdd temp rescap role} $corners {
        set found [lsearch -all -inline -exact -index 0 $rows $name]
        if {[llength $found] != 1} {
            error "check-bias-temperature: [llength $found] rows for $name"
        }
        lassign [lindex $found 0] corner branch gm_reference supply
        size::positive "$corner i_branch_ua" $branch
        size::positive "$corner gm_ref_us" $gm_reference
        size::positive "$corner i_supply_ua" $supply
        set tail [expr {1e-6 * $ratio * $branch}]

        if {$role eq "need"} {
            set gm [dict get [size::at_tail $corner $tail $width] gm]
            lappend need_lines [format "%-12s %9.3f %9.2f %9.2f %9.2f %9.4f %9.4f %+8.1f%%" $corner $branch $gm_reference \
                [expr {1e6 * $tail}] [expr {1e6 * $tail_need}] [expr {1e3 * $gm}] [expr {1e3 * $gm_need}] \
                [expr {100 * ($gm / $gm_need - 1)}]]
            if {$gm < $gm_need} {
                lappend misses [format "%s: OTA gm %.4f mS at a tail of %.2f uA is below the need of %.4f mS (%.2f uA)" \
                    $corner [expr {1e3 * $gm}] [expr {1e6 * $tail}] [expr {1e3 * $gm_need}] [expr {1e6 * $tail_need}]]
            }
        } else {
            # The cell's supply is taken to scale with its branch current.
            set ota [expr {1e6 * $k_ota * $tail}]
            set total [expr {$ota + $supply}]
            set largest [expr {1e6 * $budget * $branch / $total}]
            lappend budget_lines [format "%-12s %9.3f %9.2f %9.2f %9.1f %9.1f %9.1f %11.3f" $corner $branch $gm_reference \
                $supply $ota $total [expr {1e6 * $budget}] $largest]
            if {$total > 1e6 * $budget} {
                lappend misses [format "%s: OTA and bias draw %.1f uA against %.1f uA (branch current %.3f uA above %.3f uA)" \
                    $corner $total [expr {1e6 * $budget}] $branch $largest]
            }
        }
    }
    set head [format "tail = %.4g x I_branch, k_ota %.4f, input devices %g um, need at ss_cold_low: tail %.2f uA, gm %.4f mS" \
        $ratio $k_ota $width [expr {1e6 * $tail_need}] [expr {1e3 * $gm_need}]]
    return [dict create pass [expr {[llength $misses] == 0}] \
        lines [concat [list $head] $need_lines $budget_lines] misses $misses]
}

# Runs the corners; returns the report lines, or fails.
proc biastemp::run {netlist folder schematic ota} {
    variable corners
    variable bench
    set fingers [ratio $schematic $ota $bench]
    set cell [mapped $netlist]
    set plan [plan [dict get $fingers ratio]]

    set runs {}
    foreach {corner process vdd temp rescap role} $corners {
        set run [file join $folder $corner]
        study::folder $run
        study::write_text [file join $run cgm_bias.spice] $cell
        study::write_text [file join $run run.sp] \
            [deck [file join $run cgm_bias.spice] $process $vdd $temp $rescap]
        lappend runs $run
    }
    study::run_all $runs run.sp 2

    set rows {}
    foreach {corner process vdd temp rescap role} $corners {
        set values [read [file join $folder $corner]]
        lappend rows [list $corner [dict get $values i_branch_ua] [dict get $values gm_ref_us] [dict get $values i_supply_ua]]
    }
    set verdict [verdict $rows $plan]
    if {![dict get $verdict pass]} {
        error "check-bias-temperature: [join [dict get $verdict misses] {; }]\n[join [dict get $verdict lines] \n]"
    }
    set count [format "fingers of %g/%g: Xtail %d, XP1 %d" [dict get $fingers width] [dict get $fingers length] \
        [dict get $fingers tail] [dict get $fingers reference]]
    return [linsert [dict get $verdict lines] 0 $count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/check_bias_temperature.tcl EXTRACTED_NETLIST RUN_FOLDER BIAS_SCHEMATIC OTA_NETLIST"
        exit 2
    }
    lassign $argv netlist folder schematic ota
    if {[catch {biastemp::run $netlist [file normalize $folder] $schematic $ota} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
    puts "check-bias-temperature: pass, gm need at ss_cold_low and [format %g [expr {1e6 * $size::budget}]] uA at the hot corners"
}
