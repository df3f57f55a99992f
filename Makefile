# Hoalif build

CELLS = hoalif_input_quad hoalif_booster hoalif_load hoalif_offset_loop hoalif_bias hoalif_top hoalif_window
BENCHES = ac noise offset wakeup supply powerdown stability offsetstep boostnoise vddsweep regulator swing preset recover psrr

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CONFIG = signoff/hoalif.toml
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_DIR = build/xschem
NETLISTS = $(CELLS:%=build/%.spice)
SEQUENCER = build/hoalif_seq.vvp

# Routed sequencer
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_WORK = build/flow
ROUTED = build/hoalif_seq_routed.v
CELL_MODELS = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
FLOW_SOURCES = rtl/hoalif_seq.sv $(wildcard flow/*.tcl flow/*.mk flow/*.sdc)

# Drawn core
LAYOUT_CELLS = hoalif_input_quad hoalif_booster hoalif_offset_loop hoalif_load hoalif_bias hoalif_top hoalif_window hoalif_core
LAYOUT = $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYER_COLOURS = $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
LAYOUT_PLOT = doc/plots/layout.png

# Simulation, test and sign-off commands
SIM = signoff sim $(CONFIG)
SIM_FLAGS = --corner tt --samples 0
CHECK = tclsh tests/measure_test.tcl
SIGNOFF_RUN = signoff run $(CONFIG)
CORE_RUN = signoff run signoff/hoalif_core.toml

# xschem keeps its state under HOME, so it gets its own HOME inside build/.
# Only the last --tcl option is honoured, so every setting goes in one.
# The TCP listener is disabled because parallel netlists would compete for its port.
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}
XSCHEM_HOME = $(CURDIR)/$(XSCHEM_DIR)/home

SHELL = /bin/bash
.SHELLFLAGS = -eu -o pipefail -c
.SUFFIXES:
.DELETE_ON_ERROR:
.PHONY: all netlists rtl layout layout-plot core benches check signoff test vddsweep crossings plots clean

# Stop with a message when a tool is not on PATH
require = @for tool in $(1); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 127; }; \
	done

all: netlists rtl layout benches

netlists: $(NETLISTS)

rtl: $(SEQUENCER)

build:
	mkdir -p $@

# Netlist one leaf cell
$(NETLISTS): build/%.spice: cells/%.sch cells/%.sym | build
	$(call require,xschem grep awk)
	@test -f $(XSCHEMRC) || { echo "error: $(XSCHEMRC) not found (check PDK_ROOT and PDK)" >&2; exit 1; }
	@rm -rf $@ $(XSCHEM_DIR)/$*
	@mkdir -p $(XSCHEM_DIR)/$* $(XSCHEM_HOME)/.xschem
	@echo "xschem: cells/$*.sch -> $@"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' \
	    -o $(XSCHEM_DIR)/$* -N $*.spice cells/$*.sch </dev/null >$(XSCHEM_DIR)/$*.log 2>&1 \
	  || { cat $(XSCHEM_DIR)/$*.log >&2; echo "error: xschem failed on cells/$*.sch" >&2; exit 1; }

# xschem exits 0 after a missing symbol, an unreadable line or an open net, so its log is read too
	@if grep -E 'Error|not found|unable to open|SKIPPING|IS MISSING|open net' \
	    $(XSCHEM_DIR)/$*.log $(XSCHEM_DIR)/$*/$*.spice >&2; then \
	  echo "error: xschem reported problems in cells/$*.sch (log: $(XSCHEM_DIR)/$*.log)" >&2; exit 1; \
	fi
	@grep -q '^\.subckt $* ' $(XSCHEM_DIR)/$*/$*.spice \
	  || { echo "error: xschem wrote no .subckt $* for cells/$*.sch" >&2; exit 1; }
	@grep -q '^\.ends' $(XSCHEM_DIR)/$*/$*.spice \
	  || { echo "error: the netlist of cells/$*.sch has no .ends" >&2; exit 1; }

# Strip comments and blank lines
	@awk '!/^\*/ && NF' $(XSCHEM_DIR)/$*/$*.spice > $@.tmp

# Allow kit devices only
	@if grep -v -E '^(\.subckt $* |\.ends$$|X[^ ]+ .* sky130_fd_pr__[a-z0-9_]+ |\+ )' $@.tmp >&2; then \
	  rm -f $@.tmp; echo "error: cells/$*.sch holds lines other than kit devices (above)" >&2; exit 1; \
	fi
	@grep -q '^X' $@.tmp || { rm -f $@.tmp; echo "error: cells/$*.sch has no devices" >&2; exit 1; }

# Every net carries a label, so an automatic name means a label missed its terminal
	@if grep -w -E 'net[0-9]+' $@.tmp >&2; then \
	  rm -f $@.tmp; echo "error: unlabelled net in cells/$*.sch (a label is off its terminal)" >&2; exit 1; \
	fi
	@mv $@.tmp $@

# Draw the core, one run for each GDS (see the end of the script). Magic loads a
# generated cell from its folder before generating it again, so every run starts
# from an empty one.
layout: $(LAYOUT)

$(LAYOUT) &: layout/hoalif_core.tcl | build
	$(call require,magic)
	@test -f $(MAGICRC) || { echo "error: $(MAGICRC) not found (check PDK_ROOT and PDK)" >&2; exit 1; }
	@rm -rf build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic: layout/hoalif_core.tcl -> build/layout/$$cell.gds"; \
	  mkdir -p build/layout/$$cell; \
	  (cd build/layout/$$cell && LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
	      ../../../layout/hoalif_core.tcl </dev/null >magic.log 2>&1) \
	    || { tail -20 build/layout/$$cell/magic.log >&2; \
	         echo "error: magic failed on layout/hoalif_core.tcl (log: build/layout/$$cell/magic.log)" >&2; exit 1; }; \
	  test -s build/layout/$$cell/$$cell.gds \
	    || { echo "error: magic wrote no $$cell.gds (log: build/layout/$$cell/magic.log)" >&2; exit 1; }; \
	  mv build/layout/$$cell/$$cell.gds build/layout/; \
	done
	@grep '^layout:' build/layout/hoalif_core/magic.log

# Sign off the drawn cells alone: DRC, LVS and one row on each block
core: netlists layout
	$(call require,signoff ngspice)
	$(CORE_RUN)

# Redraw the committed layout plot
layout-plot: build/layout/hoalif_core.gds
	$(call require,klayout)
	@test -n "$${PYTHON_EXE:-}" || { echo "error: PYTHON_EXE is not set (it must have the klayout module)" >&2; exit 1; }
	LAYOUT_GDS=$< LAYOUT_PNG=$(LAYOUT_PLOT) LAYOUT_LYP=$(LAYER_COLOURS) $$PYTHON_EXE doc/plots/plot_layout.py

# Compile the routed sequencer with the kit's cell models
$(SEQUENCER): $(ROUTED) flow/hoalif_seq_cosim.sv | build
	$(call require,iverilog)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s hoalif_seq -o $@ \
	  flow/hoalif_seq_cosim.sv $(ROUTED) $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# Run every bench at typical, stopping at the first failure
benches: netlists rtl layout
	$(call require,signoff ngspice tclsh)
	@for bench in $(BENCHES); do \
	  echo "== bench $$bench (tt) =="; \
	  $(SIM) $$bench $(SIM_FLAGS) || { echo "error: bench $$bench failed" >&2; exit 1; }; \
	done

vddsweep: netlists rtl layout
	$(call require,signoff ngspice)
	$(SIM) vddsweep $(SIM_FLAGS)

# Run each block's shortest bench at the crossings of the supply, temperature
# and process ranges, outside CI
CROSSINGS = ss_cold_high_supply,ff_hot_low_supply,sf_cold_low_supply,fs_cold_low_supply,tt_cold_low_supply,ss_hot_low_passives,ff_cold_high_passives

crossings: netlists rtl layout
	$(call require,signoff ngspice)
	signoff sim crossings/hoalif_crossings.toml ac noise stability wakeup vddsweep regulator swing \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings 2>&1 | tee build/crossings.log

# Redraw the committed plots from runs of their own, outside CI
plots: plot-corners plot-wakeup plot-irr

check:
	$(call require,tclsh)
	$(CHECK)

# Sequencer: routed netlist, flow report tests and testbenches

.PHONY: flow check-flow logic reset

# Route the sequencer, and rename the routed module so that the wrapper
# that keeps the RTL's port order can take the name hoalif_seq
$(ROUTED): $(FLOW_SOURCES) | build
	$(call require,tclsh make yosys openroad)
	tclsh flow/run_flow.tcl $(FLOW_WORK)
	@{ echo '// Generated by make from the final netlist of flow/run_flow.tcl, do not edit'; \
	   echo '`timescale 1ns / 1ps'; \
	   sed 's/^module hoalif_seq (/module hoalif_seq_routed (/' $(FLOW_WORK)/results/sky130hd/hoalif_seq/base/6_final.v; \
	 } > $@.tmp
	@grep -q '^module hoalif_seq_routed (' $@.tmp || { rm -f $@.tmp; echo "error: no module hoalif_seq in the routed netlist" >&2; exit 1; }
	@mv $@.tmp $@

flow: $(ROUTED)

check: check-flow

check-flow:
	$(call require,tclsh)
	tclsh tests/flow_test.tcl

logic:
	$(call require,tclsh iverilog vvp)
	tclsh tb/run_bench.tcl logic

reset: $(ROUTED)
	$(call require,tclsh iverilog vvp)
	tclsh tb/run_bench.tcl reset

signoff: netlists rtl layout
	$(call require,signoff)
	$(SIGNOFF_RUN)

# Build, test the measurements and sign off. The pending rows are printed
# even when sign-off fails, because they explain most of what failed.
test: netlists rtl layout check
	$(call require,tclsh signoff ngspice)
	@status=0; \
	$(CORE_RUN) || status=$$?; \
	$(SIGNOFF_RUN) || status=$$?; \
	echo; echo "== Pending rows (signoff/pending) =="; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(signoff/pending does not exist)"; fi; \
	if [ $$status -ne 0 ]; then echo "error: a signoff run exited with status $$status" >&2; fi; \
	exit $$status

clean:
	rm -rf build

# Real-number model: its tests run with `make check` and `make test`, and its
# sweeps over the band and over mismatch are recorded in model/results outside CI
MODEL_CHECK = tclsh tests/model_test.tcl
MODEL_CORNERS = tt,ss_hot,ff_cold,ss_cold
MODEL_SWEEPS = build/model-sweeps
MODEL_SAMPLES = 20

.PHONY: model-check model model-sweeps

check: model-check

model-check:
	$(call require,tclsh iverilog vvp ngspice)
	$(MODEL_CHECK)

model: netlists layout
	$(call require,signoff ngspice iverilog vvp tclsh)
	$(SIM) model $(SIM_FLAGS)

# Band sweep at every corner, then 20 fixed-seed mismatch samples a corner;
# every run is collected, failed ones too, before the target fails
model-sweeps: netlists layout
	$(call require,signoff ngspice iverilog vvp tclsh)
	@rm -rf $(MODEL_SWEEPS) && mkdir -p $(MODEL_SWEEPS) model/results
	@status=0; \
	$(SIM) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(MODEL_SWEEPS)/band \
	  2>&1 | tee $(MODEL_SWEEPS)/band.log || status=1; \
	$(SIM) model --corner $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) -j 2 --out $(MODEL_SWEEPS)/mismatch \
	  2>&1 | tee $(MODEL_SWEEPS)/mismatch.log || status=1; \
	tclsh model/write_corners.tcl $(MODEL_SWEEPS)/band model/hoalif_model_corners.svh || status=1; \
	tclsh model/collect_sweeps.tcl $(MODEL_SWEEPS)/band $(MODEL_SWEEPS)/mismatch model/results || status=1; \
	exit $$status

# Datasheet results, outside CI: every bench of the datasheet's table at the
# four corners, once on the extracted core and once on its schematics
DATASHEET_BENCHES = ac noise offset wakeup supply powerdown stability recover offsetstep regulator preset vddsweep swing psrr
DATASHEET_CORNERS = tt,ss_hot,ff_cold,ss_cold
DATASHEET_SIM = $(SIM) $(DATASHEET_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0 -j 2

.PHONY: datasheet-results datasheet-extracted datasheet-schematic

datasheet-extracted: netlists rtl layout
	$(call require,signoff ngspice tclsh)
	@rm -rf build/datasheet/extracted
	@mkdir -p build/datasheet
	$(DATASHEET_SIM) --out build/datasheet/extracted 2>&1 | tee build/datasheet/extracted.log

datasheet-schematic: netlists rtl layout
	$(call require,signoff ngspice tclsh)
	@rm -rf build/datasheet/schematic
	@mkdir -p build/datasheet
	$(DATASHEET_SIM) --schematic --out build/datasheet/schematic 2>&1 | tee build/datasheet/schematic.log

# Run the extracted and schematic sets one after the other, so that no more
# than two simulations run at once, and write the tables. signoff sim exits
# non-zero on a missed row too, so the tables are written whatever the runs
# return, and the status is passed on after them.
datasheet-results: netlists rtl layout
	$(call require,signoff ngspice tclsh)
	@status=0; \
	$(MAKE) --no-print-directory datasheet-extracted || status=$$?; \
	$(MAKE) --no-print-directory datasheet-schematic || status=$$?; \
	tclsh doc/datasheet_results.tcl build/datasheet/schematic build/datasheet/extracted doc/datasheet.md || status=$$?; \
	if [ $$status -ne 0 ]; then \
	  echo "error: a datasheet run exited with status $$status (a missed row or a failed run, see build/datasheet/*.log)" >&2; \
	fi; \
	exit $$status

# Run the plots' simulations one set at a time, even under make -j
.NOTPARALLEL: plots

# Datasheet plots
PLOT_CORNERS = tt ss_hot ff_cold ss_cold
IRR_BAND = model/results/irr_band.csv

.PHONY: plot-corners plot-wakeup plot-irr

plot-corners: netlists rtl layout
	$(call require,signoff ngspice tclsh gnuplot)
	@rm -rf build/plots/corners
	$(SIM) ac noise --corner $(DATASHEET_CORNERS) --samples 0 -j 2 --out build/plots/corners
	tclsh doc/plots/plot_ac.tcl doc/plots/ac_response.png \
	  $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/corners/spec/ac/$(corner))
	tclsh doc/plots/plot_noise.tcl doc/plots/noise_figure.png \
	  $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/corners/spec/noise/$(corner))

plot-wakeup: netlists rtl layout
	$(call require,signoff ngspice tclsh gnuplot)
	@rm -rf build/plots/wakeup
	$(SIM) wakeup --corner tt --samples 0 --out build/plots/wakeup
	tclsh doc/plots/plot_wakeup.tcl doc/plots/wakeup.png build/plots/wakeup/spec/wakeup/tt

plot-irr:
	$(call require,tclsh gnuplot)
	@test -f $(IRR_BAND) || { echo "error: $(IRR_BAND) not found (the model's image-rejection sweep)" >&2; exit 1; }
	tclsh doc/plots/plot_irr.tcl doc/plots/irr_band.png $(IRR_BAND)
