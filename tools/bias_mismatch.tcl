# ------------------------------------------------------------------------------
# bias_mismatch.tcl : cgm_bias branch current over mismatch samples
# ------------------------------------------------------------------------------
# Usage: tclsh tools/bias_mismatch.tcl [-runs N] [-parallel N] NETLIST RUN_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools study_runs.tcl]

namespace eval biasmc {
    variable cell      cgm_bias
    variable fingers   4
    variable runs      40
    variable parallel  2

    # bench of benches/bias.sp, tt at 1.8 V and 27 C
    variable vdd       1.8
    variable temp      27
    variable ramp      100n
    variable settle    20u

    # A run fails when the current is under 1 uA (the loop has not started)
    # or moved by more than 1 % in the last 5 us.
    variable least_current 1.0
    variable settle_band   0.01

    variable figures {i_branch_ua i_early_ua}
}

# ==============================================================================
# Netlist
# ==============================================================================

# Logical lines of a SPICE file, lower case, as {line_number text}
proc biasmc::lines {path} {
    return [study::spice_lines $path]
}

# Net of a terminal. With parasitics "rc" Magic splits a net into pieces
# named NET__labelNxtM and NET__labelNxnM, which belong to NET.
proc biasmc::net {node} {
    regsub {__label[0-9]+x[nt][0-9]+$} $node {} node
    return $node
}

# Ports and devices of the cell: a dict of ports and devices, each device
# {name model nodes parameters}. Instances of anything but a kit device are refused,
# because a finger inside one would go uncounted.
proc biasmc::cell {path} {
    variable cell
    set devices {}
    set subcircuit [study::spice_subcircuit $path $cell]
    set ports [dict get $subcircuit ports]
    foreach entry [dict get $subcircuit body] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {[string index $keyword 0] ne "x"} {
            continue
        }
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [lindex $words $first-1]
        if {![string match sky130_fd_pr__* $model]} {
            error "$path:$number: $keyword is an instance of $model, not a kit device"
        }
        set params [dict create]
        foreach word [lrange $words $first end] {
            if {![regexp {^([a-z_][a-z0-9_]*)=([^=\s]+)$} $word -> key value]} {
                error "$path:$number: parameter '$word' of $keyword cannot be read"
            }
            dict set params $key $value
        }
        lappend devices [list $keyword $model [lmap node [lrange $words 1 $first-2] {net $node}] $params]
    }
    foreach port {vdda vss vbp_tail} {
        if {$port ni $ports} {
            error "$path: .subckt $cell has no port $port"
        }
    }
    return [dict create ports $ports devices $devices]
}

# Devices of MODEL with the gate on GATE and the two diffusions on the nets
# DIFFUSIONS, in either order, since Magic may write either first
proc biasmc::group {path model gate diffusions} {
    set found {}
    foreach device [dict get [cell $path] devices] {
        lassign $device name kind nodes
        if {$kind ne $model} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "$path: $name has [llength $nodes] terminals, a $model has 4"
        }
        lassign $nodes drain node source
        if {$node eq $gate && [lsort [list $drain $source]] eq [lsort $diffusions]} {
            lappend found $name
        }
    }
    return $found
}

# Fingers of XP1: pfet_01v8 with the gate and one diffusion on vbp_tail and
# the other on vdda. The decoupling fingers have both diffusions on vdda,
# XP3 has its drain on vbn_casc and XP2 its source on nres.
proc biasmc::reference_fingers {path} {
    variable fingers
    set found [group $path sky130_fd_pr__pfet_01v8 vbp_tail {vbp_tail vdda}]
    if {[llength $found] != $fingers} {
        error "$path: [llength $found] fingers of XP1 (gate and a diffusion on vbp_tail, the other on vdda), not $fingers[expr {[llength $found] ? ": [join $found {, }]" : ""}]"
    }
    return $found
}

# ==============================================================================
# Decks
# ==============================================================================

proc biasmc::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "bias-mismatch: PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Model header of the combined library at tt. With a seed it is that of a
# signoff mismatch sample, MC_MM_SWITCH=1 and the seed, and without one the
# nominal header.
proc biasmc::header {{seed ""}} {
    variable temp
    set lines [study::combined_header [pdk] tt $temp nom nom]
    if {$seed eq ""} {
        return [join $lines \n]
    }
    set index [lsearch -exact $lines ".param MC_MM_SWITCH=0"]
    if {$index < 0} {
        error "bias-mismatch: the combined header sets no MC_MM_SWITCH"
    }
    lset lines $index ".param MC_MM_SWITCH=1"
    return [join [linsert $lines end-1 ".option seed=$seed"] \n]
}

# Supply ramp of benches/bias.sp on NETLIST, up to the .control line. Every
# port of the cell is a node of its own name, and the cell is the only
# circuit, so each mismatch draw belongs to a device of the cell.
proc biasmc::bench {title header netlist} {
    variable cell
    variable vdd
    variable ramp
    variable settle
    set ports [dict get [biasmc::cell $netlist] ports]
    return [list $title $header \
        ".param vdd=$vdd" ".param ramp=$ramp" ".param tstop={ramp+$settle}" \
        ".include [file normalize $netlist]" "" \
        "Vdd  vdda 0 pwl(0 0 {ramp} {vdd})" "Vss  vss  0 0" \
        "Xdut [join $ports] $cell" "" \
        ".tran 10n {tstop}" ""]
}

# ngspice vector of one terminal figure of a device of the cell
proc biasmc::probe {device model figure} {
    format "@m.xdut.%s.m%s\[%s\]" $device $model $figure
}

# One sample on NETLIST with XP1's fingers read in the cell
proc biasmc::deck {netlist fingers seed} {
    set probes [lmap finger $fingers {probe $finger sky130_fd_pr__pfet_01v8 id}]
    set lines [bench "cgm_bias mismatch sample, seed $seed" [header $seed] $netlist]
    lappend lines ".control" "set num_threads=1" "save all" "save [join $probes]" "run" \
        "let i_xp1 = [join $probes { + }]" \
        "let t_end = time\[length(time) - 1\] - 10n" \
        "let t_check = t_end - 5u" \
        "meas tran m_branch find i_xp1 at=\$&t_end" \
        "meas tran m_early find i_xp1 at=\$&t_check"
    set index 0
    foreach probe $probes {
        incr index
        lappend lines "meas tran m_finger_$index find $probe at=\$&t_end"
    }
    lappend lines "let i_branch_ua = m_branch * 1e6" "let i_early_ua = m_early * 1e6"
    set names {i_branch_ua i_early_ua}
    for {set index 1} {$index <= [llength $probes]} {incr index} {
        lappend lines "let finger_${index}_ua = m_finger_$index * 1e6"
        lappend names finger_${index}_ua
    }
    lappend lines "print [join $names]" "echo \"end of figures\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Run folder with the .spiceinit that signoff writes for its runs
proc biasmc::folder {path} {
    file delete -force $path
    file mkdir $path
    study::write_text [file join $path .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

# ==============================================================================
# Figures and statistics
# ==============================================================================

# Branch current of one finished sample in uA, or an error that names the
# folder
proc biasmc::sample {folder count} {
    variable figures
    variable least_current
    variable settle_band
    set names $figures
    for {set index 1} {$index <= $count} {incr index} {
        lappend names finger_${index}_ua
    }
    set values [study::read_figures $folder $names]
    set current [dict get $values i_branch_ua]
    set early [dict get $values i_early_ua]
    if {$current < $least_current} {
        error "$folder: branch current $current uA, under $least_current uA, the loop has not started"
    }
    if {abs($current / $early - 1.0) > $settle_band} {
        error "$folder: branch current $current uA moved from $early uA in the last 5 us"
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {[dict get $values finger_${index}_ua] <= 0} {
            error "$folder: finger $index of XP1 carries [dict get $values finger_${index}_ua] uA"
        }
    }
    return $current
}

# Logarithm of the gamma function, Lanczos with g = 7
proc biasmc::log_gamma {x} {
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set index 1} {$index < 9} {incr index} {
        set sum [expr {$sum + [lindex $coefficients $index] / ($x + $index)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularized lower incomplete gamma P(a, x), by its series below a + 1 and
# its continued fraction above
proc biasmc::gamma_p {a x} {
    if {$x <= 0} {
        return 0.0
    }
    set front [expr {exp($a * log($x) - $x - [log_gamma $a])}]
    if {$x < $a + 1} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000 && abs($term) > 1e-16 * abs($sum)} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
        }
        return [expr {$front * $sum}]
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set h [expr {$h * $step}]
        if {abs($step - 1.0) < 1e-16} break
    }
    return [expr {1.0 - $front * $h}]
}

# Quantile of chi-square with K degrees of freedom at probability P
proc biasmc::chi_square {k p} {
    set high [expr {double($k)}]
    while {[gamma_p [expr {$k / 2.0}] [expr {$high / 2.0}]] < $p} {
        set high [expr {2 * $high}]
    }
    set low 0.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[gamma_p [expr {$k / 2.0}] [expr {$middle / 2.0}]] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Mean, sample sigma, mean -/+ 3 sigma, least, greatest and the 95 % interval
# of the true sigma from the sample count
proc biasmc::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "bias-mismatch: $count samples, at least 2 are needed"
    }
    foreach value $values {
        if {![string is double -strict $value]
            || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "bias-mismatch: sample '$value' is not a number"
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set k [expr {$count - 1}]
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean sigma $sigma \
        low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}] \
        least [lindex $sorted 0] greatest [lindex $sorted end] \
        sigma_low [expr {$sigma * sqrt($k / [chi_square $k 0.975])}] \
        sigma_high [expr {$sigma * sqrt($k / [chi_square $k 0.025])}]]
}

# Report lines: one per sample, then the statistics in uA and in % of the mean
proc biasmc::report {seeds currents} {
    set stats [statistics $currents]
    set mean [dict get $stats mean]
    set lines [list [format "%-6s %12s" seed I_uA]]
    foreach seed $seeds current $currents {
        lappend lines [format "%-6d %12.5f" $seed $current]
    }
    lappend lines "" [format "%-22s %d" samples [dict get $stats count]]
    foreach {label key} {mean mean sigma sigma "mean - 3 sigma" low "mean + 3 sigma" high
                         least least greatest greatest "sigma, 95 % low" sigma_low
                         "sigma, 95 % high" sigma_high} {
        set value [dict get $stats $key]
        if {$key eq "mean"} {
            lappend lines [format "%-22s %12.5f uA" $label $value]
            continue
        }
        if {$key in {sigma sigma_low sigma_high}} {
            set share [format "%9.3f" [expr {100.0 * $value / $mean}]]
        } else {
            set share [format "%+9.3f" [expr {100.0 * ($value - $mean) / $mean}]]
        }
        lappend lines [format "%-22s %12.5f uA %s %%" $label $value $share]
    }
    return $lines
}

# ==============================================================================
# Runs
# ==============================================================================

# Runs seeds 1 to RUNS on NETLIST; returns the report lines, or fails.
proc biasmc::run {netlist folder runs parallel} {
    foreach {name value} [list runs $runs parallel $parallel] {
        if {![string is integer -strict $value] || $value < 1} {
            error "bias-mismatch: $name '$value' is not a positive count"
        }
    }
    if {$runs < 2} {
        error "bias-mismatch: $runs run, at least 2 are needed"
    }
    set fingers [reference_fingers $netlist]

    file mkdir $folder
    set folders {}
    for {set seed 1} {$seed <= $runs} {incr seed} {
        set run [file join $folder seed_$seed]
        folder $run
        study::write_text [file join $run run.sp] [deck $netlist $fingers $seed]
        lappend folders $run
    }
    study::run_all $folders run.sp $parallel

    set seeds {}
    set currents {}
    set failures {}
    for {set seed 1} {$seed <= $runs} {incr seed} {
        if {[catch {sample [file join $folder seed_$seed] [llength $fingers]} current]} {
            lappend failures $current
            continue
        }
        lappend seeds $seed
        lappend currents $current
    }
    if {[llength $failures]} {
        error "bias-mismatch: [llength $failures] of $runs runs failed\n[join $failures \n]"
    }
    set lines [linsert [report $seeds $currents] 0 \
        "netlist [file normalize $netlist], XP1 fingers [join $fingers {, }], seeds 1 to $runs, tt, 1.8 V, 27 C" ""]
    study::write_text [file join $folder summary.txt] "[join $lines \n]\n"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/bias_mismatch.tcl \[-runs N\] \[-parallel N\] NETLIST RUN_FOLDER"
    set runs $biasmc::runs
    set parallel $biasmc::parallel
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -runs     { set runs $value }
            -parallel { set parallel $value }
            default   { puts stderr $usage; exit 2 }
        }
    }
    if {[llength $argv] != 2} {
        puts stderr $usage
        exit 2
    }
    lassign $argv netlist folder
    if {[catch {biasmc::run $netlist [file normalize $folder] $runs $parallel} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}
