# ------------------------------------------------------------------------------
# drawn_rows.tcl : mirror fill and decap rows drawn and extracted
# ------------------------------------------------------------------------------
package require wigsettle

lassign $::argv folder
if {$folder eq ""} {
    error "usage: drawn_rows.tcl OUTPUT_FOLDER"
}
file mkdir $folder
cd $folder

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set cases [list \
    mirror_fill_p   [list mirror type $pfet w 2 l 0.5 ratio {1} fill 2 gate g source vdd drains {d}] \
    mirror_fill_n   [list mirror type $nfet w 1 l 0.5 ratio {1 1} fill 1 gate g source vss drains {da db}] \
    mirror_fill_0   [list mirror type $nfet w 1 l 0.5 ratio {1 1} fill 0 gate g source vss drains {da db}] \
    mirror_plain    [list mirror type $nfet w 1 l 0.5 ratio {1 1} gate g source vss drains {da db}] \
    decap_p         [list decap type $pfet w 2 l 1 fingers 5 gate g rail vdd] \
    decap_n         [list decap type $nfet w 1 l 0.5 fingers 3 gate g rail vss] \
]

# Each row gets a port on every net it returns, as the sample cells have
# them, and is extracted flat to NAME.spice.
drc off
foreach {name call} $cases {
    load $name -silent
    set result [wigsettle::[lindex $call 0] {*}[lrange $call 1 end]]
    set done {}
    dict for {key terminal} [dict get $result terminals] {
        set net [dict get $terminal net]
        if {$net ni $done} {
            lappend done $net
            wigsettle::pin $net [dict get $terminal layer] [dict get $terminal box]
        }
    }
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set nets [lsort [lmap {key terminal} [dict get $result terminals] {dict get $terminal net}]]
    puts "ROW $name fingers=[dict get $result fingers] ring=[dict get $result terminals ring net]\
        nets=[lsort -unique $nets]"
}
