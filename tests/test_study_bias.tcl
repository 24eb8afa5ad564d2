# ------------------------------------------------------------------------------
# test_study_bias.tcl : grid, gates, spread and hand check of make study-bias
# ------------------------------------------------------------------------------
source [file join $harness::root tools study_bias.tcl]

set bias_cases [file join $harness::root tests cases study_bias]
set bias_study_scratch [file join [harness::scratch] study_bias]
file mkdir $bias_study_scratch

# ==============================================================================
# Grid
# ==============================================================================

# Corners of signoff/integrator.limits.toml as {name process vdd temp res}
proc locked_corners {} {
    set text [study::read_text [file join $harness::root signoff integrator.limits.toml]]
    set corners {}
    foreach section [split [string map {"\[\[" \x01} $text] \x01] {
        if {![string match "corner\]\]*" $section]} {
            continue
        }
        set fields [dict create res nom]
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*"?([^"\s]+)"?} $section] {
            dict set fields $key $value
        }
        lappend corners [list [dict get $fields name] [dict get $fields process] \
            [dict get $fields vdd] [dict get $fields temp] [dict get $fields res]]
    }
    return $corners
}

set grid [biasstudy::points]

harness::test "the grid holds 61 points with distinct names" {
    set names [lmap {name - - - - -} $grid {set name}]
    expr {[llength $names] == 61 && [llength [lsort -unique $names]] == 61}
}

harness::test "every point sets the cap corner with its resistor corner" {
    set paired 1
    foreach {- - - - res cap} $grid {
        set paired [expr {$paired && $res eq $cap}]
    }
    set paired
}

harness::test "the grid crosses five processes, two supplies, three temperatures and two resistors" {
    set seen [dict create]
    foreach {name process vdd temp res cap} [lrange $grid 6 end] {
        dict set seen [list $process [format %.2f $vdd] $temp $res] 1
    }
    expr {[dict size $seen] == 60}
}

harness::test "every locked corner is a point of the grid under its own name and settings" {
    set corners [locked_corners]
    if {[llength $corners] != 6} {
        error "[llength $corners] locked corners read"
    }
    foreach corner $corners {
        lassign $corner name process vdd temp res
        set at [lsearch -exact $grid $name]
        if {$at < 0 || $at % 6} {
            error "no point $name"
        }
        lassign [lrange $grid $at [expr {$at + 5}]] - p v t r
        if {$p ne $process || abs($v - $vdd) > 1e-9 || $t != $temp || $r ne $res} {
            error "$name is $p $v $t $r, locked as $process $vdd $temp $res"
        }
    }
    expr 1
}

harness::test "the other resistor corner is named by its suffix" {
    expr {[biasstudy::point_name ss 1.62 -40 low] eq "ss_cold_low_res_low"
          && [biasstudy::point_name ff 1.98 125 high] eq "ff_hot_high_res_high"
          && [biasstudy::point_name fs 1.98 27 low] eq "fs_room_high"}
}
harness::test_error "a supply off the grid has no point" "study-bias: no point at tt 1.70 V 27 C res low" {
    biasstudy::point_name tt 1.70 27 low
}
harness::test_error "a resistor corner off the grid has no point" "study-bias: no point at ss 1.62 V -40 C res nom" {
    biasstudy::point_name ss 1.62 -40 nom
}

# ==============================================================================
# Gates
# ==============================================================================

# Figures of a settled run at 3.3 uA with the start-up device off
proc run_values {args} {
    return [dict merge [dict create i_branch 3.3e-6 i_branch_early 3.3e-6 i_start 1e-16] $args]
}

harness::test "a branch current just above 1 uA has started" {
    expr {[biasstudy::judge [run_values i_branch 1.001e-6 i_branch_early 1.001e-6]] eq ""}
}
harness::test "a branch current just below 1 uA has not started" {
    string match "branch current 9.99e-07 A, not started" \
        [biasstudy::judge [run_values i_branch 0.999e-6 i_branch_early 0.999e-6]]
}
foreach {factor verdict} {1.0099 settled 1.0101 moving 0.9901 settled 0.9899 moving} {
    harness::test "a branch current [expr {$factor > 1 ? "above" : "below"}] its early value by [format %.2f [expr {abs($factor - 1) * 100}]] % is $verdict" {
        set reason [biasstudy::judge [run_values i_branch [expr {3.3e-6 * $factor}]]]
        expr {$verdict eq "settled" ? $reason eq "" : $reason eq "branch current still moving 5 us before the end"}
    }
}
foreach {share verdict} {0.0099 off 0.0101 on -0.0099 off -0.0101 on} {
    harness::test "a start-up current of [expr {$share * 100}] % of the branch is $verdict" {
        set reason [biasstudy::judge [run_values i_start [expr {3.3e-6 * $share}]]]
        expr {$verdict eq "off" ? $reason eq "" : $reason eq "start-up device still on"}
    }
}
harness::test "a control run just below 1 nA has not started" {
    expr {[biasstudy::judge_control [run_values i_branch 0.99e-9]] eq ""}
}
harness::test "a control run just above 1 nA has started" {
    expr {[biasstudy::judge_control [run_values i_branch 1.01e-9]] eq "started without its start-up device"}
}

# ==============================================================================
# Spread
# ==============================================================================

harness::test "the least and greatest are picked with the greatest last" {
    expr {[biasstudy::extremes {{a 3e-6} {b 5e-6} {c 9e-6}}] eq {a 3e-6 c 9e-6}}
}
harness::test "the least and greatest are picked with the greatest first" {
    expr {[biasstudy::extremes {{c 9e-6} {b 5e-6} {a 3e-6}}] eq {a 3e-6 c 9e-6}}
}
harness::test "the least and greatest are picked from the middle" {
    expr {[biasstudy::extremes {{b 5e-6} {a 3e-6} {d 4e-6} {c 9e-6} {e 6e-6}}] eq {a 3e-6 c 9e-6}}
}
harness::test "equal values keep the first row" {
    expr {[biasstudy::extremes {{a 3e-6} {b 3e-6}}] eq {a 3e-6 a 3e-6}}
}
harness::test_error "a spread of no rows fails" "study-bias: no rows for a spread" {
    biasstudy::extremes {}
}

harness::test "T/R at the high point over the low point" {
    set ratio [biasstudy::ratio_t_over_r -40 20000 125 10000]
    expr {abs($ratio - 2 * 398.15 / 233.15) < 1e-12}
}
harness::test "T/R of equal points is one" {
    expr {[biasstudy::ratio_t_over_r 27 14806 27 14806] == 1.0}
}
harness::test_error "a zero resistance fails T/R" "study-bias: resistance '0' is no positive number" {
    biasstudy::ratio_t_over_r -40 0 125 10000
}
harness::test_error "a garbled resistance fails T/R" "study-bias: resistance '1.4e4x' is no positive number" {
    biasstudy::ratio_t_over_r -40 20000 125 1.4e4x
}

# ==============================================================================
# Hand check
# ==============================================================================

set thermal_27 [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

harness::test "one slope factor on both sides gives I = n UT ln K / R and gm = ln K / R" {
    set gmid [expr {1.0 / (1.5 * $thermal_27)}]
    set hand [biasstudy::hand $gmid $gmid 15000 4 27]
    expr {abs([dict get $hand current] / (1.5 * $thermal_27 * log(4) / 15000) - 1) < 1e-12
          && abs([dict get $hand gm] * 15000 / log(4) - 1) < 1e-12
          && abs([dict get $hand n] - 1.5) < 1e-12}
}
harness::test "the slope factors of both sides are averaged and gm takes the reference side" {
    set hand [biasstudy::hand [expr {1.0 / (2.4 * $thermal_27)}] [expr {1.0 / (2.2 * $thermal_27)}] 15000 4 27]
    expr {abs([dict get $hand n] - 2.3) < 1e-12
          && abs([dict get $hand gm] / ([dict get $hand current] / (2.4 * $thermal_27)) - 1) < 1e-12}
}
harness::test_error "a garbled gm/Id fails the hand check" "study-bias: hand check gm/Id '1.6x' is no positive number" {
    biasstudy::hand 1.6x 17 15000 4 27
}
harness::test_error "a zero resistance fails the hand check" "study-bias: hand check R '0' is no positive number" {
    biasstudy::hand 16 17 0 4 27
}

foreach {ratio verdict} {0.669 miss 0.671 hit 1.499 hit 1.501 miss} {
    foreach figure {current gm} {
        harness::test "a simulated $figure at $ratio of its hand value is a $verdict" {
            set misses [biasstudy::hand_misses [list [list $figure [expr {$ratio * 5e-6}] 5e-6] {other 1.0 1.0}]]
            expr {$verdict eq "hit" ? $misses eq "" : $misses eq [list "$figure off the hand value by [format %.3f $ratio]"]}
        }
    }
}

# ==============================================================================
# Decks
# ==============================================================================

set cell_text [study::read_text [file join $harness::root blocks cgm_bias cgm_bias.spice]]
harness::test "the cell has 4 reference and 16 wide-side fingers" {
    expr {[biasstudy::fingers $cell_text XP1] eq {XP1_1 XP1_2 XP1_3 XP1_4}
          && [llength [biasstudy::fingers $cell_text XP2]] == 16}
}
harness::test "fc_sre_cgm has 52 tail fingers" {
    set tail [biasstudy::tail_fingers [study::read_text [file join $harness::root blocks fc_ota candidates fc_sre_cgm.spice]]]
    expr {[llength $tail] == 52 && [lindex $tail 0] eq "Xtail" && [lindex $tail end] eq "Xtail52"}
}
harness::test_error "a bench string that is not in the deck stops the study" "study-bias: bias.sp holds no '@m.xnone'" {
    biasstudy::body [file join $harness::root benches bias.sp] {@m.xnone @m.xdut.xnone}
}
harness::test "the bench gets its end marker before its one .endc" {
    set text [biasstudy::marked [biasstudy::body [file join $harness::root benches bias.sp] {}]]
    regexp {print i_branch_ua gm_ref_us i_supply_ua\necho "end of figures"\n\.endc} $text
}
harness::test_error "a deck with two .endc lines is refused" "study-bias: deck has no single .endc" {
    biasstudy::marked ".control\n.endc\n.control\n.endc\n"
}
harness::test_error "a deck without .endc is refused" "study-bias: deck has no single .endc" {
    biasstudy::marked ".control\n.end\n"
}

# ==============================================================================
# Listings
# ==============================================================================

# The listings under listings/ were printed by ngspice 45 in the run folders
# of make study-bias named below. Cases marked "edited" had a line removed or
# changed by hand after the run.
#   bias_tt              combined_tt_100u
#   bias_good            combined_ss_cold_low_100u
#   loaded_good          loaded_ss_cold_low_100u
#   control              no_start_combined_tt_100u
#   resistor_temperature resistor_ngspice
#   resistor_good        resistor_ngspice_sf_cold_low
#   hand_good            hand_tt
#   bias_garbled         bias_good, edited: v_res printed as 6.3o7517e-02
#   bias_no_gm           bias_good, edited: the gm_ref line removed
#   loaded_no_tail       loaded_good, edited: the i_tail line removed
#   hand_garbled         hand_good, edited: gmid_ref printed as 1.6489x2e+01
#   hand_no_r            hand_good, edited: the r_ohm line removed
#   resistor_blank       resistor_good, edited: r_ohm printed without a value
set bias_listings [file join $bias_cases listings]
set bias_figures $biasstudy::figures

harness::test "a bias listing gives every figure" {
    set values [biasstudy::read [file join $bias_listings bias_good] $bias_figures]
    expr {[dict get $values i_branch] == 3.653561e-06 && [dict get $values v_res] == 6.307517e-02
          && [dict get $values i_supply] == -1.301724e-05 && [biasstudy::judge $values] eq ""}
}
harness::test "a loaded listing gives the OTA tail current" {
    set values [biasstudy::read [file join $bias_listings loaded_good] [concat $bias_figures i_tail]]
    expr {abs([dict get $values i_tail] - 4.104535e-05) < 1e-12}
}
harness::test "a hand listing gives the slope figures and R" {
    set values [biasstudy::read [file join $bias_listings hand_good] $biasstudy::hand_figures]
    expr {[dict get $values gmid_ref] == 1.648992e+01 && [dict get $values r_ohm] == 1.480616e+04}
}
foreach {name figures pattern} {
    bias_garbled   bias  "*/bias_garbled: figure v_res is not a number ('6.3o7517e-02')"
    bias_no_gm     bias  "*/bias_no_gm: no figure gm_ref"
    loaded_no_tail loaded "*/loaded_no_tail: no figure i_tail"
    hand_garbled   hand  "*/hand_garbled: figure gmid_ref is not a number ('1.6489x2e+01')"
    hand_no_r      hand  "*/hand_no_r: no figure r_ohm"
    resistor_blank resistor "*/resistor_blank: figure r_ohm is not a number*"
} {
    set names [dict get [dict create bias $bias_figures loaded [concat $bias_figures i_tail] \
        hand $biasstudy::hand_figures resistor r_ohm] $figures]
    harness::test_error "listing $name fails" $pattern {
        biasstudy::read [file join $bias_listings $name] $names
    }
}

# ==============================================================================
# Whole study on a stand-in ngspice
# ==============================================================================

# tests/cases/study_bias/ngspice stands in for ngspice on PATH and prints the
# planted listing for its run folder (tests/cases/study_bias/small_grid.tcl
# runs the study on three points). A folder named in $BIAS_STUDY_PLANT gets
# the listing of that name from the same folder of listings.
set fake_study_bin [file join $bias_study_scratch bin]
file mkdir $fake_study_bin
file copy -force [file join $bias_cases ngspice] $fake_study_bin
file attributes [file join $fake_study_bin ngspice] -permissions 0755

proc fake_study {name {plants {}}} {
    set saved_path $::env(PATH)
    set ::env(PATH) "$::fake_study_bin:$saved_path"
    set ::env(BIAS_STUDY_LISTINGS) $::bias_listings
    set ::env(BIAS_STUDY_PLANT) $plants
    set result [harness::run tclsh [file join $::bias_cases small_grid.tcl] [file join $::bias_study_scratch $name]]
    set ::env(PATH) $saved_path
    unset ::env(BIAS_STUDY_LISTINGS) ::env(BIAS_STUDY_PLANT)
    return $result
}

harness::test "the study passes planted listings and prints spread and hand check" {
    lassign [fake_study pass] code output
    expr {$code == 0 && [regexp -line {^spread ngspice +3\.654 uA \(ss_cold_low\) to 5\.468 uA \(tt\), ratio 1\.497} $output]
          && [regexp -line {^hand tt: I = n UT ln K / R 5\.529 uA hand, 5\.468 uA sim \(ratio 0\.989\)} $output]
          && [regexp -line {^study-bias: 30 runs, 8 at a time} $output]}
}
harness::test "a run that has not started fails the study" {
    lassign [fake_study not_started {ngspice_ss_cold_low_res_low_100n=control}] code output
    expr {$code == 1 && [regexp -line {^study-bias: ngspice_ss_cold_low_res_low_100n: branch current .* not started$} $output]}
}
harness::test "a control run that starts fails the study" {
    lassign [fake_study control_started {no_start_ngspice_tt_100u=bias_good}] code output
    expr {$code == 1 && [regexp -line {^study-bias: no_start_ngspice_tt_100u: started without its start-up device$} $output]}
}
harness::test "a garbled hand listing fails the study" {
    lassign [fake_study hand_garbled {hand_tt=hand_garbled}] code output
    expr {$code == 1 && [string match "*hand_tt: figure gmid_ref is not a number*" $output]}
}
harness::test "a resistor listing with a blank figure fails the study" {
    lassign [fake_study resistor_blank {resistor_combined_ss_cold_low=resistor_blank}] code output
    expr {$code == 1 && [string match "*resistor_combined_ss_cold_low: figure r_ohm is not a number*" $output]}
}
harness::test "a loaded listing without the tail current fails the study" {
    lassign [fake_study no_tail {loaded_tt_100u=loaded_no_tail}] code output
    expr {$code == 1 && [string match "*loaded_tt_100u: no figure i_tail*" $output]}
}
harness::test "a hand check off by 0.66 fails the study" {
    lassign [fake_study hand_off {combined_tt_100u=bias_good combined_tt_100n=bias_good}] code output
    expr {$code == 1 && [regexp -line {^study-bias: hand check current off the hand value by 0\.661$} $output]}
}

# ==============================================================================
# Command line
# ==============================================================================

foreach {description arguments} {
    "no run folder"           {}
    "a parallel count of 0"   {folder 0}
    "a garbled parallel count" {folder 2x}
    "a third argument"        {folder 2 3}
} {
    harness::test "the study refuses $description" {
        lassign [harness::run tclsh [file join $harness::root tools study_bias.tcl] {*}$arguments] code output
        expr {$code == 2 && [string match "usage: tclsh tools/study_bias.tcl RUN_FOLDER ?PARALLEL?*" $output]}
    }
}
