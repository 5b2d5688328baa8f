PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := netlists/wakram.sp netlists/array.sp

.PHONY: all build netlists layout rules picture checkerboard energy pulse-sweep assist-low-supply test clean random40 fs-stop code00-checkerboard crossings full-array

# The main job: build, then the checkerboard at the typical corner.
all: checkerboard

build: build/sequencer.sp build/stdcells.sp netlists layout

checkerboard: build
	$(SIGNOFF) sim signoff/wakram.toml checkerboard --corner tt

# One write's energy split by block group at the typical corner, about two CPU minutes.
energy: build
	$(SIGNOFF) sim signoff/wakram.toml energy --corner tt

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

# PULSE SWEEP
# Dynamic write failures against wordline pulse width at lowered supplies; about 90 CPU
# minutes, 47 minutes on 2 cores. The table is committed.
pulse-sweep: build
	$(PYTHON) scripts/pulse_sweep.py

# The dynamic bench at ss, -40 C and 0.8 V on the macro's own edges there, at codes 00 and 10,
# 16 samples each; prints the cells left unwritten at each code. About 9 CPU minutes on 2 cores.
assist-low-supply: build
	$(PYTHON) scripts/pulse_sweep.py --low-supply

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
	echo "== ngspice time"; $(PYTHON) scripts/cpu_total.py build/signoff || echo "no ngspice time"; \
	exit $$status

# LONGER RUNS
# Outside CI; each result is recorded in the design notes with the commit that made it.
LONG := signoff/long/wakram.toml

random40: build
	$(SIGNOFF) sim $(LONG) random40 --corner tt,ss,ff,sf,fs -j 5 --out build/long/random40

# The checkerboard and its inverse on all 64 words; about 2.5 CPU hours a corner.
full-array: build
	$(SIGNOFF) sim $(LONG) full_array --corner tt,ss -j 2 --out build/long/full_array

fs-stop: build
	$(SIGNOFF) sim $(LONG) fs_stop --corner fs --out build/long/fs_stop

code00-checkerboard: build
	$(SIGNOFF) sim signoff/wakram.toml checkerboard --corner sf,ss --at nbl_code=0 -j 4 --out build/long/code00

# Each block's shortest bench where the specification's ranges cross.
crossings: build
	$(SIGNOFF) sim $(LONG) nbl flip --corner ss,ss_cbcs,ff_cwcs -j 4 --out build/long/crossings
	$(SIGNOFF) sim $(LONG) nbl flip --corner ff --at vdd=1.08 -j 4 --out build/long/crossings_ff_low
	$(SIGNOFF) sim $(LONG) sense wm --corner ss,ss_cbcs,ff_cwcs --samples 10 -j 4 --out build/long/crossings_mismatch
	$(SIGNOFF) sim $(LONG) sense wm --corner ff --at vdd=1.08 --samples 10 -j 4 --out build/long/crossings_mismatch_ff_low

clean:
	rm -rf build

# DATASHEET
# The plots are drawn from the committed table doc/datasheet_points.tsv. PLOT_PYTHON needs
# matplotlib. datasheet-runs remakes every run behind the table (33 minutes on 2 cores,
# beside other runs, on commit d0ca8d8) and datasheet-points collects them.
PLOT_PYTHON ?= $(PYTHON)

.PHONY: datasheet datasheet-runs datasheet-points

datasheet:
	$(PLOT_PYTHON) scripts/plots.py draw

datasheet-runs: build
	$(PYTHON) scripts/plots.py run

datasheet-points:
	$(PYTHON) scripts/plots.py collect

# SEQUENCER BENCHES AND FLOW
# The Icarus benches take seconds; the flow about two CPU minutes, under build/flow.
.PHONY: logic logic-seeds reset flow

logic: build/sequencer.v
	$(PYTHON) scripts/logic_bench.py logic

# The logic bench with the replica model's seeds 2 and 3 on the three netlists; its failures
# are listed in the design notes and on the pending list, and gate nothing.
logic-seeds: build/sequencer.v
	$(PYTHON) scripts/logic_bench.py seeds

reset: build/sequencer.v
	$(PYTHON) scripts/logic_bench.py reset

flow: build/sequencer.v
	$(PYTHON) scripts/flow.py

# ERROR MODEL
# The transistor points of the model's plot, wm at ss and -40 C from 0.75 to 1.08 V with 16
# samples each (about 16 CPU minutes), then the plot (needs matplotlib). Both are committed.
.PHONY: model-points plot-model
model-points: build
	$(PYTHON) scripts/model_points.py -j 2

plot-model:
	$(PYTHON) scripts/plot_model.py
