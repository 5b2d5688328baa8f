# wakram

wakram is a 256-bit single-port 6T SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for a
wearable sensor hub. It holds 64 words of 4 bits in 16 rows of 16 columns and writes with a
capacitive negative-bitline (NBL) assist: during a write the zero-side bitline is kicked
below ground through MIM boost capacitors, at a depth chosen on two pins. The macro times
itself from a replica column, so one rising clock edge starts a complete write or read.

Every block is hand-written SPICE on the kit's devices, the sequencer is synthesised
SystemVerilog simulated as the kit's standard-cell transistors, and every bench runs the
whole circuit in ngspice. The core of each slice (NBL generator, write driver and column
mux) is drawn by `layout/core.py`, and its extraction replaces those three schematics in
every deck.

## Block diagram

```
            clk addr[5:0] din[3:0] we nbl[1:0]
                          |
        +-----------------v------------------+        done, wdone
        | sequencer (kit standard cells)     |<-------------------------+
        | input latches, start latch,        |                          |
        | phase chains                       |                          |
        +--+-------+-------+--------+--------+                          |
      row  |  wl_en|    pch|  wen,  | clamp, kick_en, sae, rd, rsel_b   |
           v       v       |  wsel  |                                   |
     +-----------+ +----------------|-------------+  +----------------+ |
     | predecode |>| wl_driver x16  |  16 x 16    |  | replica column | |
     |    x2     | |                |  bitcells   |  | + write-line   |-+
     +-----------+ +----------------+-------------+  |   replica      |
                        precharge x16 (vdda)         +----------------+
                   +--------------------------------------+
                   | per slice (x4): column_mux 4:1,      |
                   | write_driver, nbl_gen, sense_amp     |---> dout[3:0], ready
                   +--------------------------------------+
```

Bit i of the word at row r and column select s sits in column 4i+s. Slice i holds columns
4i to 4i+3, and each slice has its own NBL node.

## Ports

| Pin | Dir | Function |
|---|---|---|
| `clk` | in | Rising edge registers the inputs and starts the access. High for at least 3.5 ns, low for at least 1 ns |
| `addr[5:0]` | in | `addr[5:2]` row, `addr[1:0]` column select |
| `din[3:0]` | in | Write data, bit i in slice i |
| `we` | in | 1 writes, 0 reads |
| `nbl[1:0]` | in | NBL depth: 00 off, 01 shallow (2 units), 10 default (4 units), 11 deepest (5 units) |
| `dout[3:0]` | out | Read data, held until the next read completes |
| `ready` | out | Falls within 1.2 ns of the rising edge and rises once the access has completed and drained. An edge while it is low is ignored |
| `vdd` | supply | Periphery, sequencer and input registers |
| `vdda` | supply | Bitcells and bitline precharge |
| `vss` | supply | Ground |

The datasheet, `doc/datasheet.md`, gives the access timing at tt and ss, the operating
range, the start procedure and every figure with its source. An edge starts an access once
`ready` has been high for 0.6 ns.

An access lives in the clock's high phase: a falling clock edge ends any access still
running, so the clock must stay high until the access's own end (about 3 ns after the edge
at ss, 1.08 V, -40 C). The input latches are open while the clock is low and the macro is
idle, and they need the clock low for 1 ns before an edge that may start an access.

## Results

The figures below come from one whole sign-off run, `make test` through `.ci/run` in a clean
clone of commit 4532877 on 2026-12-26 with an empty HOME, on all eight of this machine's
cores (`signoff run signoff/wakram.toml`, which writes the same table to
`build/signoff/wakram/spec/table.md`).
It ended SIGNOFF OPEN, with its one failure (write energy) on the pending list. The source
column says what the bench simulates: "extracted core" means the NBL generators, write
drivers and column muxes are extracted from the drawing (capacitance only) and every other
block is the schematic with estimated wire loads, "schematic" means no drawn block takes
part, "model" is the Python error model on block runs at the corner, and "logic" and "flow"
are the sequencer in Icarus and through OpenROAD. Rows without "mismatch" are on nominal
devices.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 100 MHz, every corner | 32 words min | 32 | all five | extracted core |
| Checkerboard and inverse, 150 MHz (stretch) | 32 words min | 32 | ss, sf | extracted core |
| Write energy per word | 1.5 pJ max | 2.90 (not met) | tt | extracted core |
| NBL depth at code 10 | 120 mV min | 129.2 | sf, -40 C | extracted core |
| NBL depth, every code | 300 mV max | 207.9 | fs, code 11, -40 C | extracted core |
| Wordline rise to flip of the farthest cell | 1.5 ns max | 0.125 | ss | extracted core |
| Write margin mu/sigma, mismatch, 40 samples | 6 min | 14.7 (mean 351 mV) | sf, -40 C | extracted core |
| Write margin mu/sigma at 0.95 V, mismatch (stretch) | 6 min | 12.8 | ss, -40 C | extracted core |
| Half-selected cells kept, code 11 | 12 min | 12 | ff, fs, 85 C | extracted core |
| Boosted-column cells kept, code 11 | 60 min | 60 | ff, fs, 85 C | extracted core |
| Array standby leakage | 1 uA max | 0.49 | ff | schematic |
| Model write-margin mean against the transistors | 15 mV max | 3.1 | tt | model |
| Sequencer bench failures | 0 max | 0 | RTL and three Liberty corners | logic |
| Unknown outputs after the start procedure | 0 max | 0 | RTL and netlist | logic |
| Routing violations of the sequencer | 0 max | 0 | | flow |
| Setup and hold slack, 5% derate | 0 ns min | 4.066 and 0.084 (slow), 5.458 and 0.208 (fast) | | flow |
| Zero-side bitline at the precharge edge | 0 mV min | +316 | ss | extracted core |
| Trip point of the bitline sweep against a DC sweep in 0.1 mV steps | 2 mV max | 0.28 | ss | schematic |
| Sense offset sigma, rising and falling sweep, mismatch, 40 samples | 15 mV max | 11.8 | ff | schematic |
| Read margin mu/sigma, mismatch, 8 samples | 6 min | 19.8 (mean 335 mV) | ss | extracted core |
| Half-selected storage difference mu/sigma, mismatch, 40 samples | 6 min | 233 (mean 1156 mV) | ff, 85 C | extracted core |
| Dynamic write time margin mu/sigma, mismatch, 40 samples | 6 min | 90 (mean 0.728 ns) | sf, 85 C | extracted core |
| Dynamic write time margin mu/sigma at code 00 (stretch) | 6 min | 90 | sf, 85 C | extracted core |
| Boosted-column storage difference mu/sigma, code 11, mismatch, 40 samples | 6 min | 4725 (mean 1318 mV) | fs, 85 C | extracted core |
| Wrong reads, random sequence of 16 accesses | 0 max | 0 | fs | extracted core |
| Wrong reads, read after read and write after write | 0 max | 0 | ss; tt, ss, fs | extracted core |
| Lowest bitline and read line at the next edge | 0.95 of `vdda` min | 1.00 | tt, ss, fs | extracted core |
| Start from four power-up states, read back right | 1 min | 1 in every case | ss, ff | extracted core |
| Model write failure per cell, -log10 | 9 min | 36.0 | ss | model |
| Model read failure per cell, -log10 | 9 min | 63.0 | ss | model |

The project's own rows (from the zero-side bitline down) are not in the locked limits. The
write energy is 2.31 pJ at ss, 2.34 pJ at sf, 3.71 pJ at ff and 3.53 pJ at fs; the energy
bench splits one write at tt by block group (design notes, second sequencer). The
checkerboard runs at reltol 1e-3 and every other whole-macro bench at 3e-4. Open items,
among them the write energy and the assist's timing, are in `signoff/pending`.

The whole `.ci/run` of commit 4532877 ran on all eight of this machine's cores with nothing
else running. It took 44 min 25 s and 285 CPU minutes (282.8 user and 2.3 system, which
`.ci/run` prints at its end). Every ngspice deck prints its run time, and
`scripts/cpu_total.py`, which `make test` runs last, sums them by bench: 279.3 minutes in
1,325 runs. The last run on two cores, of commit 27eaa8f under `taskset -c 0,1` to stand
for a 2-core submitting machine (signoff then ran two simulations at a time), took
107 min 36 s and 207 CPU minutes.

| Bench | Runs | Minutes (each run's elapsed time) | Run of 27eaa8f (2 cores) | Run of 32986d7 (8 cores) |
|---|---|---|---|---|
| `checkerboard` | 7 | 126.9 | 86.9 | 115.7 |
| `dynamic` | 240 | 28.4 | 21.8 | 24.9 |
| `sense` | 120 | 23.0 | 18.1 | 19.3 |
| `wm` | 480 | 18.3 | 14.0 | 16.8 |
| `start` | 8 | 15.1 | 11.9 | 14.9 |
| `read` | 16 | 13.4 | 9.7 | 10.6 |
| `model` | 226 | 9.2 | 7.7 | 8.1 |
| `halfsel` | 80 | 6.8 | 5.4 | 5.9 |
| access sequences, `nbl`, `flip`, `disturb`, `leakage`, `trip_lag` | 29 | 28.1 | 20.6 | 26.2 |
| planted faults | 119 | 10.2 | 6.9 | 7.3 |

Since 27eaa8f the trip point of `wm` and of the model comes from a DC sweep of the lone cell
in a deck of its own, so each `wm` sample runs two decks. The trip decks took 1.4 minutes
of `wm` and 1.0 minute of `model`. The checkerboards took 126.9 minutes against 115.7 in
the 8-core run of 32986d7, although their operating point has lost work since, so CPU
minutes measured with eight runs at a time vary by at least 10% between runs; the same tt
checkerboard deck took 597 s with three runs at a time in the run of 27eaa8f. Every figure
of the table above that the trip sweep does not bear on is the same as in the run of
27eaa8f, to the printed digit. The planted faults took 311 s and the Python tests 77 s. The
2-core time of this commit was not measured; 207 CPU minutes on two cores before was above
the 200 aimed at (`signoff/pending`).

### Drawn core

The drawn core is the NBL generator, the write drivers and the column mux of one slice.
`signoff run signoff/core.toml` holds DRC, LVS and the NBL depth of the drawn core at tt,
ss and ff, and ended SIGNOFF PASS in the run above.

![Drawn core](doc/core_layout.png)

## Use

On a fresh machine of this image, `make` runs from a clean clone as it is, since the kit,
the EDA tools and the `klayout` package come with the image. The image has no pytest, so
the tests run from a virtual environment `.venv` made as `.ci/run` makes it:

```
make
python3 -m venv .venv && .venv/bin/pip install pytest klayout==0.30.12 matplotlib==3.11.2 && PATH="$PWD/.venv/bin:$PATH" make test
```

`signoff` is a tool that this project needs: it supplies the kit's models and corners to
every bench and judges each figure against the specification. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`. `make test` prints that list and the run times after the verdicts.

- `make` builds the sequencer netlist and the regular netlists, then runs the checkerboard
  at the typical corner and prints its figures.
- `make pulse-sweep` runs the `dynamic` bench at lowered supplies and shorter wordline pulses
  on the macro's edges at those supplies, with the slice's block delays measured at each
  supply, and writes the failure counts to `doc/pulse_sweep.tsv` (about 90 CPU minutes,
  47 minutes on 2 cores); `make assist-low-supply` counts the failures at 0.8 V with and
  without the assist on the macro's own edges.
- `make energy` splits one write at tt into the energy of each block group (about two CPU
  minutes).
- `make random40`, `make fs-stop`, `make code00-checkerboard` and `make crossings` are
  the longer whole-macro and crossing runs kept out of CI (up to about two CPU hours each,
  on up to 5 cores); their results are in the design notes.
- `make full-array` writes and reads the checkerboard and its inverse on all 64 words at tt
  and ss (2.7 and 2.8 CPU hours on a loaded machine); its results are in the design notes.
- `make logic`, `make reset` and `make flow` run the sequencer's Icarus bench, its power-up
  test and its place and route through the PDK's stock OpenROAD flow (seconds, and about
  two CPU minutes for the flow). `make logic-seeds` runs the Icarus bench with two other
  seeds of the replica model; its failures are on the pending list as `short_clock_high`.
- `make datasheet-runs`, `make datasheet-points` and `make datasheet` remake the runs behind
  `doc/datasheet.md`, the table of their figures and its plots; `make model-points` and
  `make plot-model` do the same for the error model's plot. The plots need matplotlib.
- `make layout` draws the core into `build/layout/` and measures its LU.b and wide-line
  spacing. `make build` includes it.
- `make test` runs the Python tests and `signoff run` on every configuration in `signoff/`,
  then prints `signoff/pending`. CI calls it through `.ci/run`.

Tools used from this machine's image: ngspice 45, Yosys with `read_slang`, Icarus Verilog,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with pytest, matplotlib and the `klayout` package, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block |
| `layout/` | The drawn core (`core.py`), the project's own LU.b and wide-line spacing measure (`rules.py`) and the picture of the core |
| `netlists/` | Array, slice and top level, and the benches' start states, typed out by `scripts/gen_netlists.py` (generated, committed) |
| `rtl/` | The sequencer in SystemVerilog |
| `flow/`, `scripts/` | Synthesis to the kit's cells and its SPICE netlist, the sequencer's OpenROAD flow, the runners of the Icarus benches and the plot scripts |
| `benches/` | The ngspice decks, and the sequencer's Icarus benches in `benches/logic/` |
| `model/` | The error model and its command bench |
| `wakram/` | Bench figures, start patterns and the write-margin extraction |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` (inputs the project writes) and `faults/` (planted bugs) |
| `doc/` | Datasheet, design notes, the design review table and the plots |
