# ------------------------------------------------------------------------------
# test_gmid.tcl : gm/Id tables and their lookup
# ------------------------------------------------------------------------------
source [file join $harness::root model gmid.tcl]

set gmid_tables $gmid::folder

# Writes a small table: rows of {l vgs gm_id id_w gm_gds cgg_w vdsat}.
proc write_gmid_table {folder name rows} {
    file mkdir $folder
    set channel [open [file join $folder $name.tbl] w]
    puts $channel "# test table $name"
    puts $channel [join $gmid::columns]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

proc use_gmid_folder {folder} {
    set gmid::folder $folder
    gmid::forget
}

set small_rows {
    {0.5 0.40 20 1e-6 100 2e-15 0.05}
    {0.5 0.50 15 2e-6  80 2e-15 0.08}
    {0.5 0.60 10 4e-6  60 3e-15 0.12}
    {1   0.40 22 5e-7 200 4e-15 0.05}
    {1   0.50 16 1e-6 150 4e-15 0.07}
    {1   0.60 11 2e-6 120 5e-15 0.10}
}
set small [file join [harness::scratch] gmid_small]
write_gmid_table $small nfet_01v8_tt $small_rows
use_gmid_folder $small

# ==============================================================================
# Lookup on a small table
# ==============================================================================

harness::test "a table point is returned exactly, by vgs and by gm_id" {
    expr {[gmid::lookup nfet_01v8 tt 0.5 vgs 0.5 id_w] == 2e-6
          && [gmid::lookup nfet_01v8 tt 1 gm_id 16 gm_gds] == 150
          && [gmid::lookup nfet_01v8 tt 0.5 gm_id 15 vgs] == 0.5}
}
harness::test "between two gm_id points the value is linear" {
    # gm_id 17.5 lies halfway from 20 (1 uA/um) to 15 (2 uA/um)
    expr {abs([gmid::lookup nfet_01v8 tt 0.5 gm_id 17.5 id_w] - 1.5e-6) < 1e-18}
}
harness::test "by id_w, a table point and a point between two" {
    # id_w 2 uA/um is the vgs 0.5 point; 3 uA/um lies halfway to 4 uA/um
    expr {[gmid::lookup nfet_01v8 tt 0.5 id_w 2e-6 gm_id] == 15
          && abs([gmid::lookup nfet_01v8 tt 0.5 id_w 3e-6 gm_id] - 12.5) < 1e-12}
}
harness::test_error "id_w just above the table fails" "*id_w 4.001e-6 is outside nfet_01v8 tt at l 0.5 (1e-6 to 4e-6)*" {
    gmid::lookup nfet_01v8 tt 0.5 id_w 4.001e-6 gm_id
}
harness::test_error "id_w just below the table fails" "*id_w 0.999e-6 is outside*" {
    gmid::lookup nfet_01v8 tt 0.5 id_w 0.999e-6 gm_id
}
harness::test_error "an unknown lookup key fails" "*lookup key gm is not vgs, gm_id or id_w*" {
    gmid::lookup nfet_01v8 tt 0.5 gm 1e-3 gm_id
}
harness::test "between two lengths the value is linear" {
    # at vgs 0.45, gm_id is 17.5 at l 0.5 and 19 at l 1
    expr {abs([gmid::lookup nfet_01v8 tt 0.75 vgs 0.45 gm_id] - 18.25) < 1e-12}
}
harness::test_error "vgs just above the table fails" "*vgs 0.6001 is outside nfet_01v8 tt at l 0.5 (0.40 to 0.60)*" {
    gmid::lookup nfet_01v8 tt 0.5 vgs 0.6001 id_w
}
harness::test_error "gm_id just above the table fails" "*gm_id 20.001 is outside nfet_01v8 tt at l 0.5 (10 to 20)*" {
    gmid::lookup nfet_01v8 tt 0.5 gm_id 20.001 id_w
}
harness::test_error "a length just below the table fails" "*l 0.499 is outside nfet_01v8 tt*" {
    gmid::lookup nfet_01v8 tt 0.499 vgs 0.5 id_w
}
harness::test_error "a length just above the table fails" "*l 1.001 is outside nfet_01v8 tt (0.5 to 1 um)*" {
    gmid::lookup nfet_01v8 tt 1.001 vgs 0.5 id_w
}
harness::test_error "a missing table fails and names the file" "*missing table *pfet_01v8_tt.tbl" {
    gmid::lookup pfet_01v8 tt 0.5 vgs 0.5 id_w
}
harness::test_error "an unknown device fails" "*no device nokit*" {
    gmid::lookup nokit tt 0.5 vgs 0.5 id_w
}
harness::test_error "an unknown corner fails" "*no corner nokit*" {
    gmid::lookup nfet_01v8 nokit 0.5 vgs 0.5 id_w
}
harness::test_error "an unknown field fails" "*no field gain*" {
    gmid::lookup nfet_01v8 tt 0.5 vgs 0.5 gain
}

# ==============================================================================
# Garbled tables
# ==============================================================================

set garbled [file join [harness::scratch] gmid_garbled]
foreach {name line pattern} {
    word   {0.5 0.50 15 2e-6 x 2e-15 0.08}   "*line 4 gm_gds is not a number ('x')*"
    nan    {0.5 0.50 15 NaN 80 2e-15 0.08}   "*line 4 id_w is not a number ('NaN')*"
    short  {0.5 0.50 15 2e-6 80 2e-15}       "*line 4: 6 values, expected 7*"
} {
    write_gmid_table [file join $garbled $name] nfet_01v8_tt \
        [lreplace $small_rows 1 1 $line]
    use_gmid_folder [file join $garbled $name]
    harness::test_error "a garbled table line ($name) fails" $pattern {
        gmid::lookup nfet_01v8 tt 0.5 vgs 0.4 id_w
    }
}
write_gmid_table [file join $garbled flat] nfet_01v8_tt [lreplace $small_rows 2 2 {0.5 0.60 10 2e-6 60 3e-15 0.12}]
use_gmid_folder [file join $garbled flat]
harness::test_error "id_w that does not rise at the end of the sweep fails" "*l 0.5: id_w does not rise at the end of the sweep*" {
    gmid::lookup nfet_01v8 tt 0.5 id_w 2e-6 gm_id
}
write_gmid_table [file join $garbled level] nfet_01v8_tt [lreplace $small_rows 2 2 {0.5 0.60 15 4e-6 60 3e-15 0.12}]
use_gmid_folder [file join $garbled level]
harness::test_error "gm_id that does not fall at the end of the sweep fails" "*l 0.5: gm_id does not fall at the end of the sweep*" {
    gmid::lookup nfet_01v8 tt 0.5 gm_id 15 id_w
}
write_gmid_table [file join $garbled grid] nfet_01v8_tt [lreplace $small_rows 4 4 {1 0.55 16 1e-6 150 4e-15 0.07}]
use_gmid_folder [file join $garbled grid]
harness::test_error "lengths on different vgs points fail" "*vgs points of l 1 differ*" {
    gmid::lookup nfet_01v8 tt 0.5 vgs 0.4 id_w
}

# Tables of tests/cases/gmid, each garbled in its vgs or length order
foreach {name pattern} {
    vgs_repeated    "*nfet_01v8_tt.tbl: vgs does not rise at 0.50 to 0.50"
    vgs_falling     "*nfet_01v8_tt.tbl: vgs does not rise at 0.60 to 0.50"
    length_repeated "*nfet_01v8_tt.tbl: lengths do not rise at 0.5 to 0.50"
    length_falling  "*nfet_01v8_tt.tbl: lengths do not rise at 1 to 0.5"
    one_point       "*nfet_01v8_tt.tbl holds fewer than two vgs points"
} {
    use_gmid_folder [file join $harness::root tests cases gmid $name]
    harness::test_error "a table with $name fails" $pattern {
        gmid::lookup nfet_01v8 tt 0.5 vgs 0.5 id_w
    }
}

# ==============================================================================
# Least over corners
# ==============================================================================

# Id/W at gm_id 15, l 0.5 is 2 uA/um in one corner and 1 uA/um in the other.
set lower [list {0.5 0.4 20 5e-7 100 2e-15 0.05} {0.5 0.5 15 1e-6 80 2e-15 0.08} {0.5 0.6 10 2e-6 60 3e-15 0.12}]
set higher [lrange $small_rows 0 2]
foreach {label tt_rows ss_rows expected} [list tt $lower $higher tt ss_cold_low $higher $lower ss_cold_low] {
    set folder [file join [harness::scratch] gmid_least_$label]
    write_gmid_table $folder nfet_01v8_tt $tt_rows
    write_gmid_table $folder nfet_01v8_ss_cold_low $ss_rows
    use_gmid_folder $folder
    foreach order {{tt ss_cold_low} {ss_cold_low tt}} {
        harness::test "least Id/W is $expected with corners in the order $order" {
            expr {[gmid::least nfet_01v8 $order 0.5 gm_id 15 id_w] eq [list $expected 1e-6]}
        }
    }
}

# ==============================================================================
# Sweep output
# ==============================================================================

# A sweep file of the generator's shape, with the value of one column at
# point 45 replaced. Column 0 is the scale, 1 to 5 are id, gm, gds, cgg and
# vdsat of the first length.
proc write_gmid_sweep {file {replace ""} {column 3} {points ""}} {
    if {$points eq ""} {
        set points [expr {$gmid::steps + 1}]
    }
    set columns [expr {1 + 5 * [llength $gmid::lengths]}]
    set lines [list [join [lrepeat $columns name]]]
    for {set step 0} {$step < $points} {incr step} {
        set line [concat [expr {$gmid::vgs_end * $step / double($gmid::steps)}] [lrepeat [expr {$columns - 1}] 1e-6]]
        if {$step == 45 && $replace ne ""} {
            set line [lreplace $line $column $column {*}$replace]
        }
        lappend lines [join $line]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

set sweeps [file join [harness::scratch] gmid_sweeps]
file mkdir $sweeps
harness::test "a full sweep gives a row for every length and point" {
    set rows [gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps good.txt]]]
    expr {[llength $rows] == [llength $gmid::lengths] * ($gmid::steps + 1)
          && [lindex $rows 45] eq {0.15 0.90 1 2e-07 1 2e-07 1e-06}}
}
harness::test_error "a NaN from ngspice stops the generator" "*l 0.15 vgs 0.90 gds is not a number ('nan')*" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps nan.txt] nan]
}
harness::test_error "a missing value from ngspice stops the generator" "*point 45 has 25 values*" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps short.txt] {{}}]
}
harness::test_error "a sweep with one point more stops the generator" "*has 92 sweep points, expected 91" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps long.txt] "" 3 92]
}
harness::test_error "a sweep with one point fewer stops the generator" "*has 90 sweep points, expected 91" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps fewer.txt] "" 3 90]
}
harness::test_error "a zero Id stops the generator" "*l 0.15 vgs 0.90: id 0 or gds 1e-6 is not positive" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps zero.txt] 0 1]
}
harness::test_error "a zero gds stops the generator" "*l 0.15 vgs 0.90: id 1e-6 or gds 0 is not positive" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps zero_gds.txt] 0 3]
}

# The scale must sit within 1 uV of the grid point.
harness::test_error "a sweep point 100 uV off the grid stops the generator" "*point 45 is at 0.9001 V, expected 0.90" {
    gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps off.txt] 0.9001 0]
}
harness::test "a sweep point 0.5 uV off the grid is taken" {
    set rows [gmid::rows nfet_01v8 [write_gmid_sweep [file join $sweeps near.txt] 0.9000005 0]]
    expr {[lindex $rows 45 1] eq "0.90"}
}
harness::test_error "a missing sweep file stops the generator" "*ngspice wrote no *none.txt*" {
    gmid::rows nfet_01v8 [file join $sweeps none.txt]
}

# ==============================================================================
# Generation against a stand-in ngspice
# ==============================================================================

# tests/cases/gmid/ngspice answers the sweep deck from a closed-form device,
# so the generator runs without the simulator or the kit's models.
set fake [file join [harness::scratch] gmid_fake]
file mkdir [file join $fake bin] [file join $fake empty] [file join $fake pdk sky130A libs.tech combined]
file copy -force [file join $harness::root tests cases gmid ngspice] [file join $fake bin ngspice]
file attributes [file join $fake bin ngspice] -permissions 0755
close [open [file join $fake pdk $gmid::library] w]

proc gmid_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Id and gm of the stand-in device at one point, as it computes them
proc fake_device {threshold width length vgs} {
    set slope [expr {2 * 1.3 * 0.0259}]
    set x [expr {($vgs - $threshold) / $slope}]
    set f [expr {log(1 + exp($x))}]
    set scale [expr {2e-6 * $width / $length}]
    return [list [expr {$scale * $f * $f}] [expr {$scale * 2 * $f / (1 + exp(-$x)) / $slope}]]
}

# Runs gmid::generate into a fresh table folder with the stand-in first on
# PATH; returns {result tables_folder runs_folder}, or the error.
set fake_count 0
proc fake_generate {mode {only ""} {path ""} {pdk ""}} {
    global fake fake_count env
    incr fake_count
    set tables [file join $fake tables$fake_count]
    set runs [file join $fake runs$fake_count]
    set saved_path $env(PATH)
    set saved_pdk [array get env PDK_ROOT]
    set saved_folder $gmid::folder
    set env(PATH) [expr {$path eq "" ? "[file join $fake bin]:$env(PATH)" : $path}]
    set env(PDK_ROOT) [expr {$pdk eq "" ? [file join $fake pdk] : $pdk}]
    set env(FAKE_NGSPICE) $mode
    set env(FAKE_NGSPICE_ONLY) $only
    set gmid::folder $tables
    try {
        set result [gmid::generate $runs "tclsh model/gmid.tcl generate RUNS"]
    } finally {
        set env(PATH) $saved_path
        unset env(FAKE_NGSPICE) env(FAKE_NGSPICE_ONLY) env(PDK_ROOT)
        array set env $saved_pdk
        set gmid::folder $saved_folder
        gmid::forget
    }
    return [list $result $tables $runs]
}

set generated {}
set fake_tables [file join $fake none]
set fake_runs [file join $fake none]
harness::test "generate writes one table per device and corner table" {
    lassign [fake_generate good] generated fake_tables fake_runs
    set files [lsort [lmap file [glob -nocomplain -directory $fake_tables *.tbl] {file tail $file}]]
    expr {[llength $generated] == 6 && $files eq [lsort {
        nfet_01v8_tt.tbl nfet_01v8_ss_cold_low.tbl nfet_01v8_ff_hot.tbl
        pfet_01v8_tt.tbl pfet_01v8_ss_cold_low.tbl pfet_01v8_ff_hot.tbl}]}
}
set gmid::folder $fake_tables
foreach device [dict keys $gmid::devices] {
    foreach corner [dict keys $gmid::corners] {
        harness::test "the generated $device table of $corner loads on the full grid" {
            lassign [gmid::load $device $corner] lengths grid
            expr {$lengths eq $gmid::lengths && [llength $grid] == $gmid::steps + 1
                  && [lindex $grid 0] eq "0.00" && [lindex $grid end] eq "1.80"}
        }
    }
}
harness::test "the generated header names the command and the corners of the table" {
    set channel [open [file join $fake_tables pfet_01v8_ff_hot.tbl]]
    set head [read $channel 800]
    close $channel
    expr {[string match "*# generated by model/gmid.tcl: tclsh model/gmid.tcl generate RUNS*" $head]
          && [string match "*# corners ff_hot_high ff_hot_low*" $head]
          && [string match "*# library \$PDK_ROOT/$gmid::library ff, 125 C*" $head]
          && ![string match "*PDK_ROOT=*" $head]}
}

# Thresholds of the stand-in: 0.45 V at tt, 0.55 V at ss
foreach {device corner threshold length vgs} {
    nfet_01v8 tt          0.45 0.5  0.90
    pfet_01v8 ss_cold_low 0.55 2    1.20
    nfet_01v8 ss_cold_low 0.55 0.15 0.60
} {
    harness::test "the generated $device table of $corner holds the sweep's gm/Id and Id/W at l $length, vgs $vgs" {
        lassign [fake_device $threshold 5 $length $vgs] id gm
        set gm_id [gmid::lookup $device $corner $length vgs $vgs gm_id]
        set id_w [gmid::lookup $device $corner $length vgs $vgs id_w]
        expr {abs($gm_id / ($gm / $id) - 1) < 1e-4 && abs($id_w / ($id / 5) - 1) < 1e-4}
    }
}
harness::test "each sweep ran in its own folder with the kit's ngspice settings" {
    set good 1
    foreach item $generated {
        set run [file join $fake_runs [join $item _]]
        if {![file exists [file join $run .spiceinit]] || ![file exists [file join $run sweep.txt]]
            || ![string match "*end of sweep*" [gmid_text [file join $run run.out]]]} {
            set good 0
        }
    }
    set good
}

foreach {mode only pattern} {
    exit  ""   "*ngspice failed on nfet_01v8 tt, see *run.out"
    quiet ""   "*ngspice failed on nfet_01v8 tt, see *run.out"
    short ""   "*sweep.txt has 90 sweep points, expected 91"
    exit  pfet "*ngspice failed on pfet_01v8 tt, see *run.out"
} {
    set label [expr {$only eq "" ? $mode : "$mode on the pfet only"}]
    harness::test_error "a stand-in ngspice that fails ($label) stops generate and writes no table" $pattern {
        try {
            fake_generate $mode $only
        } finally {
            if {[llength [glob -nocomplain -directory [file join $fake tables$fake_count] *.tbl]]} {
                error "tables written"
            }
        }
    }
}
harness::test "a failed run of a batch leaves its other runs finished and listed" {
    catch {fake_generate exit}
    set outs [lmap table {tt ss_cold_low ff_hot} {
        file exists [file join $fake runs$fake_count nfet_01v8_$table run.out]
    }]
    expr {$outs eq {1 1 1}}
}
harness::test_error "generate without ngspice on PATH fails" "*ngspice did not start on nfet_01v8 tt*" {
    fake_generate good "" [file join $fake empty]
}
harness::test_error "generate without the kit's library fails" "*missing library *empty/$gmid::library" {
    fake_generate good "" "" [file join $fake empty]
}

# ==============================================================================
# Committed tables
# ==============================================================================

use_gmid_folder $gmid_tables

harness::test "corners match the locked corners of signoff/primitives.limits.toml" {
    set channel [open [file join $harness::root signoff primitives.limits.toml]]
    set text [read $channel]
    close $channel
    set locked [lmap block [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] {
        if {![regexp {^\s*name\s*=\s*"([^"]+)"[^\[]*process\s*=\s*"([^"]+)"[^\[]*temp\s*=\s*(-?[0-9.]+)} $block -> name process temp]} {
            continue
        }
        list $name $process $temp
    }]
    set ours [lmap {name corner} $gmid::corners {
        list $name [dict get $corner process] [dict get $corner temp]
    }]
    expr {[llength $locked] == 4 && $locked eq $ours}
}
foreach device [dict keys $gmid::devices] {
    foreach corner [dict keys $gmid::corners] {
        harness::test "table of $device at $corner loads and names its generator" {
            set channel [open [gmid::path $device $corner]]
            set head [read $channel 400]
            close $channel
            lassign [gmid::load $device $corner] lengths grid
            expr {[string match "*generated by model/gmid.tcl: tclsh model/gmid.tcl generate*" $head]
                  && ![string match "*PDK_ROOT=*" $head]
                  && $lengths eq $gmid::lengths && [llength $grid] == $gmid::steps + 1}
        }
    }
}

# ==============================================================================
# Second simulation
# ==============================================================================

# One nfet and one pfet of the table size, 5 mV either side of a table point.
# Id comes from the drain source and gm from the central difference, not from
# the device vectors that the tables are built from.
set second [file join [harness::scratch] gmid_second]
file mkdir $second
set channel [open [file join $second .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
close $channel
set channel [open [file join $second check.sp] w]
puts $channel "gm/Id table check, nfet and pfet w 5 l 0.5, tt 27 C
.lib [gmid::kit] tt
.temp 27
vdn dn 0 0.9
vgn gn 0 0.7
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
vdp dp 0 -0.9
vgp gp 0 -0.9
xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
.control
set num_threads=1
foreach step -0.005 0 0.005
  alter vgn = 0.7 + \$step
  alter vgp = -0.9 - \$step
  op
  print -i(vdn) i(vdp)
end
echo end of check
.endc
.end"
close $channel

set here [pwd]
cd $second
set code [catch {exec ngspice -b check.sp 2>@1} listing]
cd $here

harness::test "second simulation of one nfet and one pfet matches the tt tables" {
    if {$code || ![regexp -line {^end of check$} $listing]} {
        error "ngspice failed: [lindex [split $listing \n] end]"
    }
    set nfet {}
    set pfet {}
    foreach line [split $listing \n] {
        if {[regexp {^-i\(vdn\) = (\S+)} $line -> value]} {
            lappend nfet [gmid::number "nfet id" $value]
        }
        if {[regexp {^i\(vdp\) = (\S+)} $line -> value]} {
            lappend pfet [gmid::number "pfet id" $value]
        }
    }
    if {[llength $nfet] != 3 || [llength $pfet] != 3} {
        error "ngspice printed [llength $nfet] nfet and [llength $pfet] pfet currents"
    }
    set report {}
    set good 1
    foreach device {nfet_01v8 pfet_01v8} currents [list $nfet $pfet] vgs {0.7 0.9} {
        lassign $currents low id high
        set id_w [expr {$id / 5.0}]
        set gm_id [expr {($high - $low) / 0.01 / $id}]
        set table_id_w [gmid::lookup $device tt 0.5 vgs $vgs id_w]
        set table_gm_id [gmid::lookup $device tt 0.5 vgs $vgs gm_id]
        set id_error [expr {$id_w / $table_id_w - 1}]
        set gm_error [expr {$gm_id / $table_gm_id - 1}]
        append report [format "  %s |vgs| %.2f: id_w %.4g table %.4g (%+.3f %%), gm_id %.4g table %.4g (%+.3f %%)\n" \
            $device $vgs $id_w $table_id_w [expr {100 * $id_error}] $gm_id $table_gm_id [expr {100 * $gm_error}]]
        if {abs($id_error) > 0.005 || abs($gm_error) > 0.02} {
            set good 0
        }
    }
    puts -nonewline $report
    set good
}
