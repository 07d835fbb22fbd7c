PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CORE_CELL ?= ldo_core
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ldo_bias ldo_ea ldo_boost ldo_guard ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout picture test blocks clean
BLOCK_BENCHES := bias boost pass divider
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/netlist) $*.sch > $(abspath build/netlist/$*.xschem.log) 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Magic exits 0 after a script error, so its log is checked for the file written. The folder
# is made anew, because generated cells left from an earlier run break the GDS write.
layout: build/layout/$(CORE_CELL).gds

build/layout/$(CORE_CELL).gds: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	CORE_CELL=$(CORE_CELL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  < /dev/null > build/layout/$(CORE_CELL).log 2>&1
	@grep -q '^wrote $@$$' build/layout/$(CORE_CELL).log && test -s $@ \
	  || { tail -20 build/layout/$(CORE_CELL).log; echo "Magic did not write $@"; exit 1; }

picture: doc/core_layout.png

doc/core_layout.png: build/layout/$(CORE_CELL).gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# own tests, then every sign-off configuration; the open items are printed first
test: netlist layout
	tclsh tests/run.tcl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block benches at the three corners, and the mismatch coefficients over 30 samples
blocks: netlist
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in typ slow fast; do \
	  signoff sim signoff/mekvo.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner | grep "^$$bench" || exit 1; \
	done; done
	@signoff sim signoff/mekvo.toml mismatch --corner typ --samples 30 --out build/blocks/mismatch | grep "^mismatch"

clean:
	rm -rf build
