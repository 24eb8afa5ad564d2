Pad clamp diode currents, ff 125 C
* ------------------------------------------------------------------------------
* clamp_diode.sp : pad clamp currents, libs.tech library
* ------------------------------------------------------------------------------

* The combined library's diode_pd2nw_05v5 gives wrong branch currents in
* ngspice-45, so this deck loads the kit's libs.tech/ngspice library. Areas
* are in um2 and perimeters in um, because the library sets scale=1u.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.temp 125

* pad 1.8 V over a 1.62 V well
Vpad_fwd   pad_fwd   0 1.8
Vwell_fwd  well_fwd  0 1.62
Dclamp_fwd pad_fwd well_fwd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=45

* pad at ground under a 1.98 V well
Vpad_rev   pad_rev   0 0
Vwell_rev  well_rev  0 1.98
Dclamp_rev pad_rev well_rev sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=45

* least clamp, forward
Vpad_min   pad_min   0 1.8
Vwell_min  well_min  0 1.62
Dclamp_min pad_min well_min sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4

* area and perimeter in m, as the review first gave them
Vpad_si    pad_si    0 1.8
Vwell_si   well_si   0 1.62
Dclamp_si  pad_si well_si sky130_fd_pr__diode_pd2nw_05v5 area=4e-12 perim=8e-6

.control
set num_threads=1
op
let forward_50um2_na  = -i(Vpad_fwd) * 1e9
let reverse_50um2_na  = i(Vpad_rev) * 1e9
let forward_1um2_na   = -i(Vpad_min) * 1e9
let forward_si_fa     = -i(Vpad_si) * 1e15
print forward_50um2_na reverse_50um2_na forward_1um2_na forward_si_fa
.endc
.end
