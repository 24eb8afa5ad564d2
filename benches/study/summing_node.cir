* ------------------------------------------------------------------------------
* summing_node.cir : forced summing-node steps and their charge counts
* ------------------------------------------------------------------------------

* ==============================================================================
* Integrator values
* ==============================================================================

.param c1=0.5p co=2p cn=1p cp=0.2p cl=0.2p
.param vo_start=1.25 vcn_start=0.4 vin=1.4 vref=0.4

* equivalent loads of the two phases and the jumps at their start
.param ceq_s   = {cp + (cl + cn)*(1 + cp/co)}
.param ceq_i   = {cp + c1 + cl*(1 + (cp + c1)/co)}
.param jump_p1 = {-cn*(vo_start - vcn_start)/ceq_s}
.param jump_p2 = {(1 + cl/co)*c1*(vref - vin)/ceq_i}

* ==============================================================================
* Return toward vicm
* ==============================================================================

* p1 returns against ceq_s and p2 against ceq_i, with the OTA of the sizing point
.param io=80u gm=0.6m
.param rate_p1 = {io/ceq_s}
.param rate_p2 = {io/ceq_i}
.param tau_p1  = {ceq_s/gm}
.param tau_p2  = {ceq_i/gm}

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

* The count runs for 48 ns, twice the 24 ns phase, so that the node is back at
* vicm within 0.1 uV. At the end of the p1 phase it still lacks 0.26 mV, and
* the charge held on the switch there would read as lost.
.param vdd=1.98 ramp=10n t_step=20n window=48n edge=100p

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

.subckt switch_w20 far near gate vss
X1 far near gate vss switch_w10
X2 far near gate vss switch_w10
.ends

.subckt switch_w40 far near gate vss
X1 far near gate vss switch_w10
X2 far near gate vss switch_w10
X3 far near gate vss switch_w10
X4 far near gate vss switch_w10
.ends

* one device of the full width, for the comparison with 1 um fingers
.subckt switch_single far near gate vss width=1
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

* widths that bracket 1 fC per cycle, node side only
.subckt bank_large node vicm vdd vss
Xnear20 node   near20 charge
Xgate20 gate20 vdd    vss    gate_low
Xw20    vicm   near20 gate20 vss switch_w20

Xnear40 node   near40 charge
Xgate40 gate40 vdd    vss    gate_low
Xw40    vicm   near40 gate40 vss switch_w40
.ends

.subckt bank_single node vicm vdd vss
Xnear2  node   near2  charge
Xgate2  gate2  vdd    vss    gate_low
Xw2     vicm   near2  gate2  vss switch_single width=2

Xnear4  node   near4  charge
Xgate4  gate4  vdd    vss    gate_low
Xw4     vicm   near4  gate4  vss switch_single width=4

Xnear5  node   near5  charge
Xgate5  gate5  vdd    vss    gate_low
Xw5     vicm   near5  gate5  vss switch_single width=5

Xnear10 node   near10 charge
Xgate10 gate10 vdd    vss    gate_low
Xw10    vicm   near10 gate10 vss switch_single width=10
.ends

* ==============================================================================
* Forced nodes
* ==============================================================================

* p1 step, off S5 from the summing node to C1 right plate (vicm through S4)
Bp1_300 node_p1_300 0 V = 0.3 + node_error(time - t_step, jump_p1, rate_p1, tau_p1, edge)
Bp1_400 node_p1_400 0 V = 0.4 + node_error(time - t_step, jump_p1, rate_p1, tau_p1, edge)
Bp1_500 node_p1_500 0 V = 0.5 + node_error(time - t_step, jump_p1, rate_p1, tau_p1, edge)
Xp1_300 node_p1_300 vicm300 vdd vss bank
Xp1_400 node_p1_400 vicm400 vdd vss bank
Xp1_500 node_p1_500 vicm500 vdd vss bank

* p2 step, off S4 from the joined node to vicm
Bp2_300 node_p2_300 0 V = 0.3 + node_error(time - t_step, jump_p2, rate_p2, tau_p2, edge)
Bp2_400 node_p2_400 0 V = 0.4 + node_error(time - t_step, jump_p2, rate_p2, tau_p2, edge)
Bp2_500 node_p2_500 0 V = 0.5 + node_error(time - t_step, jump_p2, rate_p2, tau_p2, edge)
Xp2_300 node_p2_300 vicm300 vdd vss bank
Xp2_400 node_p2_400 vicm400 vdd vss bank
Xp2_500 node_p2_500 vicm500 vdd vss bank

* wider switches and single devices on the vicm = 0.3 V nodes
Xlarge_p1_300  node_p1_300 vicm300 vdd vss bank_large
Xlarge_p2_300  node_p2_300 vicm300 vdd vss bank_large
Xsingle_p1_300 node_p1_300 vicm300 vdd vss bank_single
Xsingle_p2_300 node_p2_300 vicm300 vdd vss bank_single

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

.csparam t_step      = {t_step}
.csparam t_end       = {t_step + window}
.csparam window      = {window}
.csparam node_min_p1 = {0.3 + jump_p1}
.csparam node_min_p2 = {0.3 + jump_p2}
.csparam rate_p1     = {rate_p1}
.csparam rate_p2     = {rate_p2}

.control

* Probe sweeps solve the whole circuit at every point, so they are kept to
* the points that the figures read.
dc Vprobe 0 0.3 0.1
let leak_far  = i(Vprobe_far)[3]
let leak_node = i(Vprobe)[3]
let i_off     = i(Vprobe_far)[0] - leak_far
let i_off_pa  = i_off*1e12
set leak_far  = "$&leak_far"
set leak_node = "$&leak_node"
set i_off     = "$&i_off"
echo "{$corner}_probe_i_off_pa = $&i_off_pa"

* node side near both minima in 1 mV steps
dc Vprobe -0.3 -0.2 1m
let i_far  = i(Vprobe_far) - $leak_far
let i_node = i(Vprobe) - $leak_node
foreach step p1 p2
    let node_min      = node_min_{$step}
    let at_min        = floor((node_min + 0.3)/1m + 0.5)
    let node_min_mv   = node_min*1e3
    let i_peak_na     = i_far[at_min]*1e9
    let i_node_na     = i_node[at_min]*1e9
    let efold_mv      = 20/ln(i_far[at_min - 10]/i_far[at_min + 10])
    let efold_node_mv = 20/ln(i_node[at_min - 10]/i_node[at_min + 10])
    let gain          = i_far[at_min]/$i_off
    let rate_mv_ns    = rate_{$step}*1e-6
    echo "{$corner}_probe_node_min_{$step}_mv = $&node_min_mv"
    echo "{$corner}_probe_i_peak_{$step}_na = $&i_peak_na"
    echo "{$corner}_probe_i_node_{$step}_na = $&i_node_na"
    echo "{$corner}_probe_efold_{$step}_mv = $&efold_mv"
    echo "{$corner}_probe_efold_node_{$step}_mv = $&efold_node_mv"
    echo "{$corner}_probe_gain_{$step} = $&gain"
    echo "{$corner}_probe_rate_{$step}_mv_ns = $&rate_mv_ns"
end

* gate raised by the p1 depth with the node side at 0 V
let gate_top = floor(-node_min_p1/1m + 0.5)*1m
set gate_top = "$&gate_top"
dc Vprobe_gate 0 $gate_top $gate_top
let probe_gate_gain     = i(Vprobe_gfar)[1]/i(Vprobe_gfar)[0]
let probe_gate_efold_mv = $gate_top/ln(probe_gate_gain)*1e3
echo "{$corner}_probe_gate_gain = $&probe_gate_gain"
echo "{$corner}_probe_gate_efold_mv = $&probe_gate_efold_mv"

* Steps of each run. Both counts lose the steady junction leakage of their
* side, read at t_step where the channel carries nothing, so that they hold
* the charge that the step drives through the switch.
set widths       = ( 1 2 5 10 )
set widths_large = ( 20 40 )
set widths_sweep = ( 1 2 5 10 20 40 )
set run = 1
foreach label $labels
    alterparam vdd=$supplies[$run]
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
            foreach width $widths
                let leak_node = i(v.x{$step}_{$vicm}.xnear{$width}.vin)[0]
                let leak_far  = i(v.x{$step}_{$vicm}.xfar{$width}.vin)[0]
                let q_node = -v(x{$step}_{$vicm}.xnear{$width}.q)[last] + leak_node*window*1e15
                let q_node_{$step}_{$vicm}_w{$width} = q_node
                let q_channel = v(x{$step}_{$vicm}.xfar{$width}.q)[last] - leak_far*window*1e15
                let leak_pa = leak_node/$width*1e12
                echo "{$corner}_{$label}_q_node_{$step}_vicm{$vicm}_w{$width}_fc = $&q_node"
                echo "{$corner}_{$label}_q_channel_{$step}_vicm{$vicm}_w{$width}_fc = $&q_channel"
                if $width eq 1
                    echo "{$corner}_{$label}_leak_node_{$step}_vicm{$vicm}_pa = $&leak_pa"
                end
            end
        end
        foreach width $widths_large
            let leak_node = i(v.xlarge_{$step}_300.xnear{$width}.vin)[0]
            let q_node = -v(xlarge_{$step}_300.xnear{$width}.q)[last] + leak_node*window*1e15
            let q_node_{$step}_300_w{$width} = q_node
            echo "{$corner}_{$label}_q_node_{$step}_vicm300_w{$width}_fc = $&q_node"
        end
        foreach width 2 4 5 10
            let leak_node = i(v.xsingle_{$step}_300.xnear{$width}.vin)[0]
            let q_node = -v(xsingle_{$step}_300.xnear{$width}.q)[last] + leak_node*window*1e15
            let q_single_{$step}_w{$width} = q_node
            echo "{$corner}_{$label}_q_node_single_{$step}_vicm300_w{$width}_fc = $&q_node"
        end
    end

    * per cycle, both steps
    foreach vicm 300 400 500
        foreach width $widths
            let q_cycle = q_node_p1_{$vicm}_w{$width} + q_node_p2_{$vicm}_w{$width}
            echo "{$corner}_{$label}_q_cycle_vicm{$vicm}_w{$width}_fc = $&q_cycle"
        end
    end
    foreach width $widths_large
        let q_cycle = q_node_p1_300_w{$width} + q_node_p2_300_w{$width}
        echo "{$corner}_{$label}_q_cycle_vicm300_w{$width}_fc = $&q_cycle"
    end
    foreach width 2 4 5 10
        let q_cycle = q_single_p1_w{$width} + q_single_p2_w{$width}
        echo "{$corner}_{$label}_q_cycle_single_vicm300_w{$width}_fc = $&q_cycle"
    end

    * Width at 1 fC per cycle, linear between the bracketing widths. A sweep
    * that never reaches 1 fC prints an error line, which fails the target.
    if $?bracket_1fc
        let found = 0
        let previous_width = 0
        let previous_q = 0
        foreach width $widths_sweep
            let q_cycle = q_node_p1_300_w{$width} + q_node_p2_300_w{$width}
            if found eq 0 and q_cycle ge 1
                let width_1fc = previous_width + ($width - previous_width)*(1 - previous_q)/(q_cycle - previous_q)
                let found = 1
            end
            let previous_width = $width
            let previous_q = q_cycle
        end
        if found eq 1
            echo "{$corner}_{$label}_width_1fc_vicm300_um = $&width_1fc"
        else
            echo "error: {$corner}_{$label} stays below 1 fC per cycle up to 40 um"
        end
    end

    let next = $run + 1
    set run = "$&next"
end
echo "end of figures"
.endc
