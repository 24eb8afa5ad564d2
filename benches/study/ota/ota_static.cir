* ------------------------------------------------------------------------------
* ota_static.cir : static figures, headroom and loop gain of the OTA
* ------------------------------------------------------------------------------

* The deck that includes this file sets vdd and the corner, and places the
* candidate as Xdut on vdda, as Xinteg on vddi and as Xsample on vdds, and its
* bias as Xbias on vddb, with the pins used here.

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
Einn   inn   cm   id 0 -0.5

* i(Vout) is the current the OTA sources into its output.
Vout   out   0    {vhold}

* ==============================================================================
* Loop gain with the integrator's load in each phase
* ==============================================================================

.param c1=0.5p co=2p cn=1p cp=0.2p cl=0.2p

* Every copy has its own supply so that the quiescent current of Xdut is
* read alone.
Vddi   vddi  0    {vdd}
Vdds   vdds  0    {vdd}
Vcml   cml   0    {vicm}

* A slow servo on the positive input holds each output at vhold. Its 1 F
* capacitor keeps it out of the loop above a few hertz.
Ginteg srvi  0    outi hold 1u
Csrvi  srvi  0    1
Rsrvi  srvi  0    1e12
Einteg ini   cml  srvi 0    1
Gsamp  srvs  0    outs hold 1u
Csrvs  srvs  0    1
Rsrvs  srvs  0    1e12
Esamp  ins   cml  srvs 0    1
Vhold  hold  0    {vhold}

* integration phase: C1 and Cp at the summing node, Cl at the output
Ccoi   outi  fbi  {co}
Cfbi   fbi   0    {c1 + cp}
Cli    outi  0    {cl}
Rfbi   fbi   cml  1e12
Vtesti nni   fbi  dc 0 ac 1

* sampling phase: Cp at the summing node, Cl and Cn at the output
Ccos   outs  fbs  {co}
Cfbs   fbs   0    {cp}
Cls    outs  0    {cl + cn}
Rfbs   fbs   cml  1e12
Vtests nns   fbs  dc 0 ac 1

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

* loop gain, -v(fb)/v(inn) around each loop
ac dec 50 1k 10g
let loop_i  = -v(fbi) / v(nni)
let loop_s  = -v(fbs) / v(nns)
let mag_i   = db(loop_i)
let mag_s   = db(loop_s)
let phase_i = 180 / pi * cph(loop_i)
let phase_s = 180 / pi * cph(loop_s)
meas ac ugf_i   when mag_i=0 fall=1
meas ac ugf_s   when mag_s=0 fall=1
meas ac phase_ugf_i find phase_i when mag_i=0 fall=1
meas ac phase_ugf_s find phase_s when mag_s=0 fall=1
let pm_i = 180 + phase_ugf_i
let pm_s = 180 + phase_ugf_s
echo "ugf_i = $&ugf_i"
echo "ugf_s = $&ugf_s"
echo "pm_i = $&pm_i"
echo "pm_s = $&pm_s"

echo "end of figures"
.endc
