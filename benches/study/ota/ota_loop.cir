* ------------------------------------------------------------------------------
* ota_loop.cir : loop gain of the OTA in each integrator phase
* ------------------------------------------------------------------------------

* The deck that includes this file sets vdd and the corner, and places the
* candidate as Xinteg on vddi and as Xsample on vdds, and its bias as Xbias on
* vddb, with the pins used here.

.param vicm=0.3 vhold=0.9
.param c1=0.5p co=2p cn=1p cp=0.2p cl=0.2p

* ==============================================================================
* Supplies
* ==============================================================================

Vddb   vddb  0    {vdd}
Vddi   vddi  0    {vdd}
Vdds   vdds  0    {vdd}
Vss    vss   0    0
Vcml   cml   0    {vicm}

* ==============================================================================
* Output servos
* ==============================================================================

* A slow servo on the positive input holds each output at vhold. Its 1 F
* capacitor keeps it out of the loop above a few hertz.
Ginteg srvi  0    outi hold 1u
Csrvi  srvi  0    1
Rsrvi  srvi  0    1e12
Binteg ini   0    V = v(cml) + max(-0.2, min(0.2, v(srvi)))
Gsamp  srvs  0    outs hold 1u
Csrvs  srvs  0    1
Rsrvs  srvs  0    1e12
Bsamp  ins   0    V = v(cml) + max(-0.2, min(0.2, v(srvs)))
Vhold  hold  0    {vhold}

* The servo loop has a gain of 1e6 at DC, and an unbounded servo let the
* operating point settle with a positive input at kilovolts. The servo moves
* its input by at most 0.2 V, and the solution starts with every loop node at
* its target.
.nodeset v(ini)=0.3 v(ins)=0.3 v(srvi)=0 v(srvs)=0
.nodeset v(outi)=0.9 v(outs)=0.9 v(fbi)=0.3 v(fbs)=0.3 v(nni)=0.3 v(nns)=0.3

* ==============================================================================
* Loads
* ==============================================================================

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
op
let out_integ  = v(outi)
let out_sample = v(outs)
echo "out_integ = $&out_integ"
echo "out_sample = $&out_sample"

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
