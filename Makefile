PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := netlists/wakram.sp netlists/array.sp

.PHONY: all build netlists layout rules picture checkerboard test clean

# The main job: build, then the checkerboard at the typical corner.
all: checkerboard

build: build/sequencer.sp build/stdcells.sp netlists layout

checkerboard: build
	$(SIGNOFF) sim signoff/wakram.toml checkerboard --corner tt

# SEQUENCER
build/sequencer.v build/sequencer.json &: rtl/sequencer.sv flow/synth.tcl
	mkdir -p build
	TMPDIR=/tmp LIBERTY=$(LIBERTY) $(YOSYS) -q -l build/synth.log -c flow/synth.tcl

build/sequencer.sp: build/sequencer.json scripts/write_spice.py
	$(PYTHON) scripts/write_spice.py $< $(CELL_SPICE) $@

# The kit's standard cells, by their path on this machine.
build/stdcells.sp: Makefile
	mkdir -p build
	test -f $(CELL_SPICE)
	echo ".include $(CELL_SPICE)" > $@

# REGULAR NETLISTS
# Committed; remade here so that a stale copy shows in git diff.
netlists: scripts/gen_netlists.py wakram/patterns.py
	$(PYTHON) scripts/gen_netlists.py

# DRAWN CORE
# Always redrawn (under a second), so that a planted layout fault is never left unbuilt.
layout:
	$(PYTHON) layout/core.py build/layout
	$(PYTHON) layout/rules.py build/layout/nbl_gen.gds build/layout/write_driver.gds build/layout/column_mux.gds

rules:
	$(PYTHON) layout/rules.py build/layout/nbl_gen.gds build/layout/write_driver.gds build/layout/column_mux.gds

# Committed; remade from the built GDS.
picture: layout
	$(PYTHON) layout/picture.py build/layout/nbl_gen.gds build/layout/write_driver.gds build/layout/column_mux.gds doc/core_layout.png

# TESTS AND SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is pending.
test: build
	$(PYTHON) -m pytest tests -q
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
