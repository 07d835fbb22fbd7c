PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CORE_CELL ?= ldo_core
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ldo_bias ldo_ea ldo_boost ldo_pass ldo_divider
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist model model_params sequence curves layout picture test blocks clean
BLOCK_BENCHES := bias boost pass divider
.DELETE_ON_ERROR:

all: netlist model layout

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/netlist) $*.sch > $(abspath build/netlist/$*.xschem.log) 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# OpenVAF leaves an old file in place when it fails, so it is removed first
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	@mkdir -p build/model
	rm -f $@
	openvaf $< -o $@ > build/model/ldo.log 2>&1 || { cat build/model/ldo.log; exit 1; }
	@test -s $@ || { cat build/model/ldo.log; echo "OpenVAF did not write $@"; exit 1; }

# typical parameter set, fitted from the block benches and committed as model/ldo_typ.inc
MODEL_RUNS := build/model/blocks/spec
model_params: netlist
	@mkdir -p build/model
	signoff sim signoff/mekvo.toml bias pass divider boost iq loop --corner typ --samples 0 \
	  --out build/model/blocks > build/model/blocks.log
	tclsh model/fit.tcl model/ldo_typ.inc \
	  $(foreach bench,bias pass divider boost iq,$(bench)=$(MODEL_RUNS)/$(bench)/typ/run.log) \
	  $(foreach load,10u 1m 5m,loop_$(load)=$(MODEL_RUNS)/loop/typ_iload_$(load)/run.log \
	    loop_$(load)=$(MODEL_RUNS)/loop/typ_iload_$(load)/post.log)

# datasheet curves into doc/curve_*.png, through signoff sim and gnuplot (Debian's gnuplot-nox)
curves: netlist model layout
	tclsh doc/curves/run.tcl

# long load sequence: the model over 1000 edges beside the transistors over the first 20
sequence: netlist model layout
	@mkdir -p build/sequence
	signoff extract signoff/mekvo.toml ldo_core > build/sequence/extract.log
	tclsh model/sequence_run.tcl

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
test: netlist model layout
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
