summing node charge through the off S4 and S5, tt 27 C
* ------------------------------------------------------------------------------
* summing_node_tt.sp : charge lost through off S4 and S5, tt
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* runs, in the order listed
.control
set num_threads=1
set rndseed=1
set corner   = tt27
set labels   = ( vdd1v80 )
set supplies = ( 1.8 )
.endc

.include summing_node.cir
.end
