# ------------------------------------------------------------------------------
# check_bias_temperature.tcl : extracted cgm_bias against the sizing, libs.tech
# ------------------------------------------------------------------------------
# Usage: tclsh tools/check_bias_temperature.tcl EXTRACTED_NETLIST RUN_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]
source [file join $root model size.tcl]

namespace eval biastemp {
    variable root $::root
    variable bench [file join $root benches bias.sp]

    # The sizing's table solution lies 8 % to 16 % above the simulated
    # schematic (doc/ota_sizing.md, Section 3.1), so the band is 20 %.
    variable tolerance 0.20

    # name, fet section, vdd, temperature, resistor and capacitor files of
    # libs.tech/ngspice/r+c
    variable corners {
        ss_cold_low  ss  1.62  -40  res_high__cap_high
        ff_hot_high  ff  1.98  125  res_low__cap_low
        ff_hot_low   ff  1.62  125  res_high__cap_high
    }
    variable figures {i_branch_ua gm_ref_us}
}

# Extracted netlist with every fixed-width res_xhigh_po written as the
# generic device. In libs.tech/ngspice the fixed-width subcircuits keep the
# typical sheet resistance at every resistor corner (16344 Ohm against 18907
# Ohm for 1.41/10 um at ss, -40 C, res_high), while the generic device
# follows both corner and temperature.
proc biastemp::mapped {netlist} {
    if {![file readable $netlist]} {
        error "check-bias-temperature: no extracted netlist $netlist"
    }
    set text [study::read_text $netlist]
    set count [regsub -all {sky130_fd_pr__res_xhigh_po_(\d)p(\d+)(\s)} $text {sky130_fd_pr__res_xhigh_po w=\1.\2\3} text]
    if {!$count} {
        error "check-bias-temperature: $netlist holds no res_xhigh_po"
    }
    return $text
}

# Deck of the bias bench on the mapped netlist with the libs.tech/ngspice
# files of one corner. The bench prints no end marker, so the deck adds the
# one that study::read_figures requires.
proc biastemp::deck {netlist process vdd temp rescap} {
    variable bench
    variable root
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

# Relative deviation of a measured figure from the sizing's, and whether it
# lies within the band.
proc biastemp::judge {name measured expected {band ""}} {
    variable tolerance
    if {$band eq ""} {
        set band $tolerance
    }
    size::number $name $measured
    size::positive "$name expected" $expected
    set deviation [expr {$measured / $expected - 1.0}]
    return [list $deviation [expr {abs($deviation) <= $band}]]
}

# Verdict on one row per corner of the check, {corner I_uA I_size_uA gm_uS
# gm_size_uS}: a dict of pass, the report lines, one per corner, and the
# misses. A missing, repeated or unknown corner is an error.
proc biastemp::verdict {rows {band ""}} {
    variable corners
    variable tolerance
    if {$band eq ""} {
        set band $tolerance
    }
    set names [lmap {corner process vdd temp rescap} $corners {set corner}]
    foreach row $rows {
        if {[llength $row] != 5} {
            error "check-bias-temperature: row '$row' does not hold 5 values"
        }
        if {[lindex $row 0] ni $names} {
            error "check-bias-temperature: [lindex $row 0] is not a corner of the check"
        }
    }

    set lines [list [format "%-12s %10s %10s %8s %10s %10s %8s" corner I_uA I_size dev gm_uS gm_size dev]]
    set misses {}
    foreach name $names {
        set found [lsearch -all -inline -exact -index 0 $rows $name]
        if {[llength $found] != 1} {
            error "check-bias-temperature: [llength $found] rows for $name"
        }
        lassign [lindex $found 0] corner current current_size gm gm_size
        lassign [judge "$corner i_branch_ua" $current $current_size $band] current_dev current_ok
        lassign [judge "$corner gm_ref_us" $gm $gm_size $band] gm_dev gm_ok
        lappend lines [format "%-12s %10.3f %10.3f %+7.1f%% %10.2f %10.2f %+7.1f%%" $corner \
            $current $current_size [expr {100 * $current_dev}] \
            $gm $gm_size [expr {100 * $gm_dev}]]
        if {!$current_ok} {
            lappend misses "$corner: branch current off the sizing by [format %+.1f [expr {100 * $current_dev}]] %"
        }
        if {!$gm_ok} {
            lappend misses "$corner: gm of XP1 off the sizing by [format %+.1f [expr {100 * $gm_dev}]] %"
        }
    }
    return [dict create pass [expr {[llength $misses] == 0}] lines $lines misses $misses]
}

# Runs the corners; returns the report lines, or fails.
proc biastemp::run {netlist folder} {
    variable corners
    variable tolerance
    set runs {}
    foreach {corner process vdd temp rescap} $corners {
        set run [file join $folder $corner]
        study::folder $run
        study::write_text [file join $run cgm_bias.spice] [mapped $netlist]
        study::write_text [file join $run run.sp] \
            [deck [file join $run cgm_bias.spice] $process $vdd $temp $rescap]
        lappend runs $run
    }
    study::run_all $runs run.sp 3

    set rows {}
    foreach {corner process vdd temp rescap} $corners {
        set values [read [file join $folder $corner]]
        set reference [size::reference $corner]
        set current [expr {1e6 * [dict get $reference current]}]
        set gm [expr {$current * [dict get $reference gm_id]}]
        lappend rows [list $corner [dict get $values i_branch_ua] $current [dict get $values gm_ref_us] $gm]
    }
    set verdict [verdict $rows]
    if {![dict get $verdict pass]} {
        error "check-bias-temperature: [join [dict get $verdict misses] {; }] (band [expr {100 * $tolerance}] %)\n[join [dict get $verdict lines] \n]"
    }
    return [dict get $verdict lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/check_bias_temperature.tcl EXTRACTED_NETLIST RUN_FOLDER"
        exit 2
    }
    lassign $argv netlist folder
    if {[catch {biastemp::run $netlist [file normalize $folder]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
    puts "check-bias-temperature: pass, band [expr {100 * $biastemp::tolerance}] % of the sizing's table solution"
}
