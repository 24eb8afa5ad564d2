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

# A full sweep file of the generator's shape, with one value replaced.
proc write_gmid_sweep {file {replace ""}} {
    set columns [expr {1 + 5 * [llength $gmid::lengths]}]
    set lines [list [join [lrepeat $columns name]]]
    for {set step 0} {$step <= $gmid::steps} {incr step} {
        set line [concat [expr {$gmid::vgs_end * $step / double($gmid::steps)}] [lrepeat [expr {$columns - 1}] 1e-6]]
        if {$step == 45 && $replace ne ""} {
            set line [lreplace $line 3 3 {*}$replace]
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
harness::test_error "a missing sweep file stops the generator" "*ngspice wrote no *none.txt*" {
    gmid::rows nfet_01v8 [file join $sweeps none.txt]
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
