# ---------------------------------------------------------------------------
# Makefile   Netlists, unit tests and sign-off of krait-rx
# ---------------------------------------------------------------------------
CELLS    := tia dcc la_stage osc drv bias krait_rx
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
SPICE    := $(CELLS:%=build/spice/%.spice)
TCLSH    ?= tclsh

.PHONY: all eye netlist unit test signoff clean
.DELETE_ON_ERROR:

all: eye

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
netlist: $(SPICE) build/stim/prbs7.inc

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

# ---------------------------------------------------------------------------
# Benches and tests
# ---------------------------------------------------------------------------
eye: netlist
	signoff sim signoff/krait_rx.toml eye --corner tt

unit:
	$(TCLSH) tests/unit/all.tcl

signoff: netlist
	@for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist unit signoff

clean:
	rm -rf build
