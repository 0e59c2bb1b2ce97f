# =============================================================================
# Makefile: Glemira netlists, daily simulations and tests
# =============================================================================

LEAVES  := glemira_ota glemira_cascode glemira_cmfb glemira_bias
DRAWN   := glemira_ota glemira_cascode glemira_cmfb
NETLIST := $(LEAVES:%=build/netlist/%.spice)
LVS     := $(DRAWN:%=build/lvs/%.spice) build/lvs/glemira_integrator.spice
GDS     := build/gds/glemira_integrator.gds
PEX     := build/extracted/glemira_integrator.merged.spice
WIRED   := build/sch/glemira_integrator.spice
COSIM   := build/cosim/glemira_ctrl.vvp
CONFIG  := signoff/glemira.toml
CORE    := signoff/glemira_integrator.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= python3
CORNER  ?= tt
RANGE   ?= A
JOBS    ?= $(shell nproc)
REVISION = $(shell git rev-parse --short HEAD 2>/dev/null || echo unversioned)
SHELL   := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all netlist layout schematics sim mc test unit signoff core model model-response model-twotone model-mismatch datasheet cosim ctrl flow clean

all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLIST) $(WIRED)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_leaf.sh
	scripts/netlist_leaf.sh $* $@

# The pair as a schematic with its estimated wire loads, for a schematic run
# of the filter (scripts/wired_pair.py gives the reasons for its form).
$(WIRED): spice/glemira_integrator.spice $(DRAWN:%=build/netlist/%.spice) scripts/wired_pair.py
	$(PYTHON) scripts/wired_pair.py $@ spice/glemira_integrator.spice $(DRAWN:%=build/netlist/%.spice)

# The drawn pair's LVS reference: its leaves and itself without wire loads.
# The schematic-only instances of the same leaves keep theirs.
build/lvs/%.spice: build/netlist/%.spice scripts/drop_wire_loads.awk
	mkdir -p build/lvs
	awk -f scripts/drop_wire_loads.awk $< > $@

# Its CMFBs are written flat as in the schematic run's pair, so that the
# testbench nodesets also serve signoff sim --schematic.
build/lvs/glemira_integrator.spice: spice/glemira_integrator.spice $(DRAWN:%=build/netlist/%.spice) scripts/wired_pair.py scripts/drop_wire_loads.awk
	mkdir -p build/lvs
	$(PYTHON) scripts/wired_pair.py --suffix _bare $@.flat spice/glemira_integrator.spice $(DRAWN:%=build/netlist/%.spice)
	awk -f scripts/drop_wire_loads.awk $@.flat > $@
	rm $@.flat

# ---------------------------------------------------------------- layout
layout: $(GDS) $(LVS)

$(GDS): layout/glemira_integrator.tcl
	mkdir -p build/gds
	$(MAGIC) $< > build/gds/glemira_integrator.log 2>&1 || { tail -20 build/gds/glemira_integrator.log >&2; exit 1; }
	grep -q 'written to' build/gds/glemira_integrator.log || { tail -20 build/gds/glemira_integrator.log >&2; exit 1; }

# The netlist that every bench simulates: Magic's extraction with the
# parallel fingers merged, made with the configuration's own netlist unset.
$(PEX): $(GDS) $(LVS) scripts/merge_fingers.py
	signoff extract -D pair_extracted= $(CORE) glemira_integrator
	$(PYTHON) scripts/merge_fingers.py build/extracted/glemira_integrator.spice $@

# make core: the drawn pair through DRC and LVS
core: netlist layout $(PEX)
	signoff run $(CORE) --only drc,lvs -j $(JOBS) | tee build/core.log

# The leaf schematics are typed out by scripts/schematics; tests/test_schematics.py
# checks that the committed ones match.
SCHEMATIC_CELLS := glemira_ota glemira_cascode glemira_cmfb glemira_bias

schematics:
	for cell in $(SCHEMATIC_CELLS); do $(PYTHON) scripts/schematics/$$cell.py xschem; done

# ---------------------------------------------------------------- daily runs
# make sim CORNER=tt RANGE=A: the whole filter's I+jQ response, -8 to +8 MHz.
# The rows are printed as judged at that corner, and a missed one does not
# stop the plot; a run that gave no figures does.
sim: netlist
	mkdir -p build
	signoff sim $(CONFIG) ac --corner $(CORNER) --samples 0 --out build/sim > build/sim.log 2>&1 || true
	cat build/sim.log
	grep -q ',$(CORNER),' build/sim/spec/values.csv || { echo "make sim: the ac run at $(CORNER) gave no figures" >&2; exit 1; }
	$(PYTHON) scripts/response_plot.py build/sim/spec/ac/$(CORNER) \
	  $(RANGE) build/plots/response_$(CORNER)_$(RANGE)_$(REVISION).png \
	  "Glemira range $(RANGE), $(CORNER), extracted pair, make sim at $(REVISION)"

# make mc RANGE=B: image rejection of each fixed-seed mismatch sample
mc: netlist
	mkdir -p build
	signoff sim $(CONFIG) ac --corner tt --samples 30 --out build/mc > build/mc.log 2>&1 || true
	cat build/mc.log
	grep -q 'sample' build/mc/spec/values.csv || { echo "make mc: the mismatch run gave no figures" >&2; exit 1; }
	$(PYTHON) scripts/mismatch_table.py build/mc/spec/ac $(RANGE)

# ---------------------------------------------------------------- control logic
# glemira_ctrl compiled for Icarus, which the range_step deck runs through
# ngspice's d_cosim. The wrapper comes first so that its timescale holds.
cosim: $(COSIM)

$(COSIM): benches/glemira_ctrl_cosim.sv rtl/glemira_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# make ctrl: the Verilator testbench around the model and the Icarus reset test
ctrl:
	bash benches/ctrl.sh

# make flow: the stock OpenROAD flow on sky130hd, slacks and violations
flow:
	bash flow/run.sh

# ---------------------------------------------------------------- tests
test: unit signoff

unit: netlist
	$(PYTHON) -m pytest -q tests

# The reports hold no commit, so each run's command, commit, tree state and
# report digest go to build/runs/NAME.revision. A run that leaves no report
# leaves no revision file either.
define signoff_run
	mkdir -p build/runs
	rm -f build/runs/$(2).revision
	{ echo "command = signoff run $(1)"; \
	  echo "commit  = $$(git rev-parse HEAD)"; \
	  echo "dirty   = $$(if [ -z "$$(git status --porcelain)" ]; then echo no; else echo yes; fi)"; \
	} > build/runs/$(2).revision.part
	status=0; signoff run $(1) -j $(JOBS) || status=$$?; \
	if [ -f build/signoff/$(2)/report.json ]; then \
	  echo "report  = $$(sha256sum build/signoff/$(2)/report.json | cut -d' ' -f1)" >> build/runs/$(2).revision.part; \
	  mv build/runs/$(2).revision.part build/runs/$(2).revision; \
	fi; \
	exit $$status
endef

signoff: netlist layout $(PEX) $(COSIM)
	$(call signoff_run,$(CONFIG),glemira)
	$(call signoff_run,$(CORE),glemira_integrator)

# ---------------------------------------------------------------- datasheet
# make datasheet: doc/datasheet.rst and its plots from the last make signoff.
# It runs no simulation, and stops where a report or revision file is missing.
datasheet:
	$(PYTHON) -m glemira.datasheet --output doc/datasheet.rst

# ---------------------------------------------------------------- model
# make model CORNER=tt: block runs, the model under Verilator and the whole
# filter's ac at one corner; prints the parameters and both fc errors. At tt
# the run's parameters replace model/glemira_params.svh.
model: netlist
	mkdir -p build
	rm -rf build/model_$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER) > build/model_$(CORNER).log 2>&1 || true
	cat build/model_$(CORNER).log
	grep -q '^model_fc_a,$(CORNER),' build/model_$(CORNER)/spec/values.csv || { echo "make model: the model bench at $(CORNER) gave no figures" >&2; exit 1; }
	grep -q '^model_fc_b,$(CORNER),' build/model_$(CORNER)/spec/values.csv || { echo "make model: the model bench at $(CORNER) gave no figures" >&2; exit 1; }
	sed -n 's/^parameter //p' build/model_$(CORNER)/spec/model/$(CORNER)/command.log
	grep -E '^(model_)?fc_(err_)?[ab]_(mhz|pct) = ' build/model_$(CORNER)/spec/model/$(CORNER)/command.log
	if [ "$(CORNER)" = tt ]; then cp build/model_tt/spec/model/tt/glemira_params.svh model/glemira_params.svh; fi

# Records too long for CI, each a text and a PNG under doc/ named by revision.
# make model-response: the model's and the transistors' I+jQ response from -8
# to +8 MHz, both ranges, every corner.
model-response: netlist
	mkdir -p build doc
	rm -rf build/model_all
	signoff sim $(CONFIG) model -j $(JOBS) --out build/model_all > build/model_all.log 2>&1 || true
	cat build/model_all.log
	$(PYTHON) scripts/model_records.py response build/model_all/spec/model doc/model_response_$(REVISION) \
	  "make model-response at $(REVISION) (signoff sim $(CONFIG) model, every corner)"

# make model-twotone CORNER=tt: range A IM3 of the model over the tone level
model-twotone: model
	mkdir -p doc
	$(PYTHON) scripts/model_records.py twotone build/model_$(CORNER)/spec/model/$(CORNER)/glemira_params.svh \
	  doc/model_twotone_$(CORNER)_$(REVISION) "make model-twotone CORNER=$(CORNER) at $(REVISION)"

# make model-mismatch: the model's image rejection over 100 draws of every
# path's Gm and C errors, with the spread of the model bench's block runs over
# 10 mismatch samples at tt
model-mismatch: netlist
	mkdir -p build doc
	rm -rf build/model_mc
	signoff sim $(CONFIG) model --corner tt --samples 10 -j $(JOBS) --out build/model_mc > build/model_mc.log 2>&1 || true
	cat build/model_mc.log
	$(PYTHON) scripts/model_records.py mismatch \
	  build/model_mc/spec/model/tt/glemira_params.svh,build/model_mc/spec/model doc/model_mismatch_$(REVISION) \
	  "make model-mismatch at $(REVISION)"

clean:
	rm -rf build
