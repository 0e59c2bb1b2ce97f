# Makefile: Glemira build, simulation and test targets

LEAVES  := glemira_ota glemira_cascode glemira_cmfb glemira_bias
NETLIST := $(LEAVES:%=build/netlist/%.spice)
PYTHON  ?= python3
CORNER  ?= tt
RANGE   ?= A

.PHONY: all netlist sim mc test unit signoff core model datasheet clean

all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_leaf.sh
	scripts/netlist_leaf.sh $* $@

clean:
	rm -rf build
