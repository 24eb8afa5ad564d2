summing node charge through the off S4 and S5, ff 125 C
* ------------------------------------------------------------------------------
* summing_node.sp : charge lost through off S4 and S5, ff
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

* runs, in the order listed
.control
set num_threads=1
set rndseed=1
set corner   = ff125
set labels   = ( vdd1v98 vdd1v62 )
set supplies = ( 1.98    1.62 )
set bracket_1fc
.endc

.include summing_node.cir
.end
