# ------------------------------------------------------------------------------
# Makefile : build, test and sign-off of wigsettle-cells
# ------------------------------------------------------------------------------

SHELL       := bash
BUILD       := build
MAGIC_BATCH := tools/magic-batch
LIBRARY     := $(wildcard lib/*.tcl)

SAMPLES     := mirror_n14 mirror_n12 mirror_p11 pair_p44 pair_p212 pair_p22 pair_n24 caps_14 caps_142 tgate_small tgate_large \
               ring_p_small ring_p_large ring_n_small ring_n_large \
               res_xhigh_1 res_xhigh_4 res_high_2 res_high_3
BLOCKS      := cgm_bias
LAYOUTS     := $(SAMPLES:%=$(BUILD)/mag/%.mag) $(BLOCKS:%=$(BUILD)/mag/%.mag)
PASSIVE     := caps_14 caps_142

.PHONY: all layouts test test-model check-rings check-bias-temperature check-resistors signoff check bench-generators bench-model \
        model-errors gmid-tables study-summing-node study-clamp study-bias study-ota \
        study-ota-tran study-bias-impedance ota-sizing ota-sizing-check bias-mismatch bias-mismatch-hand clean

all: layouts

# ==============================================================================
# Layouts
# ==============================================================================

layouts: $(LAYOUTS)

$(BUILD)/mag/%.mag: samples/build.tcl samples/samples.tcl $(LIBRARY) $(MAGIC_BATCH)
	@mkdir -p $(BUILD)/log
	@echo "draw $*"
	@$(MAGIC_BATCH) samples/build.tcl $* $(BUILD) > $(BUILD)/log/$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/$*.log; exit 1; }

# Blocks are drawn by their own script, which places and wires the parts.
$(BLOCKS:%=$(BUILD)/mag/%.mag): $(BUILD)/mag/%.mag: blocks/%/layout.tcl $(LIBRARY) $(MAGIC_BATCH)
	@mkdir -p $(BUILD)/log
	@echo "draw $*"
	@$(MAGIC_BATCH) blocks/$*/layout.tcl $(BUILD) > $(BUILD)/log/$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/$*.log; exit 1; }

# ==============================================================================
# Tests and checks
# ==============================================================================

test: layouts
	tclsh tests/all.tcl

# Settling model against the ideal ngspice testbench, one folder per case
test-model:
	@rm -rf $(BUILD)/model/cases
	tclsh tools/model_cases.tcl $(BUILD)/model/cases

# Extracted cgm_bias on the libs.tech/ngspice library, whose res_xhigh_po
# follows temperature, against the OTA's gm need and the current budget. Run
# by tests/test_bias_temperature.tcl in make test.
check-bias-temperature: layouts
	@mkdir -p $(BUILD)/check
	signoff extract signoff/integrator.toml cgm_bias
	tclsh tools/check_bias_temperature.tcl $(BUILD)/extracted/cgm_bias.spice $(BUILD)/check/bias_temperature \
	    blocks/cgm_bias/cgm_bias.spice blocks/fc_ota/candidates/fc_sre_cgm.spice

# Resistor bodies (type, w, l) of the extracted polyres samples and cgm_bias
# against their schematics, dummies included. LVS merges the segments, so
# only this check sees them. Run by tests/test_resistors.tcl in make test.
RESISTOR_CELLS := res_xhigh_1 res_xhigh_4 res_high_2 res_high_3

check-resistors: layouts
	signoff extract signoff/primitives.toml $(RESISTOR_CELLS)
	signoff extract signoff/integrator.toml cgm_bias
	tclsh tools/check_resistors.tcl \
	    $(foreach cell,$(RESISTOR_CELLS),$(cell) $(BUILD)/extracted/$(cell).spice samples/$(cell).spice) \
	    cgm_bias $(BUILD)/extracted/cgm_bias.spice blocks/cgm_bias/cgm_bias.spice

check-rings: layouts
	$(MAGIC_BATCH) tools/check_rings.tcl $(PASSIVE:%=-passive %) $(LAYOUTS)

# Both configurations run, in turn, even when the first fails.
SIGNOFF_CONFIGS := primitives integrator

signoff: layouts
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# Every part runs even after one fails, so CI shows all of them. Minutes per
# part go to build/check-times.
check:
	@mkdir -p $(BUILD); : > $(BUILD)/check-times; status=0; \
	for part in all test signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$part || { status=1; echo "make $$part failed"; }; \
	    awk -v part=$$part -v seconds=$$(( $$(date +%s) - start )) \
	        'BEGIN { printf "%-8s %5.1f min\n", part, seconds / 60 }' >> $(BUILD)/check-times; \
	done; \
	echo "== minutes per part"; cat $(BUILD)/check-times; exit $$status

# ==============================================================================
# Benchmarks
# ==============================================================================

bench-generators:
	@mkdir -p $(BUILD)/log
	@$(MAGIC_BATCH) tools/bench_generators.tcl $(BUILD)/bench-generators.txt $(SAMPLES) \
	    > $(BUILD)/log/bench-generators.log 2>&1 || { tail -20 $(BUILD)/log/bench-generators.log; exit 1; }
	@cat $(BUILD)/bench-generators.txt

bench-model:
	@rm -rf $(BUILD)/model/bench
	tclsh tools/bench_model.tcl $(BUILD)/model/bench

# Fitted and compact errors of a case's OTA and loads over the fit grid
CASE ?= tests/cases/evolution_5.tcl

model-errors:
	@tclsh tools/model_errors.tcl $(CASE)

# ==============================================================================
# Device tables
# ==============================================================================

# Rewrites model/gmid/*.tbl from ngspice sweeps, three runs at a time
gmid-tables:
	tclsh model/gmid.tcl generate $(BUILD)/gmid

# ==============================================================================
# Sizing
# ==============================================================================

# Rewrites doc/ota_sizing.md from the gm/Id tables and the settling model
ota-sizing:
	tclsh model/size.tcl doc/ota_sizing.md

# One size of fc_sre_cgm in the decks of make study-ota at the locked corners,
# beside the sizing's prediction. The report takes the figures of a run from
# size::checks in model/size.tcl, not from build/.
TAIL  ?= 8
WIDTH ?= 30

ota-sizing-check:
	@rm -rf $(BUILD)/sizing/check_$(TAIL)_$(WIDTH)
	tclsh tools/check_sizing.tcl $(BUILD)/sizing/check_$(TAIL)_$(WIDTH) $(TAIL) $(WIDTH)

# ==============================================================================
# Studies
# ==============================================================================

# Each deck runs in its own folder, because ngspice reads .spiceinit from the
# working directory and the kit needs ngbehavior=hsa.
SUMMING_NODE := $(BUILD)/study/summing_node

study-summing-node:
	@for deck in summing_node summing_node_tt; do \
	    rm -rf $(SUMMING_NODE)/$$deck $(SUMMING_NODE)/$$deck.figures; \
	    mkdir -p $(SUMMING_NODE)/$$deck; \
	    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $(SUMMING_NODE)/$$deck/.spiceinit; \
	done
	@for deck in summing_node summing_node_tt; do \
	    ( cd $(SUMMING_NODE)/$$deck && ngspice -b $(CURDIR)/benches/study/$$deck.sp > run.out 2>&1; echo $$? > status ) & \
	done; wait
	@for deck in summing_node summing_node_tt; do \
	    folder=$(SUMMING_NODE)/$$deck; \
	    if [ "$$(cat $$folder/status)" != 0 ] || grep -qi 'error' $$folder/run.out \
	        || ! grep -qx 'end of figures' $$folder/run.out \
	        || grep -qiE '^[a-z0-9_]+ = .*(nan|inf)' $$folder/run.out \
	        || ! grep -E '^[a-z0-9_]+ = ' $$folder/run.out > $$folder.figures; then \
	        tail -20 $$folder/run.out; echo "study-summing-node: $$deck failed"; exit 1; \
	    fi; \
	done
	@cat $(SUMMING_NODE)/summing_node.figures $(SUMMING_NODE)/summing_node_tt.figures

# Pad clamp currents on the kit's libs.tech/ngspice library
CLAMP := $(BUILD)/study/clamp

study-clamp:
	@mkdir -p $(CLAMP)
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $(CLAMP)/.spiceinit
	@cd $(CLAMP) && ngspice -b $(CURDIR)/benches/study/clamp_diode.sp > run.out 2>&1 || { tail -20 run.out; exit 1; }
	@if grep -qi '^error' $(CLAMP)/run.out || ! grep -E '^[a-z0-9_]+ = ' $(CLAMP)/run.out; then \
	    tail -20 $(CLAMP)/run.out; exit 1; \
	fi

# OTA candidates on the bias stand-in and on cgm_bias at the locked corners,
# three runs at a time, one folder per run
study-ota:
	@rm -rf $(BUILD)/study/ota
	tclsh tools/study_ota.tcl $(BUILD)/study/ota

# One candidate in the integrator transient at one corner over the fit grid,
# with the B-source OTA at its gm and Io beside it. Reads make study-ota.
OTA_CANDIDATE ?= fc_sre_cgm
OTA_CORNER    ?= ss_cold_low
OTA_TRAN      := $(BUILD)/study/ota_tran/$(OTA_CANDIDATE)_$(OTA_CORNER)

study-ota-tran:
	@rm -rf $(OTA_TRAN)
	tclsh tools/study_ota_tran.tcl $(BUILD)/study/ota $(OTA_TRAN) $(OTA_CANDIDATE) $(OTA_CORNER)

# cgm_bias start-up over the corner grid, both kit libraries and loaded,
# BIAS_PARALLEL runs at a time
BIAS_PARALLEL ?= 3

study-bias:
	tclsh tools/study_bias.tcl $(BUILD)/study/bias $(BIAS_PARALLEL)

# Impedance of the bias lines at 20 MHz, with and without the MOS decoupling,
# tt on the kit's libs.tech/ngspice library
IMPEDANCE := $(BUILD)/study/bias_impedance

study-bias-impedance:
	tclsh tools/study_bias_impedance.tcl $(IMPEDANCE)

# ==============================================================================
# Mismatch
# ==============================================================================

# Branch current of cgm_bias over RUNS mismatch samples at tt, seeds 1 to
# RUNS, PARALLEL runs at a time. The default netlist is the extracted cell,
# which signoff writes first. NETLIST=blocks/cgm_bias/cgm_bias.spice runs
# the schematic.
RUNS     ?= 40
PARALLEL ?= 2
NETLIST  ?= $(BUILD)/extracted/cgm_bias.spice
MISMATCH := $(BUILD)/mismatch/$(subst /,_,$(basename $(NETLIST)))_$(RUNS)

bias-mismatch:
	@if [ "$(NETLIST)" = "$(BUILD)/extracted/cgm_bias.spice" ]; then \
	    $(MAKE) --no-print-directory layouts && signoff extract signoff/integrator.toml cgm_bias || exit 1; \
	fi
	@rm -rf $(MISMATCH)
	tclsh tools/bias_mismatch.tcl -runs $(RUNS) -parallel $(PARALLEL) $(NETLIST) $(MISMATCH)

# Expected sigma of that current from the kit's mismatch constants and the
# loop's sensitivities, on the schematic
bias-mismatch-hand:
	@rm -rf $(BUILD)/mismatch/hand
	tclsh tools/bias_mismatch_hand.tcl blocks/cgm_bias/cgm_bias.spice $(BUILD)/mismatch/hand

clean:
	rm -rf $(BUILD)
