# ---------------------------------------------------------------------------
# Makefile   Netlists, unit tests and sign-off of krait-rx
# ---------------------------------------------------------------------------
CELLS    := tia dcc la_stage osc drv bias imon sigdet logic_io krait_rx
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
SPICE    := $(CELLS:%=build/spice/%.spice)
TCLSH    ?= tclsh

.PHONY: all eye plots netlist unit test signoff clean
.DELETE_ON_ERROR:

all: eye

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
STIMULI  := prbs7 los los_levels step_up step_down track15_worst track15_seed

netlist: $(SPICE) $(STIMULI:%=build/stim/%.inc) build/rtl/los_ctrl.vvp

# xschem's exit code is no error flag: the complete top netlist came out with
# code 10. The netlist itself is checked instead.
build/spice/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" \
	  -o build/spice $< > build/spice/$*.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/spice/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$*: no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$*: missing symbol"; rm -f $@; exit 1; }
	@test $$(grep -c '^\.subckt ' $@) -eq $$(grep -c '^\.ends' $@) || { echo "$*: cut-off netlist"; rm -f $@; exit 1; }

build/stim/prbs7.inc: scripts/prbs7.tcl
	@mkdir -p build/stim
	$(TCLSH) scripts/prbs7.tcl -out $@

# The logic as d_cosim runs it inside every bench
build/rtl/los_ctrl.vvp: rtl/los_ctrl_cosim.sv rtl/los_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s los_ctrl_cosim -o $@ rtl/los_ctrl_cosim.sv rtl/los_ctrl.sv

# ---------------------------------------------------------------------------
# Stimuli of the loss-of-signal and tracking benches
# ---------------------------------------------------------------------------
# TRACK_WORST_BIT is the first bit of the 600-bit window of 2^15-1 that the
# model's tracking run finds worst at tt. The worst window's stream starts
# 5000 bits ahead of it, the seed window's 1600.
TRACK_WORST_BIT ?= 968
PATTERN         := $(TCLSH) scripts/pattern.tcl
SOURCE_DEFAULTS  = rate=1e9 edge=100p

build/stim/los.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name los_source -bits 1000 -segments "0 imean ipp 500 imean ipp_after" \
	  -parameters "imean=100u ipp=16u ipp_after=4u $(SOURCE_DEFAULTS)"

# PRBS7 of unit amplitude, which the level bench scales by its ramp
build/stim/los_levels.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name unit_source -bits 2800 -segments "0 imean ipp" \
	  -parameters "imean=0 ipp=2 $(SOURCE_DEFAULTS)"

build/stim/step_up.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name step_up_source -bits 2500 -segments "0 0 0 100 imean ipp" \
	  -parameters "imean=200u ipp=20u $(SOURCE_DEFAULTS)"

build/stim/step_down.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name step_down_source -bits 2200 -segments "0 imean ipp 1600 0 0" \
	  -parameters "imean=200u ipp=20u $(SOURCE_DEFAULTS)"

build/stim/track15_worst.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name track15_worst_source -order 15 -offset $$(( $(TRACK_WORST_BIT) - 5000 )) \
	  -bits 5606 -segments "0 imean ipp" -parameters "imean=100u ipp=20u $(SOURCE_DEFAULTS)"

build/stim/track15_seed.inc: scripts/pattern.tcl scripts/prbs7.tcl Makefile
	@mkdir -p build/stim
	$(PATTERN) -out $@ -name track15_seed_source -order 15 -offset -1600 \
	  -bits 2206 -segments "0 imean ipp" -parameters "imean=100u ipp=20u $(SOURCE_DEFAULTS)"

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/layout/tia.mag

# Magic crashes when HOME is unset, so it gets a scratch one. The script
# deletes the old views first, so a run that stops early leaves no tia.mag.
build/layout/tia.mag: layout/tia.tcl
	@mkdir -p build/layout/home
	HOME=$${HOME:-$(CURDIR)/build/layout/home} magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/tia.tcl < /dev/null > build/layout/tia.log 2>&1 || { cat build/layout/tia.log; exit 1; }
	@! grep -n '^Error' build/layout/tia.log || exit 1
	@tail -n 1 $@ 2>/dev/null | grep -q '<< end >>' || { echo "tia: Magic wrote no complete $@"; exit 1; }

doc/plots/tia_layout.png: build/layout/tia.mag build/spice/tia.spice scripts/layout_png.py
	@mkdir -p doc/plots
	signoff extract signoff/tia.toml tia
	$(PYTHON_EXE) scripts/layout_png.py build/extracted/tia.gds $@

# ---------------------------------------------------------------------------
# Benches and tests
# ---------------------------------------------------------------------------
eye: netlist
	signoff sim signoff/krait_rx.toml eye --corner tt --samples 0

# Each bench runs at tt in its own folder under build/plots, at both means.
PLOT_RUNS  := build/plots
PLOT_SIM   := --corner tt --samples 0 --at imean=10u,200u -j 2
PLOT_BLOCK := extracted TIA, other blocks schematic
plot_runs   = $(PLOT_RUNS)/$(1)/spec/$(1)/tt_imean_10u $(PLOT_RUNS)/$(1)/spec/$(1)/tt_imean_200u
plot_from   = From the $(1) bench at tt, runs tt_imean_10u and tt_imean_200u in $(PLOT_RUNS)/$(1)/spec/$(1), $(PLOT_BLOCK). Drawn by make plots with scripts/curves.tcl.

plots: netlist doc/plots/tia_layout.png
	signoff sim signoff/krait_rx.toml eye      $(PLOT_SIM) --out $(PLOT_RUNS)/eye
	signoff sim signoff/krait_rx.toml chain_ac $(PLOT_SIM) --out $(PLOT_RUNS)/chain_ac
	signoff sim signoff/krait_rx.toml noise    $(PLOT_SIM) --out $(PLOT_RUNS)/noise
	signoff sim signoff/krait_rx.toml psr      $(PLOT_SIM) --out $(PLOT_RUNS)/psr
	for mean in 10u 200u; do \
	  $(TCLSH) scripts/eye_plot.tcl $(PLOT_RUNS)/eye/spec/eye/tt_imean_$$mean doc/plots/eye_tt_$$mean.png \
	    "From the eye bench at tt, run $(PLOT_RUNS)/eye/spec/eye/tt_imean_$$mean ($$mean mean, 20 uA p-p), $(PLOT_BLOCK). Drawn by make plots with scripts/eye_plot.tcl." \
	    || exit 1; \
	done
	$(TCLSH) scripts/curves.tcl response doc/plots/chain_response.png "$(call plot_from,chain_ac)" $(call plot_runs,chain_ac)
	$(TCLSH) scripts/curves.tcl noise doc/plots/noise_density.png "$(call plot_from,noise)" $(call plot_runs,noise)
	$(TCLSH) scripts/curves.tcl rejection doc/plots/supply_rejection.png "$(call plot_from,psr)" $(call plot_runs,psr)

# ---------------------------------------------------------------------------
# Crossings of the specification's ranges
# ---------------------------------------------------------------------------
CROSSING_CORNERS := tt slow cold fast fast_hot slow_rclow cold_rclow fast_hot_rchigh \
                    ss_rclow_hivdd ff_rchigh_cold ff_rchigh_hivdd sf_cold fs_cold
CROSSING_BENCHES := tia_ac chain_ac eye noise psr headroom tia_loop dcc_loop osc_loop startup imon \
                    los los_levels step_up step_down tracking model

# One bench at one corner a call, one core a call, four calls at once. A call
# that misses a row exits 1 and still leaves its table, which crossings.tcl
# reports. A call that leaves no table stops crossings.tcl.
.PHONY: crossings
crossings: netlist layout
	@mkdir -p build/signoff
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; \
	done | xargs -P 4 -L 1 sh -c \
	  'signoff sim benches/crossings.toml "$$1" --corner "$$0" --samples 0 -D corner="$$0" -j 1 \
	     > "build/signoff/crossings-$$0.$$1.log" 2>&1; echo "crossings $$0 $$1: exit $$?"'
	$(TCLSH) scripts/crossings.tcl

# ---------------------------------------------------------------------------
# Mismatch rows of the new blocks, outside CI
# ---------------------------------------------------------------------------
MISMATCH_RUNS ?= build/mismatch
MISMATCH_J    ?= 4
MISMATCH_SIM   = signoff sim benches/mismatch.toml

# One call a bench and corner. A call whose row misses still leaves its
# values, which the record shows; a call that leaves none stops mismatch.tcl.
.PHONY: mismatch mismatch-runs
mismatch: mismatch-runs
	$(TCLSH) scripts/mismatch.tcl $(MISMATCH_RUNS) doc/mismatch.md

mismatch-runs: netlist layout
	@for corner in tt fast_hot; do \
	  mkdir -p $(MISMATCH_RUNS)/los $(MISMATCH_RUNS)/imon; \
	  $(MISMATCH_SIM) los --corner $$corner --samples 20 --at imean=10u -j $(MISMATCH_J) \
	    --out $(MISMATCH_RUNS)/los/$$corner > $(MISMATCH_RUNS)/los/$$corner.log 2>&1; \
	  echo "mismatch los $$corner: exit $$?"; \
	  $(MISMATCH_SIM) imon --corner $$corner --samples 20 -j $(MISMATCH_J) \
	    --out $(MISMATCH_RUNS)/imon/$$corner > $(MISMATCH_RUNS)/imon/$$corner.log 2>&1; \
	  echo "mismatch imon $$corner: exit $$?"; \
	done
	@for corner in tt slow cold fast fast_hot; do \
	  mkdir -p $(MISMATCH_RUNS)/psr; \
	  $(MISMATCH_SIM) psr --corner $$corner --samples 20 --at imean=10u,200u --at track_forced=1 \
	    -j $(MISMATCH_J) --out $(MISMATCH_RUNS)/psr/$$corner > $(MISMATCH_RUNS)/psr/$$corner.log 2>&1; \
	  echo "mismatch psr $$corner: exit $$?"; \
	done

unit:
	$(TCLSH) tests/unit/all.tcl

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist unit signoff

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Real-number model
# ---------------------------------------------------------------------------
MODEL_FIT    := build/model_fit
MODEL_PARAMS ?= $(MODEL_FIT)/spec/model/tt/model_params.txt
MODEL_RUNS   ?= build/model_eye

# The model bench at tt fits the parameters from the block runs and leaves
# them in its run folder.
.PHONY: model-fit
model-fit: netlist layout
	signoff sim signoff/krait_rx.toml model --corner tt --samples 0 -j 1 --out $(MODEL_FIT)

$(MODEL_FIT)/spec/model/tt/model_params.txt:
	$(MAKE) model-fit

# Two long eyes and the search for the 300 mV rate take about 25 minutes on
# one core. Failed runs stay in the record, and the target then exits 1.
.PHONY: model-eye
model-eye: $(MODEL_PARAMS)
	@test -f "$(MODEL_PARAMS)" || { echo "model-eye: parameter file $(MODEL_PARAMS) does not exist"; exit 1; }
	$(TCLSH) scripts/model_eye.tcl $(MODEL_PARAMS) doc/model_eye.md $(MODEL_RUNS)

# Model against transistor jitter on the 600 bits after the seed of 2^15-1,
# in acquisition and in tracking, at both means: four tracking runs of about
# 5 minutes, the model bench at each mean for the fit, and four model runs.
# The record is written even when the agreement fails, and the target then
# exits 1.
MODEL_JITTER_RUNS := build/model_jitter
MODEL_JITTER_J    ?= 2

.PHONY: model-jitter
model-jitter: netlist layout
	signoff sim signoff/krait_rx.toml tracking --corner tt --samples 0 --at imean=10u,200u \
	  --at seed_window=1 --at released=0 --at track_forced=0,1 -j $(MODEL_JITTER_J) \
	  --out $(MODEL_JITTER_RUNS)/transistors
	signoff sim signoff/krait_rx.toml model --corner tt --samples 0 --at imean=10u,200u \
	  -j $(MODEL_JITTER_J) --out $(MODEL_JITTER_RUNS)/fit
	$(TCLSH) scripts/model_jitter.tcl $(MODEL_JITTER_RUNS) doc/model_jitter.md
