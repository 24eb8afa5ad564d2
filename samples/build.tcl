# ------------------------------------------------------------------------------
# build.tcl : draws one sample cell and writes mag, gds and lef
# ------------------------------------------------------------------------------
package require wigsettle

lassign $::argv name out table
if {$name eq "" || $out eq ""} {
    error "usage: build.tcl CELL OUTPUT_FOLDER \[SAMPLE_TABLE\]"
}
source [file join $::wigsettle_root samples samples.tcl]
if {$table ne ""} {
    source $table
}

drc off
load $name -silent
set result [samples::draw $name]

# pins, in the order of the schematic's port list
foreach {key terminal} [dict get $result terminals] {
    dict with terminal {
        if {![info exists seen($net)]} {
            set seen($net) 1
            wigsettle::pin $net $layer $box
        }
    }
}

foreach folder {mag gds lef} {
    file mkdir [file join $out $folder]
}

# Magic names the cell after the path it is saved to, so save from inside
set home [pwd]
cd [file join $out mag]
select top cell
save $name
gds write [file join .. gds $name.gds]
lef write [file join .. lef $name] -hide
cd $home
