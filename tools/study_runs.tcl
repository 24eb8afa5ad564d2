# ------------------------------------------------------------------------------
# study_runs.tcl : ngspice run folders shared by the studies
# ------------------------------------------------------------------------------

namespace eval study {}

proc study::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc study::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Empty run folder with the kit's ngspice settings
proc study::folder {path} {
    file delete -force $path
    file mkdir $path
    write_text [file join $path .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# Header lines for the kit's libs.tech/ngspice library at a fet and a
# resistor-capacitor corner. Its named sections pair resistor corners with tt
# fets only, so the files are included one by one.
proc study::spicelib_header {pdk process temp rescap} {
    set base [file join $pdk sky130A libs.tech ngspice]
    return [list ".param mc_mm_switch=0" ".param mc_pr_switch=0" \
        ".include $base/corners/$process.spice" \
        ".include $base/r+c/$rescap.spice" ".include $base/r+c/${rescap}__lin.spice" \
        ".include $base/corners/$process/specialized_cells.spice" ".temp $temp"]
}

# Header lines for the kit's combined library as signoff writes them. Neither
# library has a section that pairs an ss or ff fet corner with a resistor
# corner, so the files of a section are spelled out. RES and CAP are nom,
# high or low.
proc study::combined_header {pdk process temp res cap} {
    set base [file join $pdk sky130A libs.tech combined]
    set rescap "res_[expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]"
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $base/continuous/$file.spice"
    }
    lappend lines ".include $base/corners/$process.spice" \
        ".include $base/corners/$process/specialized_cells.spice" \
        ".include $base/rescap/$rescap.spice" ".include $base/rescap/${rescap}__lin.spice" \
        ".temp $temp"
    return $lines
}

# Runs DECK in every folder, at most PARALLEL at a time, one thread each.
# Each folder gets run.out, seconds and, once ngspice has ended, status.
proc study::run_all {folders deck parallel} {
    set waiting $folders
    set running {}
    while {[llength $waiting] || [llength $running]} {
        set still {}
        foreach folder $running {
            if {![file exists [file join $folder status]]} {
                lappend still $folder
            }
        }
        set running $still
        while {[llength $running] < $parallel && [llength $waiting]} {
            set folder [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            exec bash -c "cd '$folder' && TIMEFORMAT=%R; { time ngspice -b $deck > run.out 2>&1; echo \$? > status.tmp; } 2> seconds; mv status.tmp status" &
            lappend running $folder
        }
        after 200
    }
}

# Lines of a listing that mark a failed run. ngspice 45 exits with status 0
# after a failed meas or an error in the control section, so the listing is
# searched as well as the status. Lines that begin with Warning or Note are
# passed over, because ngspice recovers from what they report: the static
# run of fc_sre_cgm on the combined library at ss_cold_low prints "Warning:
# Dynamic gmin stepping failed" and completes the point by true gmin
# stepping. A message run onto the number of a progress line (" Reference
# value : ...") is still found, and a warning there fails the run.
namespace eval study {
    variable failure_pattern {(^|[^a-z_])(error|failed|fatal)\M|timestep too small|simulation\(s\) aborted}
}

# First line of a listing that marks a failed run, or ""
proc study::failure_line {text} {
    variable failure_pattern
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|note):} $line]} {
            continue
        }
        if {[regexp -nocase $failure_pattern $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Logical lines of a SPICE file, lower case, as {line_number text}
proc study::spice_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist $path"
    }
    set lines {}
    set number 0
    foreach raw [split [study::read_text $path] \n] {
        incr number
        set line [string tolower [string trim $raw]]
        regsub {\s\$.*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Ports and logical lines of one subcircuit of a SPICE file, as a dict of
# ports and body, without its .subckt and .ends lines
proc study::spice_subcircuit {path cell} {
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set ports {}
    set body {}
    foreach entry [spice_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$path:$number: .subckt inside .subckt $cell"
            }
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    error "$path:$number: second .subckt $cell"
                }
                set inside 1
                set found 1
                regsub -all {\s*=\s*} $line {=} line
                set ports [lmap word [lrange [regexp -all -inline {\S+} $line] 2 end] {
                    if {[string match *=* $word]} continue
                    set word
                }]
            }
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            lappend body $entry
        }
    }
    if {!$found} {
        error "$path holds no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return [dict create ports $ports body $body]
}

# Figures of a finished run, each printed exactly once, in a listing that
# reaches "end of figures". Form echo reads "name = value" lines alone, form
# meas the padded lines that ngspice's meas prints. Anything else is an error
# that names the folder.
proc study::read_figures {folder names {form echo}} {
    foreach file {status run.out} {
        if {![file isfile [file join $folder $file]]} {
            error "$folder: no $file"
        }
    }
    set status [string trim [read_text [file join $folder status]]]
    set text [read_text [file join $folder run.out]]
    if {![string is integer -strict $status]} {
        error "$folder: status holds no exit status ('$status')"
    }
    if {$status != 0} {
        error "$folder: ngspice exit status $status"
    }
    if {[string trim $text] eq ""} {
        error "$folder: empty listing"
    }
    set line [failure_line $text]
    if {$line ne ""} {
        error "$folder: ngspice printed '$line'"
    }
    if {![regexp -line {^end of figures$} $text]} {
        error "$folder: the listing stops before 'end of figures'"
    }

    set values [dict create]
    foreach name $names {
        if {$form eq "echo"} {
            set found [regexp -all -inline -line "^$name = (\\S*)\[ \t\]*\$" $text]
        } elseif {$form eq "meas"} {
            set found [regexp -all -inline -line "^$name\[ \t\]+=\[ \t\]*(\\S*)" $text]
        } else {
            error "study::read_figures: unknown form '$form'"
        }
        set count [expr {[llength $found] / 2}]
        if {$count == 0} {
            error "$folder: no figure $name"
        }
        if {$count > 1} {
            error "$folder: figure $name printed $count times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]
            || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$folder: figure $name is not a number ('$value')"
        }
        dict set values $name $value
    }
    return $values
}

# Static and loop-gain figures of one OTA run, merged. The loop copies'
# outputs must sit within 1 mV of 0.9 V, or their servo found a false
# operating point.
proc study::ota_figures {folder static_figures loop_figures} {
    set values [dict merge \
        [read_figures [file join $folder static] $static_figures] \
        [read_figures [file join $folder loop] $loop_figures]]
    foreach figure {out_integ out_sample} {
        if {abs([dict get $values $figure] - 0.9) > 1e-3} {
            error "$folder: servo left $figure at [dict get $values $figure] V"
        }
    }
    return $values
}
