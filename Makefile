# ==============================================================================
# Makefile   ampquadlo build, tests and signoff
# ==============================================================================

PYTHON  := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test signoff tables plots datasheet blocks loop-full params compensation compensation-samples settling reach crossings layout currents merged core varactor-cv resistance resistance-tables flow div-clock window-samples loop-start clean

all: signoff

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: .venv/ready

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, beside the others and into its own log. The logs, the
# results tables and the CPU report follow in order, and the pending list comes last.
LOGS := build/signoff_logs

signoff: merged
	@rm -rf $(LOGS); mkdir -p $(LOGS); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== signoff run $$config"; cat $(LOGS)/$$name.log; \
	  if [ "$$(cat $(LOGS)/$$name.status 2>/dev/null)" != 0 ]; then \
	    echo "error: signoff run $$config failed"; status=1; \
	  fi; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "Results of $$name:"; \
	  cat build/signoff/$$name/spec/table.md || status=1; \
	done; \
	echo; $(PYTHON) -m ampquadlo.runs.cpu_report || status=1; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Generated files and longer runs
# ------------------------------------------------------------------------------

# the drawn QVCO core, from its script and the kit's PCells; never committed
layout: setup
	$(PYTHON) layout/qvco_core.py

# Largest DC current of every device of the schematic core at the hottest corners, for the
# layout's current-density budget. Its table layout/currents.json is committed.
currents: setup
	$(PYTHON) layout/currents.py

tables: setup
	$(PYTHON) tables/sweep.py

plots: setup
	$(PYTHON) doc/plots/make_plots.py
	$(PYTHON) doc/plots/phase_noise.py
	klayout -zz -r doc/plots/core_layout.py -rd gds=build/gds/qvco_core.gds \
	  -rd out=doc/plots/core_layout.png
	klayout -zz -r doc/plots/routed_logic.py -rd gds=$(FLOW_GDS) \
	  -rd out=doc/plots/routed_logic.png

# the datasheet's tables from the last make signoff: make datasheet RUN="CI's run of commit abc1234"
datasheet: setup
	@test -n "$(RUN)" || { echo "error: name the run, RUN=..." >&2; exit 1; }
	$(PYTHON) -m ampquadlo.runs.datasheet --run "$(RUN)" \
	  --config signoff/ampquadlo.toml=build/signoff/ampquadlo/spec/values.csv \
	  --config signoff/qvco_core.toml=build/signoff/qvco_core/spec/values.csv \
	  --flow-log build/signoff/ampquadlo/spec/flow/tt/command.log --out doc/datasheet_tables.rst

# block benches at one corner: make blocks CORNER=slow
CORNER ?= tt
blocks: setup
	@for deck in benches/blocks/*.sp; do \
	  echo "== $$deck $(CORNER)"; \
	  $(PYTHON) -m ampquadlo.runs.block $$deck --corner $(CORNER) || exit 1; \
	done

clean:
	rm -rf build

# the control logic through the kit's stock OpenROAD flow, into build/flow
FLOW_GDS := build/flow/results/ihp-sg13g2/ampquadlo_ctrl/base/6_final.gds
flow: setup
	$(PYTHON) flow/run_flow.py

# The divider clock record from a run that holds the tune bench:
# make div-clock VALUES=build/signoff/ampquadlo/spec/values.csv RUN="commit abc1234, tune bench"
VALUES ?= build/signoff/ampquadlo/spec/values.csv
div-clock: setup
	@test -n "$(RUN)" || { echo "error: name the run that wrote $(VALUES) with RUN=..."; exit 1; }
	$(PYTHON) -m ampquadlo.runs.flow div-clock $(VALUES) --run "$(RUN)"

# Clock-to-output of mon_comp's and vt_preset's comparators at slow and fast, in the record
# that the flow's input delays and the logic bench read (two ngspice runs at once)
.PHONY: comparator-delay
comparator-delay: setup
	$(PYTHON) -m ampquadlo.runs.comparator_delay

# Magic's extraction of the drawn core, then the project's own with its parallel fingers
# merged, which the core's extracted key names through [vars] merged. The extraction runs
# with merged empty because signoff extract copies the netlist that the key names.
merged: layout
	signoff extract signoff/qvco_core.toml qvco_core -D merged=
	$(PYTHON) -m ampquadlo.measurement.merge qvco_core

# the whole transistor loop for 1.2 us from 20 mV below lock: make loop-full CORNER=tt
loop-full: setup
	signoff sim signoff/ampquadlo.toml loop --corner $(CORNER) -D loop_mode=--full \
	  --out build/loop_full/$(CORNER)

# The QVCO's settled slow nodes, from one long held run at each corner's in-loop lock
# point, in the start record that the loop bench's closed deck starts from. signoff sim
# exits 1 because no row is printed in this mode, so the record's writer judges the runs:
# make loop-start [START_CORNERS=slow]
START_CORNERS ?= tt slow fast
START_OUT     ?= build/loop_start
loop-start: setup
	@mkdir -p build; for corner in $(START_CORNERS); do \
	  signoff sim signoff/ampquadlo.toml loop --corner $$corner -D loop_mode=--start \
	    --out $(START_OUT)/$$corner > $(START_OUT)_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m ampquadlo.measurement.startstate $(addprefix $(START_OUT)/,$(START_CORNERS))

# PFD, pump and filter at zero net charge alone, read for tones below fref:
# make servo-case CORNER=slow_cold VTUNE=0.50
VTUNE ?= 0.50
servo-case: setup
	signoff sim benches/crossings.toml pump --corner $(CORNER) --samples 0 \
	  -D pump_mode="--case $(VTUNE)" --out build/servo_case/$(CORNER)

# The typical parameter set of the logic bench, fitted by the model bench at tt. signoff
# sim exits 1 while the later work's model rows print no figure, so its status is left to
# the copy, which fails unless the fit wrote exactly one parameter set at tt.
params: setup
	rm -rf build/params
	-signoff sim signoff/ampquadlo.toml model --corner tt --out build/params
	$(PYTHON) -m ampquadlo.model.plant build/params ampquadlo/data/model_tt.json

# Each injected mismatch before and after the co-simulated trim with comp_en high and low,
# nominal devices, one corner after another, on the product's branch (1) and on copies with
# the branch BRANCHES times larger, which run the coupling case alone:
# make compensation [CORNERS=tt] [BRANCHES="1 4 10"] [CASES="none coupling_finger"] [MERGED=...]
CORNERS  ?= tt slow fast
BRANCHES ?= 1 4 10
CASES    ?= none coupling_finger tank_cap core_tail
MERGED   ?= build/merged/qvco_core.spice
WORKERS  ?= 3
compensation: setup
	@for corner in $(CORNERS); do \
	  for branch in $(BRANCHES); do \
	    cases="$(CASES)"; [ $$branch = 1 ] || cases="none coupling_finger"; \
	    signoff sim signoff/ampquadlo.toml iq --corner $$corner --samples 0 -D merged=$(MERGED) \
	      -D iq_mode="--compensation --branch $$branch --cases $$cases --workers $(WORKERS)" \
	      --out build/compensation/branch$$branch/$$corner || exit 1; \
	  done; \
	done

# The settling of a reading after a one-LSB step and after a search, coupling case at slow
settling: setup
	signoff sim signoff/ampquadlo.toml iq --corner slow --samples 0 -D merged=$(MERGED) \
	  -D iq_mode="--settling --workers $(WORKERS)" --out build/settling

# The same before and after trim under 8 mismatch samples at each corner, WORKERS samples at
# once. signoff exits 1 here because the iq rows are not printed in this mode, so the logs
# are judged by ampquadlo/runs/compensation.py.
compensation-samples: setup
	@for corner in $(CORNERS); do \
	  signoff sim signoff/ampquadlo.toml iq --corner $$corner --samples 8 -j $(WORKERS) \
	    -D merged=$(MERGED) -D iq_mode="--compensation-samples --workers 1" \
	    --out build/compensation_samples/$$corner; \
	done

# Mismatch samples of the window comparators at each corner, WORKERS samples at once, and
# the trip record that the tune bench and the model's fit read:
# make window-samples [WINDOW_CORNERS=slow] [SAMPLES=16]
WINDOW_CORNERS ?= tt slow fast slow_cold fast_hot slow_bcs fast_wcs
SAMPLES        ?= 16
WINDOW_OUT     ?= build/window_samples
WINDOW_RECORD  ?= ampquadlo/data/window_trip.json
window-samples: setup
	@for corner in $(WINDOW_CORNERS); do \
	  signoff sim benches/window.toml window --corner $$corner --samples $(SAMPLES) -j $(WORKERS) \
	    --out $(WINDOW_OUT)/$$corner || exit 1; \
	done
	$(PYTHON) -m ampquadlo.measurement.window $(addprefix $(WINDOW_OUT)/,$(WINDOW_CORNERS)) \
	  --out $(WINDOW_RECORD) --command "make window-samples"

# trim reach from mid-code with nominal devices: make reach CORNER=slow [COMP_EN=0]
COMP_EN    ?= 1
CONFIG     ?= signoff/ampquadlo.toml
REACH_MODE := --reach$(if $(filter 0,$(COMP_EN)), --comp-off)
REACH_OUT  ?= build/reach/$(CORNER)$(if $(filter 0,$(COMP_EN)),_comp_off)
reach: setup
	signoff sim $(CONFIG) skew --corner $(CORNER) -D skew_mode="$(REACH_MODE)" \
	  --out $(REACH_OUT)

# Reach, tune, pump (nominal devices) and div_cml's block bench once at each crossing,
# one bench after another because each bench runs up to three ngspice processes itself.
# The figures are judged at the end from the logs: make reach always exits 1, since the
# skew rows are not printed in reach mode.
CROSSINGS     ?= slow_cold fast_hot slow_bcs fast_wcs
CROSSINGS_DIR := build/crossings
crossings: setup
	@for crossing in $(CROSSINGS); do \
	  dir=$(CROSSINGS_DIR)/$$crossing; mkdir -p $$dir; \
	  for bench in reach tune pump div_cml; do \
	    echo "== $$crossing $$bench"; \
	    case $$bench in \
	      reach) $(MAKE) --no-print-directory reach CONFIG=benches/crossings.toml \
	               CORNER=$$crossing REACH_OUT=$$dir/reach ;; \
	      tune) signoff sim benches/crossings.toml tune --corner $$crossing --out $$dir/tune ;; \
	      pump) signoff sim benches/crossings.toml pump --corner $$crossing --samples 0 \
	              --out $$dir/pump ;; \
	      div_cml) $(PYTHON) -m ampquadlo.runs.block benches/blocks/div_cml.sp --corner $$crossing \
	                 --out $$dir/div_cml ;; \
	    esac > $$dir/$$bench.log 2>&1; \
	    echo "exit $$?" >> $$dir/$$bench.log; cat $$dir/$$bench.log; \
	  done; \
	done
	$(PYTHON) -m ampquadlo.runs.crossings --runs $(CROSSINGS_DIR)

# I/Q error of the QVCO core alone at one corner: make core CORNER=slow
core: setup
	signoff sim signoff/qvco_core.toml core --corner $(CORNER) --out build/core_$(CORNER)

# The core and tune runs on the drawn core's resistance-and-capacitance extraction, beside
# the capacitance-only ones, with the layout's budgets beside them and core_symmetry on the
# resistance netlist at every corner, outside CI:
# make resistance [RESISTANCE_CORNERS=tt] [RESISTANCE_FLAGS="--netlists rc c"]. It takes the
# GDS that make layout left, and keeps its netlists and runs in build/resistance.
RESISTANCE_CORNERS ?= tt slow
RESISTANCE_FLAGS   ?=
resistance: setup
	$(PYTHON) benches/resistance.py --corners $(RESISTANCE_CORNERS) $(RESISTANCE_FLAGS)

# the record of the last make resistance as doc/resistance_tables.rst
resistance-tables: setup
	$(PYTHON) benches/resistance.py tables

# C-V of the I tank's first varactor section on the schematic, Magic's netlist and the
# merged one at tt, from the netlists that the extraction and the merge left in build/
varactor-cv: setup
	$(PYTHON) benches/varactor_cv.py
