# ------------------------------------------------------------------------------
# test_study_runs.tcl : run listings and OTA figures of the studies
# ------------------------------------------------------------------------------
source [file join $harness::root tools study_runs.tcl]
source [file join $harness::root tools check_bias_temperature.tcl]

set runs_cases [file join $harness::root tests cases study_runs]
set runs_scratch [file join [harness::scratch] study_runs]
file mkdir $runs_scratch

# ==============================================================================
# Listings through both readers
# ==============================================================================

# The listings under listings/ were printed by ngspice 45 on benches/bias.sp
# at ss_cold_low, as tools/check_bias_temperature.tcl writes it, with the
# deck changed as noted. Cases marked "edited" had a line removed or changed
# by hand after the run.
#   good                 unchanged deck
#   error_line           "let spare = i_suply * 1" added before the print
#   failed_measure       i_start measured at 1 s, past the end of the run
#   failed_measure_only  failed_measure, edited: its Error line removed
#   undefined_variable   gm_ref_us echoed from the undefined gm_ref_uss; the
#                        Error line follows a progress line after its CR
#   blank_value          undefined_variable, edited: its Error text removed
#   printed_twice        a second "print i_branch_ua" after the first
#   nan                  gm_ref_us plus (1e300 * 1e300 - 1e300 * 1e300)
#   infinite             nan, edited: gm_ref_us printed as inf
#   garbled              good, edited: i_branch_ua printed as 4.8x
#   no_figure            good, edited: the gm_ref_us line removed
#   blank_meas           good, edited: the value of the gm_ref meas line removed
#   no_end               good, edited: "end of figures" removed
#   status_1, status_2   good with that exit status
#   status_empty         good with an empty status file
#   empty_listing        status 0 and an empty run.out
#   no_status            good without its status file
#   no_listing           status 0 without run.out
set bias_figures {i_branch_ua gm_ref_us}

# study::read_figures and biastemp::read on one folder: {code result} of each
proc both_readers {name} {
    set folder [file join $::runs_cases listings $name]
    set study_code [catch {study::read_figures $folder $::bias_figures} study_result]
    set bias_code [catch {biastemp::read $folder} bias_result]
    return [list $study_code $study_result $bias_code $bias_result]
}

# The good listing's figures, as printed
proc good_figures {code values} {
    expr {$code == 0 && [dict get $values i_branch_ua] == 4.871384
          && [dict get $values gm_ref_us] == 51.77963}
}

harness::test "a complete listing gives the same figures to both readers" {
    lassign [both_readers good] study_code study_result bias_code bias_result
    expr {[good_figures $study_code $study_result] && [good_figures $bias_code $bias_result]}
}

foreach {name description pattern} {
    status_1             "exit status 1"
    "*/status_1: ngspice exit status 1"
    status_2             "exit status 2"
    "*/status_2: ngspice exit status 2"
    status_empty         "an empty status file"
    "*/status_empty: status holds no exit status ('')"
    no_status            "a missing status file"
    "*/no_status: no status"
    no_listing           "a missing run.out"
    "*/no_listing: no run.out"
    empty_listing        "an empty listing"
    "*/empty_listing: empty listing"
    no_end               "a listing without its end marker"
    "*/no_end: the listing stops before 'end of figures'"
    error_line           "an Error line"
    "*/error_line: ngspice printed 'Error: RHS ?i_suply * 1? invalid'"
    undefined_variable   "an Error line after a progress line"
    "*/undefined_variable: ngspice printed 'Error: &gm_ref_uss: no such variable.'"
    failed_measure       "a failed measure"
    "*/failed_measure: ngspice printed 'Error: measure  i_start  find(AT) : out of interval'"
    failed_measure_only  "a failed measure without an Error line"
    "*/failed_measure_only: ngspice printed 'meas tran i_start find * at=1 failed!'"
    printed_twice        "a figure printed twice"
    "*/printed_twice: figure i_branch_ua printed 2 times"
    nan                  "a figure of nan"
    "*/nan: figure gm_ref_us is not a number ('-nan')"
    infinite             "an infinite figure"
    "*/infinite: figure gm_ref_us is not a number ('inf')"
    blank_value          "a figure without a value"
    "*/blank_value: figure gm_ref_us is not a number ('')"
    garbled              "a garbled figure"
    "*/garbled: figure i_branch_ua is not a number ('4.8x')"
    no_figure            "a missing figure"
    "*/no_figure: no figure gm_ref_us"
} {
    harness::test "$description fails in both readers with one message" {
        lassign [both_readers $name] study_code study_result bias_code bias_result
        if {$study_code != 1 || ![string match $pattern $study_result]} {
            error "study::read_figures gave '$study_result'"
        }
        expr {$bias_code == 1 && $bias_result eq "check-bias-temperature: $study_result"}
    }
}

harness::test "a warning that ngspice recovered from is passed over" {
    expr {[study::failure_line "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nend of figures\n"] eq ""}
}
harness::test "an error run onto a progress line fails" {
    expr {[study::failure_line " Reference value :  1.00000e-01Error: no such vector i_suply\n"]
          eq "Reference value :  1.00000e-01Error: no such vector i_suply"}
}
harness::test "a warning run onto a progress line fails" {
    expr {[study::failure_line " Reference value :  1.00000e-01Warning: Dynamic gmin stepping failed\n"]
          eq "Reference value :  1.00000e-01Warning: Dynamic gmin stepping failed"}
}
harness::test "figures named like an error are no failure" {
    expr {[study::failure_line "error_end = 1.2e-05\nv_error = 3e-06\nend of figures\n"] eq ""}
}

# Meas form, as the transient of make study-ota-tran reads its figures
harness::test "the meas form reads the padded meas lines" {
    set values [study::read_figures [file join $runs_cases listings good] {i_branch gm_ref i_supply} meas]
    expr {[dict get $values i_branch] == 4.871384e-06 && [dict get $values gm_ref] == 5.177963e-05
          && [dict get $values i_supply] == -1.979565e-05}
}
harness::test_error "the meas form fails a missing figure" "*no figure v_none" {
    study::read_figures [file join $runs_cases listings good] {i_branch v_none} meas
}
harness::test_error "the meas form fails a figure printed twice" "*figure i_branch_ua printed 2 times" {
    study::read_figures [file join $runs_cases listings printed_twice] {i_branch_ua} meas
}
harness::test_error "the meas form fails a meas line without its value" "*figure gm_ref is not a number ('')" {
    study::read_figures [file join $runs_cases listings blank_meas] {i_branch gm_ref} meas
}
harness::test "the meas form reads the line after a blank value as its own figure" {
    expr {[dict get [study::read_figures [file join $runs_cases listings blank_meas] {i_branch i_branch_early} meas] i_branch_early] == 4.871384e-06}
}
harness::test_error "the meas form fails a failed measure" "*ngspice printed*" {
    study::read_figures [file join $runs_cases listings failed_measure_only] {i_branch} meas
}
harness::test_error "an unknown form fails" "*unknown form 'table'" {
    study::read_figures [file join $runs_cases listings good] {i_branch} table
}

# ==============================================================================
# OTA figures
# ==============================================================================

# ota/static was printed by ngspice 45 for fc_sre_cgm_combined at
# ss_cold_low by make study-ota. It holds four "Warning: Dynamic gmin
# stepping failed" lines, each followed by a completed true gmin stepping.
# The ota/loop_* listings are the loop run of the same make study-ota,
# edited: out_integ and out_sample set to the values in the folder name
# (0.8991 V and 0.9009 V for loop_8991_9009).
set static_figures {i_ota i_bias i_total i_offset tail_vsd tail_vdsat tail_margin gm_in1 id_in1
                    v_fold1 v_diode gm io_source io_sink gain_db gain_low_db gain_high_db
                    margin_vicm vicm_top cin cout}
set loop_figures {out_integ out_sample ugf_i ugf_s pm_i pm_s}

harness::test "a listing with gmin stepping warnings that ngspice recovered from is read" {
    set values [study::read_figures [file join $runs_cases ota static] $static_figures]
    expr {[dict size $values] == 21 && [dict get $values gm] == 0.00064003
          && [dict get $values cout] == 2.44503e-14}
}

proc ota_case {name static loop} {
    set folder [file join $::runs_scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::runs_cases $static] [file join $folder static]
    file copy [file join $::runs_cases $loop] [file join $folder loop]
    return $folder
}

harness::test "servo outputs within 1 mV of 0.9 V pass, both signs" {
    set values [study::ota_figures [ota_case inside ota/static ota/loop_8991_9009] \
        $static_figures $loop_figures]
    expr {[dict get $values out_integ] == 0.8991 && [dict get $values out_sample] == 0.9009
          && [dict get $values gm] == 0.00064003 && [dict get $values pm_s] == 73.1027
          && [dict size $values] == 27}
}
harness::test "servo outputs swapped within 1 mV pass" {
    set values [study::ota_figures [ota_case swapped ota/static ota/loop_9009_8991] \
        $static_figures $loop_figures]
    expr {[dict get $values out_integ] == 0.9009 && [dict get $values out_sample] == 0.8991}
}
harness::test_error "integrating copy at 0.9011 V fails" "*servo left out_integ at 0.9011 V" {
    study::ota_figures [ota_case integ_high ota/static ota/loop_9011_8991] $static_figures $loop_figures
}
harness::test_error "integrating copy at 0.8989 V fails" "*servo left out_integ at 0.8989 V" {
    study::ota_figures [ota_case integ_low ota/static ota/loop_8989_9009] $static_figures $loop_figures
}
harness::test_error "sampling copy at 0.9011 V fails" "*servo left out_sample at 0.9011 V" {
    study::ota_figures [ota_case sample_high ota/static ota/loop_8991_9011] $static_figures $loop_figures
}
harness::test_error "sampling copy at 0.8989 V fails" "*servo left out_sample at 0.8989 V" {
    study::ota_figures [ota_case sample_low ota/static ota/loop_9009_8989] $static_figures $loop_figures
}
harness::test_error "a failed static run fails the OTA figures" "*/static: ngspice exit status 1" {
    study::ota_figures [ota_case static_failed listings/status_1 ota/loop_8991_9009] \
        $static_figures $loop_figures
}
harness::test_error "a loop run without its end marker fails the OTA figures" \
    "*/loop: the listing stops before 'end of figures'" {
    study::ota_figures [ota_case loop_failed ota/static listings/no_end] $static_figures $loop_figures
}
