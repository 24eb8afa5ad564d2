res_xhigh_po against temperature
* ------------------------------------------------------------------------------
* res_xhigh.sp : one res_xhigh_po at -40, 27 and 125 C
* ------------------------------------------------------------------------------

Vr  nres 0 0.1
Xr  nres 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1

* Every op opens a new plot, so each value is printed at once.
set temp = -40
op
let r_cold_ohm = -v(nres) / i(Vr)
print r_cold_ohm

set temp = 27
op
let r_room_ohm = -v(nres) / i(Vr)
print r_room_ohm

set temp = 125
op
let r_hot_ohm = -v(nres) / i(Vr)
print r_hot_ohm
echo "end of figures"
.endc
.end
