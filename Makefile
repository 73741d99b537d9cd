# ------------------------------------------------------------------------------
# Makefile    Netlists, characterisation and sign-off of Ondavo
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
LEAVES  := driver pa bias clamp level_shifter match_in match_mid match_out trim
NETLIST := $(LEAVES:%=build/xschem/%.spice)
BENCHES := sparam drv_sparam power quiescent powerdown wakeup ripple biasstep mismatch loopgain system \
           model stages seqbench seqreset seqflow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc
export PDK := ihp-sg13g2

# Netlists of every macro run: pa extracted from its layout, the rest schematic
VIEWS   := extracted pa, other blocks schematic

.PHONY: all netlist logic characterise test unit signoff pending loadpull crossings \
        powerdown-states decap iref-line plot-tools ripple-sweep op1db-band op1db-fine trim-curve clean \
        model-params model-band model-chirp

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

# One bench a job on one core each, so make -jN runs N benches at once on about
# N cores. characterise/ondavo.toml leaves out the rows of the crossing of
# slow process and 125 C, so only rows that hold at tt are run and printed.
characterise: $(BENCHES:%=build/characterise.%.log)
	@echo
	@echo "Rows at the typical corner, $(VIEWS)"
	@tclsh tcl/results_table.tcl characterised characterise/ondavo.toml \
	  $(BENCHES:%=build/signoff/ondavo.sim.%/spec)

build/characterise.%.log: netlist logic layout
	@signoff sim characterise/ondavo.toml $* --corner tt -j 1 > $@.tmp 2>&1 \
	  && { mv $@.tmp $@; echo "$*: run at tt"; } || { mv $@.tmp $@.failed; echo "$*: failed, see $@.failed"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist logic unit layout-spacing signoff pending

unit:
	tclsh tests/test_measure.tcl
	tclsh tests/test_trim.tcl
	tclsh tests/test_seqflow.tcl
	tclsh tests/test_model.tcl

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

# gnuplot draws the plots of doc/plots
plot-tools:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

loadpull: netlist plot-tools
	tclsh tcl/loadpull.tcl | tee runs/loadpull_tt.txt

# Datasheet plots from the data files of a sign-off run
RUN ?= build/signoff/ondavo/spec

.PHONY: plots

plots: plot-tools
	tclsh tcl/plots.tcl $(RUN)

# Shortest benches at the crossings the ranges allow. The passive crossings are
# corners of crossings/passives.toml, which CI does not run.
CROSSINGS := "signoff/ondavo.toml --corner slow" \
             "signoff/ondavo.toml --corner fast --at vdd=2.375" \
             "signoff/ondavo.toml --corner slow --at temp=125" \
             "crossings/passives.toml --corner slow_mos_fast_passives" \
             "crossings/passives.toml --corner fast_mos_slow_passives"
CROSSING_BENCHES := sparam quiescent powerdown wakeup ripple biasstep loopgain

crossings: netlist logic layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@n=0; for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  n=$$((n + 1)); echo "$$n $$bench $$crossing"; \
	done; done | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'n=$$0; bench=$$1; config=$$2; shift 2; \
	  signoff sim $$config $$bench "$$@" --out build/crossings/run_$$n 2>&1 | grep "^$$bench " > build/crossings/$$n.txt'
	@{ echo "# make crossings: signoff sim of each bench at each crossing, $(VIEWS)"; \
	for n in $$(ls build/crossings/*.txt | sed 's|.*/||;s|\.txt||' | sort -n); do cat build/crossings/$$n.txt; done; } \
	  | tee runs/crossings.txt

# Inductance estimates at zero, as drawn and doubled, each with the matching
# inductors' loss at 79 GHz and at its DC estimate
decap: netlist layout
	@{ echo "# make decap: signoff sim sparam with every inductance estimate scaled and the"; \
	echo "# matching inductors' resistance at its DC estimate (ind_rdc=1), $(VIEWS)"; \
	for corner in tt slow fast; do for scale in 0 1 2; do for rdc in 0 1; do \
	  signoff sim signoff/ondavo.toml sparam --corner $$corner --at est_scale=$$scale --at ind_rdc=$$rdc 2>&1 | head -1; \
	done; done; done; \
	echo "# gain and OP1dB at slow process, 125 C and 2.375 V, every estimate as drawn and doubled"; \
	for scale in 1 2; do \
	  signoff sim signoff/ondavo.toml sparam --corner slow --at temp=125 --at est_scale=$$scale 2>&1 | head -1; \
	  signoff sim signoff/ondavo.toml power --corner slow --at temp=125 --at est_scale=$$scale 2>&1 \
	    | grep -o "^power [^:]*:\|op1db_dbm=[^,]*\|psat_dbm=[^,]*\|pae_peak_pct=[^,]*" | tr '\n' ' '; echo; \
	done; } | tee runs/decap.txt

# Largest host line capacitance on iref that still meets wake-up
IREF_LINES := 1p 2p 3p 4p 5p

iref-line: netlist logic layout
	@rm -rf build/iref_line && mkdir -p build/iref_line
	@for corner in tt slow fast; do for cline in $(IREF_LINES); do echo "$$corner $$cline"; done; done \
	  | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'signoff sim signoff/ondavo.toml wakeup --corner $$0 --at iref_cline=$$1 \
	      --out build/iref_line/$$0_$$1 2>&1 | head -1 > build/iref_line/$$0_$$1.txt'
	@{ echo "# make iref-line: signoff sim wakeup with the host's iref line capacitance swept, $(VIEWS)"; \
	for corner in tt slow fast; do for cline in $(IREF_LINES); do cat build/iref_line/$${corner}_$$cline.txt; done; done; } \
	  | tee runs/iref_line.txt

powerdown-states: netlist logic layout
	@for corner in fast slow; do \
	  signoff sim signoff/ondavo.toml powerdown_states --corner $$corner > /dev/null 2>&1; \
	  tclsh tcl/powerdown_table.tcl build/signoff/ondavo.sim.powerdown_states/spec/powerdown_states/$$corner/run.log \
	    "Ondavo enable states at corner $$corner, $(VIEWS), signoff sim powerdown_states" \
	    > runs/powerdown_states_$$corner.txt || exit 1; \
	done

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Ripple and band sweeps, recorded in runs/
# ------------------------------------------------------------------------------

RIPPLE_FREQS := 1e4 3e4 1e5 3e5 1e6 3e6 1e7
# Runs side by side, one thread each
SWEEP_JOBS ?= 6

ripple-sweep: netlist layout
	@mkdir -p build/ripple_sweep
	@for corner in tt slow fast; do for freq in $(RIPPLE_FREQS); do echo "$$corner $$freq"; done; done \
	  | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'signoff sim signoff/ondavo.toml ripple --corner $$0 --at ripple_freq=$$1 \
	      --out build/ripple_sweep/$$0_$$1 2>&1 | head -1 > build/ripple_sweep/$$0_$$1.txt'
	@{ echo "# make ripple-sweep: signoff sim ripple at each rail ripple frequency, $(VIEWS)"; \
	for corner in tt slow fast; do for freq in $(RIPPLE_FREQS); do \
	  cat build/ripple_sweep/$${corner}_$$freq.txt; \
	done; done; } | tee runs/ripple_sweep.txt

# Reading change of every trim code on a nominal part at 2.5 V, in the folder
# of a --samples 0 mismatch run of each corner's process
TRIM_CORNERS := tt slow fast

trim-curve: netlist layout
	@mkdir -p build/trim_curve
	@for corner in $(TRIM_CORNERS); do echo $$corner; done | xargs -P 3 -L 1 sh -c 'corner=$$0; \
	  run=build/trim_curve/$$corner/spec/mismatch/$$corner; \
	  signoff sim signoff/ondavo.toml mismatch --corner $$corner --samples 0 --out build/trim_curve/$$corner \
	    > build/trim_curve/$$corner.run.log 2>&1 || { cat build/trim_curve/$$corner.run.log; exit 1; }; \
	  SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice SIGNOFF_DIR=$(CURDIR)/$$run \
	    SPICE_USERINIT_DIR=$(CURDIR)/build/trim_curve/$$corner/spice \
	    tclsh tcl/mismatch.tcl curve > build/trim_curve/$$corner.log || exit 1; \
	  file=runs/trim_curve.txt; [ $$corner = tt ] || file=runs/trim_curve_$$corner.txt; \
	  tclsh tcl/trim_curve.tcl build/trim_curve/$$corner.log \
	    "make trim-curve: tclsh tcl/mismatch.tcl curve in the folder of signoff sim mismatch --corner $$corner --samples 0 at 2.5 V, $(VIEWS)" \
	    > $$file.tmp && mv $$file.tmp $$file'
	@cat runs/trim_curve.txt runs/trim_curve_slow.txt runs/trim_curve_fast.txt

# OP1dB across the band at slow process, 125 C and 2.375 V
op1db-band: netlist layout
	@mkdir -p build/op1db_band
	@for freq in 76e9 79e9 81e9; do echo $$freq; done \
	  | xargs -P 3 -L 1 sh -c 'signoff sim signoff/ondavo.toml power --corner slow --at temp=125 --at rf_freq=$$0 \
	      --out build/op1db_band/$$0 2>&1 | head -1 > build/op1db_band/$$0.txt'
	@{ echo "# make op1db-band: signoff sim power --corner slow --at temp=125 at each carrier, $(VIEWS)"; \
	for freq in 76e9 79e9 81e9; do cat build/op1db_band/$$freq.txt; done; } | tee runs/op1db_band.txt

# The power bench's OP1dB against 1 dB levels held 15 ns across compression,
# at tt and at slow process, 125 C and 2.375 V, side by side. Each run takes
# one to two hours on one thread.
FINE_RUNS := "tt --corner tt --at fine_start=-24" \
             "slow_hot --corner slow --at temp=125 --at fine_start=-18"
FINE_NAMES := tt slow_hot

op1db-fine: netlist layout
	@mkdir -p build/signoff
	@printf '%s\n' $(FINE_RUNS) | xargs -P 2 -L 1 sh -c 'name=$$0; \
	  signoff sim signoff/ondavo.toml power_fine "$$@" --out build/signoff/op1db_fine_$$name 2>&1 \
	    | head -1 > build/signoff/op1db_fine_$$name.txt'
	@{ echo "# make op1db-fine: signoff sim power_fine, 1 dB levels held 15 ns, $(VIEWS)"; \
	for name in $(FINE_NAMES); do \
	  cat build/signoff/op1db_fine_$$name.txt build/signoff/op1db_fine_$$name/spec/power_fine/*/power.dat; \
	done; } | tee runs/op1db_fine.txt

# ------------------------------------------------------------------------------
# Drawn PA core
# ------------------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-spacing layout-plot pa-stability

# Magic ends a batch script without an exit code, so the log is checked
layout:
	@mkdir -p build/layout
	$(MAGIC) layout/pa.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -q '^pa written' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# Wide-line metal spacings, which the kit's KLayout deck does not report
layout-spacing: layout
	$(MAGIC) layout/spacing.tcl > build/layout/spacing.log 2>&1 < /dev/null
	@grep '^M[1-5]\.[ef]: \|^pa spacing' build/layout/spacing.log || true
	@grep -q '^pa spacing clean' build/layout/spacing.log

signoff: layout

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds_file=build/layout/pa.gds -rd png_file=doc/plots/pa_layout.png

# k of the stage at each corner, extracted layout against schematic
pa-stability: netlist layout
	@{ echo "# make pa-stability: signoff sim signoff/pa.toml pa_sparam at each corner, extracted layout and schematic"; \
	for corner in tt slow fast; do \
	  signoff sim signoff/pa.toml pa_sparam --corner $$corner 2>&1 | head -1 | sed 's/$$/  extracted/'; \
	done; \
	for corner in tt slow fast; do \
	  signoff sim signoff/pa.toml pa_sparam --corner $$corner --schematic 2>&1 | head -1 | sed 's/$$/  schematic/'; \
	done; } | tee runs/pa_stability.txt

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
# Each parameter set comes from the model bench at its corner, and the band
# and chirp records run the model alone on those sets.

MODEL_RUNS := "tt --corner tt" "slow --corner slow" "fast --corner fast" \
              "slow_hot --corner slow --at temp=125"

model-params: netlist logic layout
	@{ echo "# make model-params: signoff sim model at each corner, $(VIEWS)"; \
	status=0; for run in $(MODEL_RUNS); do \
	  set -- $$run; name=$$1; shift; \
	  rm -rf build/signoff/ondavo.sim.model; \
	  signoff sim signoff/ondavo.toml model "$$@" > build/model_$$name.log 2>&1; \
	  head -2 build/model_$$name.log | sed "s/^/$$name: /"; \
	  params=$$(find build/signoff/ondavo.sim.model/spec/model -name ondavo_params.svh); \
	  if [ $$(echo "$$params" | grep -c .) -eq 1 ] && grep -q '^op1db_error_db = ' $$(dirname $$params)/command.log; then \
	    cp $$(dirname $$params)/command.log build/model_$$name.command.log; \
	    grep '^cpu_minutes = ' build/model_$$name.command.log | sed "s/^/$$name: /"; \
	    mkdir -p model/params/$$name && cp $$params model/params/$$name/; \
	  else echo "$$name: failed, no parameters written (build/model_$$name.log)"; status=1; fi; \
	done; exit $$status; } 2>&1 | tee runs/model_params.txt; exit $${PIPESTATUS[0]}

model-band:
	@tclsh tcl/model.tcl band > runs/model_band.txt; status=$$?; cat runs/model_band.txt; exit $$status

model-chirp:
	@tclsh tcl/model.tcl chirp > runs/model_chirp.txt; status=$$?; cat runs/model_chirp.txt; exit $$status
