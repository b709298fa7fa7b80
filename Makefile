# Levsum build.
#   make run        the main job: the modulator at typical with a 1/8 DC input (ones-density, CM error,
#                   power), the drawn first integrator extracted, the other blocks from the xschem netlists
#   make test       everything CI runs: check-sch, netlist, pytest, then `signoff run` on each
#                   configuration in signoff/, and the list of open items (signoff/pending)
#   make sch        regenerate xschem/NAME.sch and NAME.sym from every cells/NAME.spice
#   make netlist    netlist each xschem/NAME.sch into build/xschem/NAME.spice, compare with cells/
#   make check-sch  fail if the committed xschem/ files differ from a fresh generation
#   make pytest     the Python tests (tests/)
#   make ron        the switch on-resistance deck at slow_1p08V_0C (review item plan-3; outside CI)
#   make crossings  each block's shortest bench at the crossings of the specification's ranges, written
#                   to doc/crossings.md (outside CI; tools/crossings.sh)
#   make model-sweep  the model's SNDR against input amplitude (-80 to 0 dBFS) and its stable DC
#                   input range at typ, parameters from that corner's block simulations, written to
#                   build/model_sweep.md (outside CI; recorded in doc/model.md)
#   make dc-sweep   the modulator on transistors at typ at ten DC inputs (-1/2 to 1/2 in eighths, and
#                   0.3), each run to its 288th cycle, one thread a run and all side by side: each
#                   input's ones-density against (1 + u)/2 within 0.01, written to doc/dc-sweep.md
#                   (outside CI; python/levsum/dcsweep.py); exits non-zero if any input fails
#   make layout     draw the first integrator (ota_fc, cmfb_sc, int1) in Magic into build/layout
#                   (layout/int1.tcl)
#   make reduced    the drawn cells' netlists that signoff/levsum.toml simulates: Magic's extraction
#                   (signoff extract), each transistor's fingers one device again
#                   (tools/reduce_extracted.py), into build/reduced
#   make sinc3-sim  the sinc3 decimator's bench in Icarus Verilog and Verilator and its reset test
#                   (tb/sinc3_sim.py, into build/sinc3_sim): failures, reset_unknowns
#   make sinc3-flow the decimator through the kit's stock OpenROAD flow and timed at the slow and fast
#                   corners (flow/sinc3_flow.sh, into build/flow): violations, slacks, area
#   make datasheet  the datasheet's plots (doc/ds_*.png) and its table of rows (in doc/datasheet.md and
#                   README.md) from a whole run's folder (DS_RUN = its build/signoff/levsum, DS_NAME = the
#                   run's name) and the model sweep (tools/datasheet_plots.py, tools/datasheet_table.py;
#                   installs matplotlib into build/venv)
#   make venv       the project's Python environment (build/venv: numpy, pytest); every target that
#                   runs Python makes it first, so a fresh machine needs only make, python3 and its venv

SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
HOSTPY     ?= python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM     ?= xschem
BUILD      := build
CELLS      := $(sort $(wildcard cells/*.spice))
NAMES      := $(notdir $(basename $(CELLS)))

.PHONY: all sch netlist check-sch pytest test signoff run ron clean venv crossings layout reduced sinc3-sim sinc3-flow model-sweep dc-sweep datasheet

all: check-sch netlist pytest

# Debian's python3 refuses pip outside a virtual environment: the project keeps its own
PYPKGS     := numpy pytest
$(VENV)/.ready:
	rm -rf $(VENV)
	$(HOSTPY) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PYPKGS)
	touch $@

venv: $(VENV)/.ready

sch: $(VENV)/.ready
	@test -n "$(CELLS)" || { echo "sch: no cells/*.spice"; exit 1; }
	$(PYTHON) tools/spice2sch.py -o xschem $(CELLS)

# xschem writes the top as a plain .subckt with top_is_subckt set; the kit rc appends
# XSCHEM_USER_LIBRARY_PATH, which finds the generated symbols of other cells; an empty HOME keeps
# the user's xschem settings out and lets several runs start at once.
netlist: $(VENV)/.ready
	@test -n "$(CELLS)" || { echo "netlist: no cells/*.spice"; exit 1; }
	@mkdir -p $(BUILD)/xschem
	@home=$$(mktemp -d); trap 'rm -rf "$$home"' EXIT; fail=0; \
	for n in $(NAMES); do \
	  test -f xschem/$$n.sch || { echo "netlist: xschem/$$n.sch missing (make sch)"; fail=1; continue; }; \
	  rm -f $(BUILD)/xschem/$$n.spice; \
	  HOME=$$home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(BUILD)/xschem -N $$n.spice xschem/$$n.sch > $(BUILD)/xschem/$$n.log 2>&1 \
	    || { echo "netlist: xschem failed on $$n (see $(BUILD)/xschem/$$n.log)"; fail=1; continue; }; \
	  $(PYTHON) tools/netcompare.py $(BUILD)/xschem/$$n.spice cells/$$n.spice || fail=1; \
	done; exit $$fail

check-sch: $(VENV)/.ready
	@test -n "$(CELLS)" || { echo "check-sch: no cells/*.spice"; exit 1; }
	@tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; \
	$(PYTHON) tools/spice2sch.py -o $$tmp $(CELLS) > /dev/null; fail=0; \
	for f in $$tmp/*; do \
	  b=$$(basename $$f); \
	  cmp -s $$f xschem/$$b || { echo "check-sch: xschem/$$b differs from cells/ (make sch)"; fail=1; }; \
	done; \
	for f in xschem/*.sch xschem/*.sym; do \
	  test -e "$$f" || continue; \
	  test -e $$tmp/$$(basename $$f) || { echo "check-sch: $$f has no cell in cells/"; fail=1; }; \
	done; exit $$fail

pytest: $(VENV)/.ready
	$(PYTHON) -m pytest -q tests

CONFIGS    := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

test: check-sch netlist pytest signoff

# every configuration in signoff/, whole; the open items are printed whatever the verdict
signoff: netlist layout reduced
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/"; exit 1; }
	@fail=0; for c in $(CONFIGS); do signoff run $$c || fail=1; done; \
	echo "---- open items (signoff/pending) ----"; cat signoff/pending; exit $$fail

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := $(BUILD)/layout
layout: netlist
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)   # Magic would load and draw over a previous run's .mag
	LAYOUT_OUT=$(CURDIR)/$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl \
	  > $(LAYOUT)/magic.log 2>&1 || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	@# what LVS compares the drawn cells with: their netlists without the estimated wire loads (cparasitic),
	@# which the schematic simulations keep
	for n in ota_fc cmfb_sc int1; do grep -v ' cparasitic ' $(BUILD)/xschem/$$n.spice > $(LAYOUT)/$$n.spice; done

# the drawn cells as signoff/levsum.toml and signoff/int1.toml simulate them: Magic's extraction, flat
# (signoff extract, with signoff/extract/drawn.toml), with each transistor's fingers merged into one
# device as the schematic writes it; signoff checks each against the layout before it simulates it
DRAWN      := ota_fc cmfb_sc int1
REDUCED    := $(BUILD)/reduced
reduced: layout
	@rm -rf $(REDUCED) && mkdir -p $(REDUCED)
	signoff extract signoff/extract/drawn.toml $(DRAWN) > $(REDUCED)/extract.log 2>&1 \
	  || { tail -20 $(REDUCED)/extract.log; exit 1; }
	for n in $(DRAWN); do $(PYTHON) tools/reduce_extracted.py $(BUILD)/extracted/$$n.spice $(REDUCED)/$$n.spice; done

run: reduced
	signoff sim signoff/levsum.toml mod_eighth --corner typ_1p20V_27C

ron: reduced
	signoff sim signoff/levsum.toml ron_switches --corner slow_1p08V_0C

SWEEP_DIR  := $(BUILD)/signoff/levsum.sim.model_sweep/spec/model_sweep/typ_1p20V_27C
model-sweep: reduced
	signoff sim signoff/levsum.toml model_sweep --corner typ_1p20V_27C
	cp $(SWEEP_DIR)/model_sweep.md $(BUILD)/model_sweep.md
	@echo "model-sweep: $(BUILD)/model_sweep.md"

DC_INPUTS  ?= -0.5,-0.375,-0.25,-0.125,0,0.125,0.25,0.375,0.5,0.3
DC_CORES   ?= 10
DC_DIR     := $(BUILD)/signoff/dc_sweep
dc-sweep: reduced
	signoff sim signoff/levsum.toml mod_dc --corner typ_1p20V_27C --at uin=$(DC_INPUTS) -j $(DC_CORES) \
	  --out $(DC_DIR) || echo "dc-sweep: signoff sim reported a failure; the table judges each input"
	$(PYTHON) python/levsum/dcsweep.py table $(DC_DIR)/spec/mod_dc doc/dc-sweep.md --inputs=$(DC_INPUTS) \
	  --corner typ_1p20V_27C --command "make dc-sweep DC_INPUTS=$(DC_INPUTS)" \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with uncommitted changes')"

crossings: reduced
	tools/crossings.sh

sinc3-sim:
	$(HOSTPY) tb/sinc3_sim.py

sinc3-flow:
	flow/sinc3_flow.sh

# the datasheet's plots (doc/ds_*.png) from a whole run's folder and the model sweep (outside CI):
#   make datasheet DS_RUN=<that run's build/signoff/levsum> DS_NAME="<the run's name and commit>"
DS_RUN     ?= $(BUILD)/signoff/levsum
DS_NAME    ?= signoff run in this work tree
SWEEP_NAME ?= make model-sweep in this work tree
datasheet: $(VENV)/.ready
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py --levsum $(DS_RUN) --sweep $(BUILD)/model_sweep.md --run "$(DS_NAME)" \
	  --sweep-run "$(SWEEP_NAME)"
	$(PYTHON) tools/datasheet_table.py --run "$(DS_NAME)" --into doc/datasheet.md --into README.md \
	  signoff/levsum.toml=$(DS_RUN)/spec/values.csv signoff/int1.toml=$(DS_RUN)/../int1/spec/values.csv

clean:
	rm -rf $(BUILD)/xschem $(BUILD)/sinc3_sim $(BUILD)/flow
