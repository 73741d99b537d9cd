# ------------------------------------------------------------------------------
# Makefile    Netlists, characterisation and sign-off of Ondavo
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
LEAVES  := driver pa bias clamp level_shifter match_in match_mid match_out trim
NETLIST := $(LEAVES:%=build/xschem/%.spice)
BENCHES := sparam power quiescent powerdown wakeup ripple biasstep mismatch system
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc
export PDK := ihp-sg13g2

.PHONY: all netlist logic characterise test unit signoff pending loadpull crossings \
        powerdown-states decap clean

all: netlist logic characterise

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

netlist: $(NETLIST)

# xschem needs its user folder, and runs one at a time to avoid clashes
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

logic: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Characterisation at the typical corner
# ------------------------------------------------------------------------------

characterise: netlist logic
	@for bench in $(BENCHES); do \
	  signoff sim signoff/ondavo.toml $$bench --corner tt > build/characterise.$$bench.log 2>&1; \
	  head -1 build/characterise.$$bench.log; \
	done
	@echo
	@head -2 build/signoff/ondavo.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/ondavo.sim.$$bench/spec/table.md; done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist logic unit signoff pending

unit:
	tclsh tests/test_measure.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in runs/
# ------------------------------------------------------------------------------

loadpull: netlist
	tclsh tcl/loadpull.tcl | tee runs/loadpull_tt.txt

# Shortest benches at the crossings the ranges allow
CROSSINGS := "--corner slow" "--corner fast --at vdd=2.375" "--corner slow --at temp=125"
CROSSING_BENCHES := sparam quiescent powerdown wakeup ripple biasstep

crossings: netlist logic
	@{ echo "# make crossings: signoff sim of each bench at each crossing, schematic"; \
	for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/ondavo.toml $$bench $$crossing 2>&1 | head -1; \
	done; done; } | tee runs/crossings.txt

# CB decap plate inductance at zero and twice its estimate
decap: netlist
	@{ echo "# make decap: signoff sim sparam with the CB plate inductance scaled, schematic"; \
	for corner in tt slow fast; do for scale in 0 2; do \
	  signoff sim signoff/ondavo.toml sparam --corner $$corner --at ldec_scale=$$scale 2>&1 | head -1; \
	done; done; } | tee runs/decap.txt

powerdown-states: netlist logic
	@for corner in fast slow; do \
	  signoff sim signoff/ondavo.toml powerdown_states --corner $$corner > /dev/null 2>&1; \
	  tclsh tcl/powerdown_table.tcl build/signoff/ondavo.sim.powerdown_states/spec/powerdown_states/$$corner/run.log \
	    "Ondavo enable states at corner $$corner, schematic, signoff sim powerdown_states" \
	    > runs/powerdown_states_$$corner.txt || exit 1; \
	done

clean:
	rm -rf build
