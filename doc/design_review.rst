.. ----------------------------------------------------------------------------
.. design_review.rst : review findings, fixes and covering tests
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings accepted
===================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. The accepted findings are listed below with the
test or run that covers each. A covering test that is not built yet is named
by the row of signoff/pending that lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Transmission gates for S1 (vin to C1) and S6 (vo to Cn) have tens of
       kOhm near mid-rail at ss, 1.62 V, -40 C, so S1 leaves about 9 % of the
       step in the phase and a slow S6 flatters eps_o.
     - blocks eps_g, eps_o
     - S1 and S6 are bootstrapped nfet_01v8 switches. S2, S3 and S7 pass only
       references and stay gates.
     - Not built yet: switch bench and settle bench (``build:generator:bootswitch``,
       ``build:cell:sc_integrator``).
   * - R2
     - A constant-gm bias on res_xhigh_po spreads its current by 3.4 or more
       over the corners, so Io = It breaks the 400 uA current row at the hot
       corner.
     - blocks current
     - Slewing current is decoupled from quiescent current (recycling stage or
       slew-rate enhancement, chosen by the OTA study). The model takes gm and
       Io from the measured OTA at each corner.
     - Not built yet (``build:study:ota``, ``build:cell:fc_ota``).
   * - R3
     - At vicm = 0.3 V a long PMOS input pair leaves the tail about 0.1 V at
       ss, -40 C, 1.62 V, and Io falls.
     - costs margin
     - vicm is set from a headroom sweep, the pair's well is tied to its
       source, and the tail Vsd is kept 50 mV above saturation.
     - The ``well`` option of ``diffpair`` ties the pair's n-well ring to the
       tail (sample ``pair_p44``, the OTA's size) or to the supply (sample
       ``pair_p22``). Both pass LVS with the body net of the schematic in the
       ``signoff run`` of signoff/primitives.toml, and an nfet pair asking for
       a source tie is refused (tests/test_generators.tcl). Not built yet:
       ``supply.tail_vsd_mv`` (``build:cell:fc_ota``).
   * - R4
     - Halving the input pair may lower gm by only 3.5 % in weak inversion, so
       the halved-pair fault may not push eps_g past its limit.
     - uncaught fault
     - The sizing predicts the faulted eps_g from gm tables. The OTA is never
       sized to catch the fault, and an uncaught fault stays listed.
     - Not built yet (``build:fault:halved_input_pair``).
   * - R5
     - Offset and supply benches in follower connection put the OTA output at
       0.3 V, outside its range, so the gain collapses and offset is wrong.
     - wrong result
     - A 0.6 V source from out to inn holds the output near 0.9 V.
     - Not built yet (``build:cell:fc_ota``).
   * - R6
     - 0.29 fF of coupling onto C1 is already 0.057 % of gain, and C1's leads
       cross a 17 um unit pitch in the array.
     - costs margin
     - A 0.05 % budget line for ratio and coupling, shielded C1 leads, and an
       own check of the extracted ratio and coupling.
     - ``caparray`` draws every lead in a slot of its own between shield
       lines, with equal stubs per unit (sample ``caps_142``, the
       integrator's array). The ``caps`` bench of signoff/primitives.toml
       prints the extracted coupling from C1's bottom plate to the summing
       node and from vo to C1's top plate, 97.78 aF each (0.020 % of C1)
       against 290 aF, and no row judges them. Row ``cap_ratio`` (stretch)
       holds the systematic error of the extracted 1:4 ratio of ``caps_14``,
       run without mismatch, so it reads -2.6e-6 % by construction. The
       random C1/Co error is not part of the 0.05 % line. Row
       ``cap_ratio_random`` (stretch) prints it for ``caps_142`` over 40
       fixed-seed samples, mean - 3 sigma -0.098 % against 0.15 %, beside a
       hand value of 0.096 % (doc/caps_bench.md, Section 6). Nothing yet
       holds the 0.05 % line on the integrator itself: ``make
       check-ratio`` on its extracted netlist is not built
       (``build:check:ratio``).
   * - R7
     - A ring check that walks only the rings that exist cannot see a dropped
       ring.
     - uncaught fault
     - Expected rings are derived from the devices of the flattened
       layout. Every MOS device must lie inside a closed tap ring of the
       right kind with metal1 over its whole length. Along the ring, tap
       contacts joined by li to a via, and the vias themselves, are at most
       2.0 um apart, and a contact counts only where it holds a whole cut.
       A pfet must lie in n-well that reaches the n+ ring enclosing it.
     - ``make check-rings`` on every sample cell; the drawn cases of
       tests/test_rings.tcl (one-grid cuts of the tap and of metal1 alone,
       missing contacts and vias, runs of 2.000 and 2.005 um, contact
       pieces of 0.17 and 0.165 um, tap contacts not joined to vias,
       n-well islands); fault ``missing_guard_ring`` of
       signoff/primitives.toml, whose patch drops the ring of the
       ``diffpair`` generator.
   * - R8
     - Standard-threshold mux switches do not conduct near mid-rail at slow
       and cold, and low-threshold ones leak far above 5 nA when hot.
     - blocks ron or leakage
     - The mux study starts from gate-boosted switches, and the series
       resistor is drawn wide.
     - Not built yet (``build:study:mux``, ``build:cell:mux4``).
   * - R9
     - The CI budget left out fault re-runs, library loads and builds, and
       reached about 60 minutes serial on 2 cores.
     - blocks CI
     - Four locked corners, benches timed before they join CI, parasitics at
       "c" unless a row needs R.
     - ``.ci/run`` prints the minutes of each part of ``make check``. The
       primitives configuration is complete. The integrator configuration
       has no cell drawn yet and runs only the model fault, whose re-run of
       the nine model cases takes a few seconds (``make bench-model`` puts one
       ngspice run of a case at 0.13 s). ``mirror_n14`` is the one sample
       extracted with "rc". At equal drains its ratio error comes from the
       source-bus resistance alone (0.089 % to 0.122 % with "rc", 0 with
       "c"), and "rc" adds about 1.6 s to the mirror bench
       (doc/mirror_bench.md, Section 4).
   * - R10
     - A ``diode_pd2nw_05v5`` clamp at a pad, forward-biased by 0.18 V when a
       1.8 V pad meets a 1.62 V supply, carries 100 nA for 50 um2 and 45 um
       (8.9 nA for 1 um2 and 4 um) at ff, 125 C, and leaks 2.2 nA reversed
       by 1.98 V, against the 5 nA leakage row. The review had first set it
       aside on a unit slip (Section 2).
     - blocks leakage
     - The clamps are kept small, and the upper clamp's n-well is tied to a
       rail that is never below a pad (the mux's boosted rail, or the larger
       of ``vdd`` and the pads), so it stays reversed over the whole input
       range. Its current is read through a series sense resistor, because
       the combined library's copy of the diode gives wrong branch currents.
     - Not built yet: the mux study and the ``leak`` bench
       (``build:study:mux``, ``build:cell:mux4``).

2 Unit check of instance parameters
===================================

The kit's libraries set ``scale=1u``, so a diode's ``area`` and ``perim``
are in um2 and um and a device's ``w`` and ``l`` in um. The review's clamp
check gave ``area=4e-12 perim=8e-6``, which the scale shrank by another
1e12, so only gmin current was left and the finding was wrongly set aside.
It is R10 of Section 1 now. ``make study-clamp`` repeats the clamp at ff,
125 C with the kit's ``libs.tech/ngspice`` library in an operating point,
each diode between two voltage sources (benches/study/clamp_diode.sp). It
gave the currents below.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Diode and bias
     - ``area``, ``perim``
     - Current
   * - forward 0.18 V (pad 1.8 V, well 1.62 V)
     - 50, 45
     - 100.4 nA
   * - reverse 1.98 V
     - 50, 45
     - 2.19 nA
   * - forward 0.18 V
     - 1, 4
     - 8.92 nA
   * - forward 0.18 V, the review's values
     - 4e-12, 8e-6
     - 1.2 fA

The other figures of Section 1 that rest on instance parameters were read
again for the same slip. R1 and R8 come from MOS widths and lengths, given
in um. R6 is a capacitance ratio with no instance parameter. R2 (the spread
of a constant-gm bias on ``res_xhigh_po``) came from a bias run that is not
in the project, so it was not checked here. The OTA study repeats it with the
resistor's temperature behaviour (``build:study:ota``).

3 Cases of the second review
============================

A second reading of the plan gave the cases below. Their state is given for
the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 20 40

   * - No.
     - Case
     - State
     - Rule and listing
   * - 1
     - Cn is a dummy tied to vicm inside the block, so a user adds the real
       1 pF next stage on vo, which doubles the p1 charge (1.7 pC at 80 uA
       takes 21 ns of the 22 ns window).
     - not built yet
     - The settle bench must drive a real 1 pF next-stage capacitor on vo,
       with Cn, S6 and S7 in the bench or Cn's right plate brought out as a
       pin. Listed in the reasons of the ``integrator:spec:eps_g`` and
       ``integrator:spec:eps_o`` rows, because ``signoff`` refuses a pending
       row of its own kind under which nothing fails.
   * - 2
     - The p1 and p2 charge steps take a node near the summing node below
       ground, where an off nfet (S4 or S5) leaks at 125 C. Both steps fall
       in every cycle and their charges add. 1 fC lost is 0.2 % of a
       0.5 pC step, and the settling budget had no share for it.
     - study run, settle bench not built yet
     - Both steps were run with real nfet_01v8 switches against a forced
       node that returns at Io/Ceq of its own phase (Ceq,s = 1.52 pF in
       p1, Ceq,i = 0.97 pF in p2, Io = 80 uA, gm = 0.6 mS) at ff, 125 C
       (``make study-summing-node``, doc/summing_node_study.md). Switches
       of 1 um fingers lose 0.170 fC per cycle at 5 um (0.034 % of a
       0.5 pC step) and 0.339 fC at 10 um (0.068 %), and reach 1 fC per
       cycle near 30 um. A 5 um switch drawn as one finger loses 0.244 fC
       (0.049 %), more than the 0.04 % line for switches and lost charge.
       vicm stays at 0.3 V and the off level at 0 V. S4 and S5 are kept at
       5 um or less in fingers of about 1 um, which leaves 0.006 % of the
       0.04 % line for switch resistance and the non-dominant pole. The
       settle bench must force both steps with the drawn switches. Listed
       in the reason of the ``integrator:spec:eps_g`` row, because
       ``signoff`` refuses a pending row of its own kind under which
       nothing fails.
   * - 3
     - A DC sweep of the mux never runs ``clk``, so a boosted gate is never
       boosted, and ron passes only with forced internal nodes.
     - not built yet
     - ron and leak are measured in a transient with ``clk`` running and the
       boost settled, without forcing internal nodes, and the worst value
       over the clock period is taken at each pad voltage. Listed as
       ``mux:spec:ron_clocked``.

4 Generator repairs
===================

The landed generators were probed with other legal parameters and their
extracted layouts were measured. The faults found are listed below with the
repair and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - G1
     - ``diffpair`` stacked the tracks of every row as ``da db ga gb``,
       with the verticals of the join in the same order. In ``pair_p44``
       the extracted coupling from gate A to drain B was 5.44 fF against
       0.88 fF from gate B to drain A, and gate to tail 7.43 fF against
       11.45 fF. The devices were common centroid and the wiring was not.
     - costs offset
     - Odd rows stack ``db da gb ga``, the swap of even rows as their units
       are. The join runs ``tail ga da db gb tail``, every track crosses
       every vertical, and the gate and drain verticals have one height.
       Each tail bus carries a metal2 strap that shields a row's top track
       from the row above.
     - Bench ``pair`` prints the four coupling pairs from AC currents on
       the extracted ``pair_p44``, and row ``pair_wiring`` of
       signoff/primitives.toml holds their greatest imbalance to 5 %: 144 %
       before, at most 0.64 % after (doc/pair_bench.md, Section 6). The
       ga-db coupling from the bench equals the one capacitor between
       those nets in the extracted netlist. ``pair_offset`` is unchanged
       at 5.732 and -4.565 mV.
   * - G2
     - ``tgate`` ran the ``b`` track next to ``clk`` (0.74 fF against
       0.16 fF to ``clkb`` in ``tgate_small``, 1.39 against 0.50 fF in
       ``tgate_large``), so the drawn cell left up to 1.55 fC on a 0.5 pF
       load at tt, more than the devices with no dummy at mid-rail.
     - costs margin
     - The tracks run ``b a clk clkb``, so ``b`` sees both clocks alike
       (0.151 against 0.145 fF, and 0.494 against 0.479 fF). ``fingers``
       refuses a gate track below a source or drain track, which would
       short a gate pad to a column.
     - Bench ``tgate`` and row ``q_inj`` of signoff/primitives.toml
       (doc/tgate_bench.md): 0.157 fC at tt and 0.085 fC at ss_cold_low.
       At ff_hot_high and ff_hot_low ``tgate_large`` leaves 0.300 and
       0.389 fC against 0.25 fC, as its schematic does, because less than
       half the channel charge reaches ``b`` in the 100 ps edge while the
       half-size dummy takes back a full half. Listed as
       ``primitives:spec:q_inj``. The gate-track check is a case of
       tests/test_generators.tcl.
   * - G3
     - ``diffpair`` had no tap but its ring, so a ring enclosing more than
       about 30 x 30 um broke the latch-up rules. Magic's full DRC gave
       6 x LU.3 for ``diffpair type sky130_fd_pr__pfet_01v8 w 6.0 l 1.0
       fingers 24 rows 2 well source``, 14 x LU.3 for ``w 8.0 l 2.0
       fingers 16`` (22 with ``well supply dummies 3``) and 14 x LU.2 for
       the nfet of that size.
     - breaks DRC
     - A pair whose middle the side rings do not reach within 14 um gets a
       contacted tap strip between every two rows, joined to the ring's
       tap and local interconnect. Rows wider than the strips reach are
       refused before drawing.
     - Sample ``pair_p212`` (the first call above) passes DRC and LVS in
       the ``signoff run`` of signoff/primitives.toml. Magic's full DRC of
       all four calls above gave no error after the fix (scratch run).
       tests/test_generators.tcl holds the strip decision just below and
       just above its limit.
   * - G4
     - ``mirror type sky130_fd_pr__nfet_01v8 ... source vs1`` tied the p+
       ring, and so the substrate, to ``vs1``. Its own LVS could not show
       it, and on a chip ``vs1`` would be shorted to ground.
     - wrong circuit
     - ``mirror`` takes ``well`` and ``supply`` as ``diffpair`` does. An
       nfet ring is on the substrate net (default ``vss``) and is strapped
       to the source bus only when the source is that net. ``well source``
       on an nfet is refused.
     - Sample ``mirror_n12`` (source ``vs1``, bodies on ``vss`` in its
       schematic) passes LVS in the ``signoff run`` of
       signoff/primitives.toml. tests/test_generators.tcl checks the ring
       net of an nfet mirror on ``vs1`` and of a pfet mirror with its well
       on the supply.
   * - G5
     - ``mirror ... ring 0.2`` (and the same in ``diffpair`` and ``tgate``)
       failed after drawing had started and named the inner call's
       ``width``. Repeated nets were drawn silently (``mirror drains {d
       d}``, ``mirror drains {vss da} source vss``, ``diffpair gates {da
       db} drains {da db}``).
     - wrong layout
     - Ring widths are a parameter check of their own, and every generator
       checks sizes, ring width and distinct nets before it draws.
     - tests/test_generators.tcl and tests/test_caparray.tcl: ring width
       0.285 um and ring box 0.405 um refused, 0.29 um and 0.41 um drawn,
       pair width 0.415 um refused, capacitor unit 2.0 um drawn, ``tgate``
       drawn with the n width above and below the p width at the same
       height, a net named ``1x`` refused, each repeated net refused, and
       every refused call leaves the cell empty.
   * - G6
     - The 0.34 um clearance of a ring around a box was written five times,
       and the least finger width and length were chosen by the first
       letter of the parameter name.
     - maintenance
     - One procedure, ``wigsettle::guard``, draws every guard ring at the
       clearance. Least width and length are data of each device in the
       device table of lib/wigsettle.tcl, the MIM unit included.
     - Every sample was drawn again and its .mag file compared with the
       one drawn before the change: all thirteen were the same but for
       time stamps (before G1 to G3 changed the pairs and the tgate). The
       ring test cases draw through the same procedure.

5 Check and bench repairs
=========================

The ring check, the benches and the summing-node study were probed after
the generators landed. The faults found are listed below with the repair
and the test or run that covers each. The unit slip of the clamp finding
is in Section 2, and the lost charge per cycle in case 2 of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - The ring check asked for no contact between tap and metal1, so
       ``p_ring`` with every ``psc`` and ring ``viali`` erased passed.
     - uncaught fault
     - Tap contacts joined by li to vias, and the vias, at most 2.0 um
       apart along the ring. The pitch is a margin: an uncontacted run of
       2 um on the narrowest ring leaves its middle less than one contact's
       resistance from a contact (197 and 120 Ohm per square of p+ and n+
       tap, 585 and 185 Ohm a contact, typical values of the extract
       section of the kit's Magic technology file). No current or voltage
       analysis rests behind it.
     - Cases ``no_contacts``, ``bare_side``, ``bare_top``,
       ``no_tap_contacts``, ``no_vias``, ``li_split``, ``gap_at_limit`` and
       ``gap_past_limit`` of tests/test_rings.tcl.
   * - C2
     - A 0.1 um cut in the n-well between a pfet row and its n ring left
       the pfets on a floating island, and the check passed.
     - uncaught fault
     - The n-well under each pfet must reach the n+ ring that encloses it.
     - Cases ``island`` and ``inner_ring_island``.
   * - C3
     - The smallest gap tested was 0.2 um, so a check that bridged one-grid
       gaps passed every test. The ``-passive`` test ran on a cell that
       failed for another reason.
     - uncaught fault
     - The tests gained cases at the grid step, and the ``-passive`` test
       runs on ``p_ring``, which passes without the option.
     - Cases ``tap_cut`` and ``metal_cut`` (0.005 um cuts of the tap and of
       metal1 alone).
   * - C4
     - Row ``cap_ratio`` reads -2.6e-6 % because without mismatch every
       unit is the same model instance, so it shows the systematic error
       of the extracted layout only.
     - misread figure
     - Said so in doc/caps_bench.md and R6. The random C1/Co error of
       ``caps_142`` is measured over 40 fixed-seed samples.
     - Row ``cap_ratio_random`` (stretch): mean - 3 sigma -0.098 % against
       0.15 %, hand value 0.096 % (doc/caps_bench.md, Section 6).
   * - C5
     - The configuration called the source-bus resistance the mirror's
       systematic ratio error, and this table said the mirror bench tests
       start-up. The ratio error moves about 0.86 % per 100 mV of drain
       difference, and the reference is an ideal source.
     - misread figure
     - Both statements corrected (R9, Section 8). The mirror bench prints
       the output compliance, the drain range within 1 %.
     - Bench ``mirror`` (doc/mirror_bench.md): 0.703 V to 0.933 V at
       ss_cold_low and 0.628 V to 0.848 V at the ff corners, slope within
       1.4 % of 100 gds/Id at three corners on the schematic.
   * - C6
     - README and the reports claimed more than was run: every layout
       simulated on its extracted netlist, tcllib needed, no systematic
       offset from a capacitance-only extraction, three figures of the caps
       deck where six are printed.
     - wrong statement
     - Each statement corrected, and tcllib dropped from README and
       ``.ci/run``.
     - README Section 1 and doc/pair_bench.md Section 5, doc/caps_bench.md.

6 OTA study
===========

The OTA candidates were run against the settling model and then in a
transient of the integrator (doc/ota_study.md). The faults found in the
candidates and in the study's own runs are listed below with the repair and
the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - O1
     - The recycling candidate with 1 um output and recycling mirrors had
       31 to 34 degrees of phase margin in the integration phase. In the
       integrator transient at ss_cold_low it rang at about 50 MHz and
       fitted eps_g = +13.6 % where the model gave -0.044 %.
     - blocks eps_g
     - Mirror gates at 0.5 um, output mirror 24/0.5: 58 to 66 degrees at
       every corner for both cgm_bias candidates.
     - ``make study-ota`` loop figures, ``make study-ota-tran``
       (doc/ota_study.md, Sections 4.1 and 6).
   * - O2
     - The static output current, with the output held at 0.9 V, counts on
       the idle folding node rising to the tail. In the transient the
       recycling candidate delivered 67 % of it and did not settle (fitted
       eps_o -0.126 % against -0.042 % by the model, with 20 times the
       model's residual).
     - blocks eps_g
     - The chosen candidate clamps each folding node with a small diode and
       copies the clamp current to the output (``fc_sre_cgm``). It fits
       eps_g = -0.028 % and eps_o = -0.006 % in the same transient.
     - ``make study-ota-tran`` at ss_cold_low, both candidates.
   * - O3
     - A recycling mirror output drawn as one device three times the
       diode's width falls in another model bin and mirrors 3.54 times
       (8/0.5 against 24/0.5) or 3.94 times (4/0.5 against 12/0.5) at ss,
       -40 C. It flattered gm by 22 %, and a layout of unit fingers would
       not reproduce it.
     - wrong result
     - Mirror outputs repeat the diode device. The same held for the tail
       against the bias cell's 4/1 reference (a single 36/1 mirrored 7.38
       times, nine 4/1 units 8.86 times) and for the boosters, so tails and
       boosters repeat their reference device too.
     - ``make study-ota``, candidate netlists.
   * - O4
     - The candidate's input pair adds 0.06 to 0.12 pF to the summing node,
       which the model's Cp of 0.2 pF did not hold. With the first 80/0.25
       pair eps_g at ss_cold_low went from -0.047 % to -0.093 %.
     - costs margin
     - The runner measures Cin and Cout and reports eps with them. The pair
       is in weak inversion, so it was halved to 40/0.25 at 0.7 % of gm.
     - Column "own C" of ``make study-ota``; the transient's Ceq.
   * - O5
     - The loop-gain copies' servos have a DC loop gain of 1e6, and some
       operating points settled with a positive input at kilovolts
       (fc_recycling_cgm sampling copy at ff_hot_high, fc_sre_cgm at
       ss_cold_low). The first gave plausible but wrong loop figures.
     - wrong result
     - The servos move their input by at most 0.2 V, a ``.nodeset`` starts
       every loop node at its target (the servo nodes alone failed twice
       more), and the runner fails a run whose loop outputs are more than
       1 mV from 0.9 V. The loop copies
       have their own deck, because their servos also slowed the DC sweeps
       of the static run, one of them more than 20 times.
     - ``make study-ota`` (check in tools/study_ota.tcl).
   * - O6
     - The halved input pair moves eps_g at ss_cold_low from -0.030 % to
       -0.040 % (tables) or -0.038 % (simulated), inside the 0.25 % limit,
       so the fault will not be caught by the eps_g row (R4).
     - uncaught fault
     - None in the design, because the OTA is not sized to catch the fault.
       Listed in the reason of the ``build:fault:halved_input_pair`` row.
     - ``make study-ota``, halved-pair table.
   * - O7
     - The combined library that signoff loads gives the chosen candidate
       11 % more bias current at ss_cold_low and 14 % less at ff_hot_high
       than the temperature-following resistor, so signoff runs flatter
       both eps_g and the current row.
     - flatters rows
     - Sizing uses the libs.tech/ngspice figures. A ``tool:`` row and a
       libs.tech check of the bias current belong to the bias cell's
       sign-off.
     - ``make study-ota``, rows ``fc_sre_cgm`` and ``fc_sre_cgm_combined``.
   * - O8
     - The drawn ``cgm_bias`` builds its 4/1 pfets from 1/1 fingers and its
       2/1 nfets from 0.5/1 fingers, while the schematic and the OTA study
       use single 4/1 and 2/1 devices. At tt ``vbp_tail`` of the extracted
       cell is 49 mV higher, where a single 4/1 pfet carries 6.10 uA
       against 9.42 uA in XP1.
     - wrong result once the OTA is drawn
     - Not mended yet. The OTA's tail and folding sources must be drawn in
       the bias cell's fingers (1/1 pfet, 0.5/1 nfet), and the schematics
       should follow the drawn fingers. Listed in the reason of
       ``build:cell:fc_ota``.
     - ``bias`` bench of ``signoff/integrator.toml`` (doc/cgm_bias_layout.md).
   * - O9
     - In the kit's libs.tech/ngspice library the fixed-width
       ``res_xhigh_po_1p41`` that Magic extracts keeps the typical sheet
       resistance at every resistor corner (16344 Ohm against 18907 Ohm for
       1.41/10 um at ss, -40 C, res_high), so a libs.tech run of an
       extracted cell misses the resistor corner.
     - wrong result
     - The temperature check writes every fixed-width res_xhigh_po of the
       extracted netlist as the generic device with its width.
     - ``make check-bias-temperature`` and tests/test_bias_temperature.tcl.

7 Check repairs after the mutation probe
=======================================

The ring check, the study readers, the sizing code and the
resistor-temperature check were probed with 40 one-line mutations and with
planted inputs, and 25 mutations survived the tests that covered them. The
ring check and LVS were also tried with fooled layouts. Each finding is
listed below with its repair and the test that now covers it. Every mutation
named in a row was applied again after the repair and made at least one test
of the covering file fail.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - K1
     - Magic's extraction joins every p+ tap through the substrate. A
       ``polyres`` call with its ring pin left out passed the ring check,
       and ``cgm_bias`` with 0.5 um of the metal2 branch from the resistor's
       ring to the ``vss`` trunk erased passed the ring check, DRC and LVS.
     - uncaught fault
     - Every guard ring declares its net by a label on ``space`` (a metal
       label of the same name would make ext2spice join a floating ring to
       its port). The ring around a device must declare one net, and its own
       tap, li and metal1 to metal5 must reach a port of that net, or a
       label of that net off the ring where the net is no port of the cell.
       ``wigsettle::pin`` stops when Magic makes no port, which it does
       silently where two labels lie under the box.
     - Cases ``res_no_port``, ``res_other_port``, ``tie_cut``,
       ``no_declaration``, ``two_declarations``, ``inner_net_on_ring``,
       ``inner_net_apart``, ``tie_by_metal`` and ``inner_net`` of
       tests/test_rings.tcl; patch ``tests/faults/cut_bias_ring_tie.patch``
       on a copy of blocks/cgm_bias/layout.tcl.
   * - K2
     - A ``res_xhigh_po`` body on n-well inside its p+ ring passed, while
       the check's own comment said it would fail.
     - uncaught fault
     - An nfet or poly resistor that needs a p+ ring fails when it sits on
       n-well. The comment is corrected.
     - Cases ``res_on_well`` and ``nfet_on_well``.
   * - K3
     - ``study::read_figures`` and ``study::ota_figures`` had no test. Exit
       status 2, an inverted end-marker test, a servo limit of 0.1 V and a
       dropped finite-number test all survived. A failed ``meas`` with no
       ``Error`` line passed, a figure printed twice gave its first value,
       and an empty listing was reported as a failed ngspice.
     - wrong result
     - One reader for the OTA study, its transient, the sizing check and
       the resistor-temperature check, whose failure lines the bias study
       shares. It fails a missing status or listing, a
       non-zero status, an empty listing, an error or failure line (lines
       that start with ``Warning`` or ``Note`` excepted, because ngspice
       recovers from a failed gmin step), a missing end marker, and a
       figure missing, repeated or not finite.
     - tests/test_study_runs.tcl: listings printed by ngspice-45 and edited
       copies, each read through both callers; servo outputs at 0.8991 and
       0.9009 V pass and at 0.8989 and 0.9011 V fail.
   * - K4
     - In the resistor-temperature check a failure count of 0, ``gm_ok``
       in place of ``current_ok`` and a deleted ``ss_cold_low`` line
       survived. A stand-in ngspice printing a current 81 % low with gm on
       the sizing gave "pass" under the second.
     - uncaught fault
     - The verdict is ``biastemp::verdict``, which takes the corner rows and
       names every corner. A missing, repeated, unknown or garbled row
       fails.
     - tests/test_bias_temperature.tcl: current-only and gm-only misses at
       20.1 % both ways, rows just inside, and the whole command against a
       stand-in ngspice.
   * - K5
     - The sizing check had no test, so an input count of ``< 3``, ``max``
       of Io source and sink, and tail and width swapped in
       ``size::predict`` survived. The fallback of ``size::choose`` was
       tested on one-point grids only.
     - uncaught fault
     - The check is split into ``sizecheck::resize`` and
       ``sizecheck::row``, and an input device without a width is refused.
     - tests/test_check_sizing.tcl (candidate netlist, planted netlists of
       three and five inputs, Io 150 and 165 uA in both orders);
       two-point grids in both orders in tests/test_size.tcl.
   * - K6
     - Eight of nine mutations of the gm/Id guards survived (vgs and
       lengths only non-falling, no upper length bound, extra sweep points,
       zero Id, inverted end of sweep, one-point table, vgs tolerance
       1e-2). ``gmid::generate`` was never run in a test, and the table
       headers held the machine's PDK path.
     - uncaught fault
     - A garbled table for each guard, and ``gmid::generate`` waits for
       every run of a batch before it fails. The headers give the library
       as ``$PDK_ROOT/...``; the data lines are unchanged.
     - tests/test_gmid.tcl with tests/cases/gmid and its stand-in ngspice.
   * - K7
     - The row ``tool:lvs_resistor_series`` blamed signoff for merging
       series resistors, which its help documents, and the merged value is
       the same within 5 Ohm in 100.9 kOhm. The body count was held against
       the generator call, so a schematic of two 16 um segments or one
       without a dummy passed, and the ``cgm_bias`` schematic lacked the two
       dummies of XR1.
     - wrong statement
     - Row removed. ``make check-resistors`` holds the extracted bodies
       (type, w, l) of each ``polyres`` sample and of ``cgm_bias`` against
       the schematic within 2.5 nm, and the ``cgm_bias`` schematic lists
       its dummies.
     - tests/test_resistors.tcl, with four planted schematics of
       ``res_xhigh_4`` and planted netlists (doc/res_bench.md).
   * - K8
     - tools/magic-batch ended with ``exec magic``, so its clean-up trap
       never ran and every call left a folder in the temporary directory
       (601 after one ``make check``).
     - leaks files
     - Magic runs as a child and its exit status is kept.
     - tests/test_magic_batch.tcl: a passing and a failing script each
       leave an empty temporary directory.
   * - K9
     - The transient of ``make study-ota-tran`` took the fastest return of
       the summing node from ngspice's ``deriv``, whose polynomial fit
       failed at the clock edges of every run (``ft_polyfit @ N failed``)
       and left stale coefficients. The transient's own listing reader
       looked for no "failed" line, so the runs passed. At point 49 of
       ``ss_cold_low`` the integration slope of ``fc_sre_cgm`` read 6.1 %
       low.
     - wrong result
     - The transient reads its listings through the one reader of K3 (in
       its meas form), and the testbench resamples the summing node on the
       0.5 ps print step before ``deriv``. The fits are unchanged.
     - ``make study-ota-tran`` for both candidates at ``ss_cold_low``
       (doc/ota_study.md, Section 6); meas-form cases of
       tests/test_study_runs.tcl.

The ring check still has known gaps, which no layout of the project hits
today. A plain label of an inner net on a metal stub joined only to the
ring passes as a tie. Only the innermost ring around a device must be tied.
Flattening drops the port flags of subcells, so a ring in a subcell is held
to the subcell's own labels and not to the parent's wiring. Deep n-well is
not counted as n-well.

8 Bias cell redesign
====================

The OTA review found the current row broken at crossings that no locked
corner held, and the bias cell's pair, outputs and own check too loose for
the rows. The cell was redesigned and redrawn (doc/bias_study.md,
doc/cgm_bias_layout.md, doc/bias_mismatch.md). The cases and their state
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - With its 4/1 reference in moderate inversion the cell's current
       spread by 3.96 between ss_cold_low and ff_hot_high on
       libs.tech/ngspice, against 2.91 for a current proportional to T/R,
       and the chosen OTA with its bias drew 433 uA (ss) and 454 uA (sf) at
       125 C, 1.98 V, resistor low, against 400 uA.
     - blocks current
     - K = 4 pair of 10/1 fingers (4 and 16) near weak inversion, so the
       current follows T/R. Over 61 points the spread is 2.933 on
       libs.tech/ngspice (T/R hand value 2.908) and 2.211 on the combined
       library (2.313). With a 52-finger tail the OTA and bias draw at
       most 254.77 uA (fs, 125 C, 1.98 V, resistor low).
     - ``make study-bias`` (doc/bias_study.md, Sections 4 to 6);
       ``make check-bias-temperature``.
   * - B2
     - XP1 and XP2 sat in two rows 6.59 um apart with 10 and 18 gates, and
       1 mV between them moved the current by 1.07 %. In weak inversion
       the resistor drop falls to 80.9 mV at tt, so 1 mV now moves it by
       1.26 %.
     - costs margin
     - XP1 in two rows of 18 positions above and below XP2's row of 18,
       equal lengths, one axis, dummies at the ends and vbp_tail
       decoupling fingers as neighbours. The centroids of XP1 and XP2
       coincide. The 3-sigma spread of the extracted cell's current over
       40 samples is 8.0 % (hand value of sigma 2.92 %, simulated 2.68 %).
     - ``make bias-mismatch``, ``make bias-mismatch-hand``
       (doc/bias_mismatch.md); doc/cgm_bias_layout.md, Section 1.2.
   * - B3
     - The nfet mirror XN1 and XN2 (4 x 1/4 each, gm/Id 8.70 /V) carries
       60 % of the current's variance, 2.27 % of the 2.92 % sigma. Mirrors
       of 2 x 2/8 gave 2.12 % over 40 samples (``make bias-mismatch`` on
       an uncommitted copy of the schematic), but the one-row ``mirror``
       needs four fingers of each device for its ABBA order, and fingers
       of l = 8 make that row an estimated 90 um long, wider than the
       cell.
     - costs margin
     - None yet. A branch current 8.0 % low at ss_cold_low leaves a tail
       of 39.4 uA, 2.7 % above the 38.33 uA that the sizing needs.
     - ``make bias-mismatch-hand``, budget table of doc/bias_mismatch.md.
   * - B4
     - The outputs left the cell past the start-up node (3.5 fF from
       nstart to vbp_casc), with no decoupling against the OTA's switching.
     - costs margin
     - All pins in metal3 on the top edge, nstart in the bottom tier
       behind a vss track (at most 0.886 fF to any output). MOS capacitors
       XC1, XC2 and XC3 lower the impedance of vbp_tail, vbn_casc and
       vbp_casc at 20 MHz from 7.78, 76.4 and 43.7 kOhm to 3.15, 8.43 and
       8.77 kOhm at tt.
     - ``make study-bias-impedance`` (doc/bias_study.md, Section 9);
       extracted netlist, doc/cgm_bias_layout.md, Section 2.
   * - B5
     - The own temperature check held the current and gm within 20 % of
       the sizing's table solution, which is wider than the current row's
       margin, so it passed where the row failed.
     - wrong result
     - The check holds the OTA gm at ss_cold_low to the sizing's need
       (``size::need``, a tail of 38.33 uA, 0.5097 mS) and the OTA and
       bias within 400 uA at ss_hot_high, sf_hot_high and ff_hot_high,
       with the tail as Xtail fingers over XP1 fingers times the branch
       current.
     - ``make check-bias-temperature``; tests/test_bias_temperature.tcl
       and tests/test_size.tcl.
   * - B6
     - The sizing's k_ota (1.5464) was calibrated at ff_hot_high on the
       former study, so the check predicts the hot totals 9.5 % to 11.8 %
       below the loaded runs (210.1 uA against 238.15 uA at
       ss_hot_high).
     - flatters the check
     - None yet. The loaded runs leave 145 uA of the budget. The OTA's
       sizing on the new cell recalibrates k_ota.
     - Loaded runs of ``make study-bias``; doc/cgm_bias_layout.md,
       Section 4.4.
   * - B7
     - The sizing models a tail of 4/1 units on the former cell, and the
       sizing check repeated whatever tail line the candidate held. With
       the candidate's tail redrawn in 10/1 fingers it would have run 8 x
       10/1 on the new cell and labelled it 8 x 4/1.
     - wrong result
     - The sizing check refuses a tail finger that is not the sizing's
       4/1 unit. doc/ota_sizing.md and doc/ota_study.md say that their
       figures belong to the former cell.
     - tests/test_check_sizing.tcl (committed candidate refused, edited
       fingers refused, copy tested on the former candidate).
   * - B8
     - vbn_casc is still a diode stack. At ss_hot_high it reads 1.208 V on
       libs.tech/ngspice (1.442 V with the former cell), and at
       ss_cold_low vbp_casc falls to 0.196 V, the drain of XN4.
     - costs margin
     - None in the bias cell yet. The replica of one cascode over one
       recycling-sink unit belongs to the corrected OTA.
     - ``make study-bias`` (doc/bias_study.md, Section 4.2).

9 Left open
===========

Start-up of the bias loop is run from both supply ramps at the 61 points of
``make study-bias`` on both libraries and with the OTA attached, and by the
``bias`` bench of signoff/integrator.toml at the six locked corners on the
extracted cell. The first clock cycles of the OTA and the integrator after
power-up were not worked through, and no bench tests them yet. Every bench
of the OTA and the integrator must start from a supply ramp with no
``.nodeset`` or ``.ic`` on bias nodes, so that a start-up failure fails a
row.
