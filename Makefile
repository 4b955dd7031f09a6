# ============================================================================
# Makefile : netlists, benches and sign-off of the Gm-C filter
# ============================================================================

XSCHEM_RC   := xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS       := kgf_core kgf_core_t1 kgf_core_t3 kgf_bias kgf_trim_dac
NETLISTS    := $(CELLS:%=$(NETLIST_DIR)/%.spice)
BENCHES     ?=
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt
JOBS        ?= $(shell nproc 2>/dev/null || echo 4)
PYTHON      ?= python3
CORE_CELLS  := kgf_core kgf_core_t1 kgf_core_t3
EXTRACTED   := $(CORE_CELLS:%=build/extracted/%.spice)
# Trim codes that the trim bench picks at each corner and crossing; the fit
# centres the 100 kHz gain on the corners and tabulates the crossings.
FIT_CODES     ?= tt=6,ss_cold=14,ff_hot=1,ss_cold_rclow=1,ff_hot_rchigh=15
FIT_CROSSINGS ?= ss_cold_hv=13,ff_hot_lv=2,sf_lv=7,fs_lv=7,ff_cold_rclow=1
export HOME ?= /tmp

# Own ngspice runs read the sign-off's .spiceinit, so every bench sees the
# kit's models as the sign-off does.
export SPICE_USERINIT_DIR := $(CURDIR)/benches/spiceinit

.PHONY: all netlist model fit typical signoff test blocks checks crossings records figures layout layout-plot clean

all: typical

# ---- netlists from the xschem schematics
netlist: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETLIST_DIR) -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ---- Verilog-A core model, compiled by OpenVAF
model: build/model/kgf_gm.osdi

build/model/kgf_gm.osdi: model/kgf_gm.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# ---- ladder fit from the core bench, on the extracted cores
build/extracted/%.spice: layout netlist
	signoff extract signoff/core.toml $*

fit: netlist $(EXTRACTED)
	$(PYTHON) design/ladder_fit.py --codes $(FIT_CODES) --crossings $(FIT_CROSSINGS)

# ---- main benches at one corner, results table
# Every bench of the configuration (or BENCHES) runs in one signoff sim. The
# target fails on a failed run or on a missed row that signoff/pending does
# not list.
typical: netlist layout model
	$(PYTHON) benches/typical.py $(BENCHES) --corner $(CORNER) -j $(JOBS)

# ---- block benches, results recorded in doc/design_notes.rst
# The bias and DAC benches run first, because the core's last step, the
# finger check, stops the target when a device fails it.
blocks: netlist
	bash benches/blocks/run.sh
	$(PYTHON) benches/core/core_blocks.py all

# ---- whole-filter checks outside CI, results recorded in doc/design_notes.rst
checks: netlist $(EXTRACTED)
	$(PYTHON) benches/filter_checks.py all --corner $(CORNER)

# ---- every bench once at the crossings, outside CI
crossings: netlist
	$(PYTHON) benches/crossings.py

# ---- long records on the model and the transistors, outside CI
records: netlist layout model
	$(PYTHON) benches/records.py all

# ---- datasheet curves from the transistor-level runs, outside CI
figures: netlist layout
	$(PYTHON) design/figures.py all

# ---- core and terminations, drawn by Magic from the kit's device generators
# The GDS files are removed first, because Magic leaves stale ones in place
# and exits 0 when the script stops on an error.
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := kgf_core kgf_core_t1 kgf_core_t3
LAYOUTS      := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/kgf_core.tcl \
	  < /dev/null > build/layout/kgf_core.log 2>&1
	@for gds in $(LAYOUTS); do \
	  test -s $$gds || { echo "no $$gds, see build/layout/kgf_core.log"; exit 1; }; \
	done

layout-plot: layout
	$(PYTHON) layout/plot_layout.py $(LAYOUTS) doc/figures/kgf_core_layout.png

# ---- what CI runs
signoff: netlist layout model
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlist layout model
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "---- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
