# =============================================================================
# Makefile: Glemira netlists, daily simulations and tests
# =============================================================================

LEAVES  := glemira_ota glemira_cascode glemira_cmfb glemira_bias
NETLIST := $(LEAVES:%=build/netlist/%.spice)
CONFIG  := signoff/glemira.toml
PYTHON  ?= python3
CORNER  ?= tt
RANGE   ?= A
JOBS    ?= $(shell nproc)
REVISION = $(shell git rev-parse --short HEAD 2>/dev/null || echo unversioned)
SHELL   := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all netlist schematics sim mc test unit signoff core model datasheet clean

all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_leaf.sh
	scripts/netlist_leaf.sh $* $@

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
	  "Glemira range $(RANGE), $(CORNER), schematic, make sim at $(REVISION)"

# make mc RANGE=B: image rejection of each fixed-seed mismatch sample
mc: netlist
	mkdir -p build
	signoff sim $(CONFIG) ac --corner tt --samples 30 --out build/mc > build/mc.log 2>&1 || true
	cat build/mc.log
	grep -q 'sample' build/mc/spec/values.csv || { echo "make mc: the mismatch run gave no figures" >&2; exit 1; }
	$(PYTHON) scripts/mismatch_table.py build/mc/spec/ac $(RANGE)

# ---------------------------------------------------------------- tests
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG) -j $(JOBS)

# ---------------------------------------------------------------- not built yet
core model datasheet:
	@echo "make $@: not built yet (the drawn core, the real-number model and the datasheet come later)" >&2
	@exit 1

clean:
	rm -rf build
