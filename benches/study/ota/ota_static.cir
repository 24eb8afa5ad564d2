* ------------------------------------------------------------------------------
* ota_static.cir : static figures and headroom of the OTA
* ------------------------------------------------------------------------------

* The deck that includes this file sets vdd and the corner, and places the
* candidate as Xdut on vdda and its bias as Xbias on vddb, with the pins used
* here. The loop-gain copies are in ota_loop.cir, because their servos slowed
* every point of the DC sweeps here.

* ==============================================================================
* Supplies and inputs
* ==============================================================================

.param vicm=0.3 vhold=0.9

* The bias stand-in has its own supply so that its current is counted apart.
Vdd    vdda  0    {vdd}
Vddb   vddb  0    {vdd}
Vss    vss   0    0

Vicm   cm    0    {vicm}
Vid    id    0    0
Einp   inp   cm   id 0  0.5
Einn   innx  cm   id 0 -0.5
Vcin   inn   innx dc 0 ac 0

* i(Vout) is the current the OTA sources into its output.
Vout   out   0    dc {vhold} ac 0

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set rndseed=1
save all @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xin1.msky130_fd_pr__pfet_01v8[id]

* operating point
op
let i_ota      = -i(vdd)
let i_bias     = -i(vddb)
let i_total    = i_ota + i_bias
let i_offset   = i(vout)
let tail_vsd   = v(vdda) - v(xdut.tail)
let tail_vdsat = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = tail_vsd - tail_vdsat
let gm_in1     = @m.xdut.xin1.msky130_fd_pr__pfet_01v8[gm]
let id_in1     = abs(@m.xdut.xin1.msky130_fd_pr__pfet_01v8[id])
let v_fold1    = v(xdut.fold1)
let v_diode    = v(xdut.diode)
echo "i_ota = $&i_ota"
echo "i_bias = $&i_bias"
echo "i_total = $&i_total"
echo "i_offset = $&i_offset"
echo "tail_vsd = $&tail_vsd"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin = $&tail_margin"
echo "gm_in1 = $&gm_in1"
echo "id_in1 = $&id_in1"
echo "v_fold1 = $&v_fold1"
echo "v_diode = $&v_diode"

* output current against the differential input
dc vid -0.5 0.5 1m
let iout  = i(vout)
let slope = deriv(iout)
meas dc gm        find slope at=0
meas dc io_source max  iout
meas dc io_sink   min  iout
let io_sink_abs = abs(io_sink)
echo "gm = $&gm"
set gm_zero = "$&gm"
echo "io_source = $&io_source"
echo "io_sink = $&io_sink_abs"

* output conductance and gain along the output range
dc vout 0.4 1.5 5m
let gout = -deriv(i(vout))
meas dc gout_mid  find gout at=0.9
meas dc gout_low  find gout at=0.55
meas dc gout_high find gout at=1.25
let gain_db      = db($gm_zero / gout_mid)
let gain_low_db  = db($gm_zero / gout_low)
let gain_high_db = db($gm_zero / gout_high)
echo "gain_db = $&gain_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"

* tail headroom against the input common mode
dc vicm 0 1.2 5m
let margin = v(vdda) - v(xdut.tail) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
meas dc margin_vicm find margin at=0.3
meas dc vicm_top when margin=0.05 fall=1
echo "margin_vicm = $&margin_vicm"
echo "vicm_top = $&vicm_top"

* input and output capacitance of Xdut at 10 MHz, the other node held
alter @vcin[acmag] = 1
ac lin 1 10meg 10meg
let cin = -imag(i(vcin)) / (2 * pi * 10meg)
echo "cin = $&cin"
alter @vcin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 10meg 10meg
let cout = -imag(i(vout)) / (2 * pi * 10meg)
echo "cout = $&cout"
alter @vout[acmag] = 0

echo "end of figures"
.endc
