* ------------------------------------------------------------------------------
* summing_node.cir : forced summing-node steps and their charge counts
* ------------------------------------------------------------------------------

* ==============================================================================
* Integrator values
* ==============================================================================

.param c1=0.5p co=2p cn=1p cp=0.2p cl=0.2p
.param vo_start=1.25 vcn_start=0.4 vin=1.4 vref=0.4

* equivalent loads at the summing node and the jumps at the phase start
.param ceq_s  = {cp + (cl + cn)*(1 + cp/co)}
.param ceq_i  = {cp + c1 + cl*(1 + (cp + c1)/co)}
.param jump_p1 = {-cn*(vo_start - vcn_start)/ceq_s}
.param jump_p2 = {(1 + cl/co)*c1*(vref - vin)/ceq_i}

* ==============================================================================
* Return toward vicm
* ==============================================================================

* per_phase=0 takes one fixed load and time constant for both steps, and
* per_phase=1 takes ceq_s and ceq_i with tau = Ceq/gm.
.param io=80u gm=0.6m ceq_fixed=0.6p tau_fixed=2n per_phase=0
.param ceq_p1 = {per_phase ? ceq_s : ceq_fixed}
.param ceq_p2 = {per_phase ? ceq_i : ceq_fixed}
.param tau_p1 = {per_phase ? ceq_s/gm : tau_fixed}
.param tau_p2 = {per_phase ? ceq_i/gm : tau_fixed}

* Linear edge, slewing at io/Ceq, then exponential settling from the error at
* which the slew rate equals error/tau, so the slope is continuous.
.func slew_time(jump, rate, tau) = {max(0, (abs(jump) - rate*tau)/rate)}
.func node_error(t, jump, rate, tau, edge) = {
+   t < 0 ? 0 :
+   t < edge ? jump*t/edge :
+   t - edge < slew_time(jump, rate, tau) ? sgn(jump)*(abs(jump) - rate*(t - edge)) :
+   sgn(jump)*min(abs(jump), rate*tau)*exp(-(t - edge - slew_time(jump, rate, tau))/tau)}

* ==============================================================================
* Timing and supply
* ==============================================================================

.param vdd=1.98 ramp=10n t_step=20n phase=24n edge=100p

* The corner at t_step puts a time point exactly on the start of the step.
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {t_step} {vdd})
Vss vss 0 0

Vvicm300 vicm300 0 0.3
Vvicm400 vicm400 0 0.4
Vvicm500 vicm500 0 0.5

* ==============================================================================
* Switches
* ==============================================================================

* One 1 um finger with its own end diffusions on both sides (0.29 um long).
* Shared diffusions in a drawn row are smaller, so the junction share here is
* an upper bound.
.subckt finger far near gate vss
X1 far gate near vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt switch_w1 far near gate vss
X1 far near gate vss finger
.ends

.subckt switch_w2 far near gate vss
X1 far near gate vss finger
X2 far near gate vss finger
.ends

.subckt switch_w5 far near gate vss
X1 far near gate vss finger
X2 far near gate vss finger
X3 far near gate vss finger
X4 far near gate vss finger
X5 far near gate vss finger
.ends

.subckt switch_w10 far near gate vss
X1  far near gate vss finger
X2  far near gate vss finger
X3  far near gate vss finger
X4  far near gate vss finger
X5  far near gate vss finger
X6  far near gate vss finger
X7  far near gate vss finger
X8  far near gate vss finger
X9  far near gate vss finger
X10 far near gate vss finger
.ends

* one device of the full width, for the comparison with repeated fingers
.subckt switch_wide far near gate vss width=1
X1 far gate near vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width}
+  pd={2*(width + 0.29)} ps={2*(width + 0.29)}
.ends

* clock inverter with its input high, so the switch gate sits at 0 V
.subckt gate_low gate vdd vss
XP gate vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN gate vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* Charge counter of 1 fF, so that its voltage reads fC, counting from t_step.
* The solver integrates it with the same formula as the device charges, so
* the charge that flows back on the return cancels exactly, which integ() on
* the saved points does not achieve.
.subckt charge in out
Vin  in out 0
Bq   0 q I = time >= t_step ? i(Vin) : 0
Cq   q 0 1f
Rq   q 0 1e15
.ends

* Off switch of each width between the forced node and vicm. The node side
* counts the charge out of the node, the far side the channel charge from vicm.
.subckt bank node vicm vdd vss
Xnear1  node   near1  charge
Xfar1   vicm   far1   charge
Xgate1  gate1  vdd    vss    gate_low
Xw1     far1   near1  gate1  vss switch_w1

Xnear2  node   near2  charge
Xfar2   vicm   far2   charge
Xgate2  gate2  vdd    vss    gate_low
Xw2     far2   near2  gate2  vss switch_w2

Xnear5  node   near5  charge
Xfar5   vicm   far5   charge
Xgate5  gate5  vdd    vss    gate_low
Xw5     far5   near5  gate5  vss switch_w5

Xnear10 node   near10 charge
Xfar10  vicm   far10  charge
Xgate10 gate10 vdd    vss    gate_low
Xw10    far10  near10 gate10 vss switch_w10
.ends

.subckt wide_bank node vicm vdd vss
Xnear2  node   near2  charge
Xgate2  gate2  vdd    vss    gate_low
Xw2     vicm   near2  gate2  vss switch_wide width=2

Xnear5  node   near5  charge
Xgate5  gate5  vdd    vss    gate_low
Xw5     vicm   near5  gate5  vss switch_wide width=5

Xnear10 node   near10 charge
Xgate10 gate10 vdd    vss    gate_low
Xw10    vicm   near10 gate10 vss switch_wide width=10
.ends

* ==============================================================================
* Forced nodes
* ==============================================================================

* p1 step, off S5 from the summing node to C1 right plate (vicm through S4)
Bp1_300 node_p1_300 0 V = 0.3 + node_error(time - t_step, jump_p1, io/ceq_p1, tau_p1, edge)
Bp1_400 node_p1_400 0 V = 0.4 + node_error(time - t_step, jump_p1, io/ceq_p1, tau_p1, edge)
Bp1_500 node_p1_500 0 V = 0.5 + node_error(time - t_step, jump_p1, io/ceq_p1, tau_p1, edge)
Xp1_300 node_p1_300 vicm300 vdd vss bank
Xp1_400 node_p1_400 vicm400 vdd vss bank
Xp1_500 node_p1_500 vicm500 vdd vss bank

* p2 step, off S4 from the joined node to vicm
Bp2_300 node_p2_300 0 V = 0.3 + node_error(time - t_step, jump_p2, io/ceq_p2, tau_p2, edge)
Bp2_400 node_p2_400 0 V = 0.4 + node_error(time - t_step, jump_p2, io/ceq_p2, tau_p2, edge)
Bp2_500 node_p2_500 0 V = 0.5 + node_error(time - t_step, jump_p2, io/ceq_p2, tau_p2, edge)
Xp2_300 node_p2_300 vicm300 vdd vss bank
Xp2_400 node_p2_400 vicm400 vdd vss bank
Xp2_500 node_p2_500 vicm500 vdd vss bank

* single wide devices on the vicm = 0.3 V nodes
Xwide_p1_300 node_p1_300 vicm300 vdd vss wide_bank
Xwide_p2_300 node_p2_300 vicm300 vdd vss wide_bank

* ==============================================================================
* DC probe
* ==============================================================================

* One finger with its node side swept (gate and bulk at 0 V) and one with its
* gate swept (node side at 0 V), both with the far side at 0.3 V.
Vprobe       probe_node 0 0
Vprobe_far   vicm300 probe_far 0
Xprobe       probe_far probe_node 0 vss finger

Vprobe_gate  probe_gate 0 0
Vprobe_gfar  vicm300 probe_gfar 0
Xprobe_gate  probe_gfar vss probe_gate vss finger

* ==============================================================================
* Measurements
* ==============================================================================

* Gear integration, because trapezoidal rings on the 100 ps edges.
.options method=gear abstol=1e-15

.csparam t_step   = {t_step}
.csparam t_end    = {t_step + phase}
.csparam phase    = {phase}
.csparam node_min = {0.3 + jump_p1}

.control

* probe with its node side from -0.3 V to 0.3 V in 1 mV steps
dc Vprobe -0.3 0.3 1m
let at_min   = floor((node_min + 0.3)/1m + 0.5)
let i_far    = i(Vprobe_far) - i(Vprobe_far)[600]
let i_off    = i_far[300]
let i_peak   = i_far[at_min]
let i_upper  = i_far[at_min + 10]
let i_lower  = i_far[at_min - 10]
let probe_node_min_mv   = node_min*1e3
let probe_i_off_pa      = i_off*1e12
let probe_i_peak_na     = i_peak*1e9
let probe_i_node_na     = i(Vprobe)[at_min]*1e9
let probe_gain          = i_peak/i_off
let probe_efold_mv      = 20/ln(i_lower/i_upper)
let probe_efold_mean_mv = -node_min/ln(probe_gain)*1e3
echo "{$corner}_probe_node_min_mv = $&probe_node_min_mv"
echo "{$corner}_probe_i_off_pa = $&probe_i_off_pa"
echo "{$corner}_probe_i_peak_na = $&probe_i_peak_na"
echo "{$corner}_probe_i_node_na = $&probe_i_node_na"
echo "{$corner}_probe_gain = $&probe_gain"
echo "{$corner}_probe_efold_mv = $&probe_efold_mv"
echo "{$corner}_probe_efold_mean_mv = $&probe_efold_mean_mv"

* probe with its gate from 0 V to 0.3 V and its node side at 0 V
dc Vprobe_gate 0 0.3 1m
let i_gate = i(Vprobe_gfar)
let probe_gate_gain     = i_gate[floor(-node_min/1m + 0.5)]/i_gate[0]
let probe_gate_efold_mv = -node_min/ln(probe_gate_gain)*1e3
echo "{$corner}_probe_gate_gain = $&probe_gate_gain"
echo "{$corner}_probe_gate_efold_mv = $&probe_gate_efold_mv"

* Steps of each run. The far side count loses its steady junction leakage,
* read at t_step where the channel carries nothing, so that it holds the
* channel charge alone.
set run = 1
foreach label $labels
    alterparam vdd=$supplies[$run]
    alterparam per_phase=$per_phase[$run]
    reset
    tran 10p $&t_end $&t_step 10p
    let last = length(time) - 1

    foreach step p1 p2
        foreach vicm 300 400 500
            let node = v(node_{$step}_{$vicm})
            let node_min_mv = vecmin(node)*1e3
            let below = integ(node lt 0)
            let below_ns = below[last]*1e9
            echo "{$corner}_{$label}_node_min_{$step}_vicm{$vicm}_mv = $&node_min_mv"
            echo "{$corner}_{$label}_below_ground_{$step}_vicm{$vicm}_ns = $&below_ns"
            foreach width 1 2 5 10
                let q_node_fc = -v(x{$step}_{$vicm}.xnear{$width}.q)[last]
                let leak = i(v.x{$step}_{$vicm}.xfar{$width}.vin)[0]
                let q_channel_fc = v(x{$step}_{$vicm}.xfar{$width}.q)[last] - leak*phase*1e15
                echo "{$corner}_{$label}_q_node_{$step}_vicm{$vicm}_w{$width}_fc = $&q_node_fc"
                echo "{$corner}_{$label}_q_channel_{$step}_vicm{$vicm}_w{$width}_fc = $&q_channel_fc"
            end
        end
        foreach width 2 5 10
            let q_node_fc = -v(xwide_{$step}_300.xnear{$width}.q)[last]
            echo "{$corner}_{$label}_q_node_wide_{$step}_vicm300_w{$width}_fc = $&q_node_fc"
        end
    end

    let next = $run + 1
    set run = "$&next"
end
.endc
