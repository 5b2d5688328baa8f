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
        | input registers, start flop,       |                          |
        | watchdog, phase delay chain        |                          |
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
| `clk` | in | Rising edge registers the inputs and starts the access. High for at least 3.5 ns |
| `addr[5:0]` | in | `addr[5:2]` row, `addr[1:0]` column select |
| `din[3:0]` | in | Write data, bit i in slice i |
| `we` | in | 1 writes, 0 reads |
| `nbl[1:0]` | in | NBL depth: 00 off, 01 shallow (2 units), 10 default (4 units), 11 deepest (5 units) |
| `dout[3:0]` | out | Read data, held until the next read completes |
| `ready` | out | Low from the rising edge until the access has completed |
| `vdd` | supply | Periphery, sequencer and input registers |
| `vdda` | supply | Bitcells and bitline precharge |
| `vss` | supply | Ground |

The minimum clock high time comes from the watchdog. A falling clock edge ends an access
whose `done` has not yet come, so the clock must stay high until `done` (about 3 ns after
the edge at ss, 1.08 V, -40 C).

## Results

All figures come from the schematic with estimated wire loads (nothing is drawn or
extracted yet), on nominal devices unless the row says mismatch. They are from one whole
sign-off run, `make test` through `.ci/run` in a clean clone of commit a3d8a6d on
2026-12-24 (`signoff run signoff/wakram.toml`, which writes the same table to
`build/signoff/wakram/spec/table.md`). Later commits changed documents only.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Checkerboard and inverse, 100 MHz, typical | 32 words min | 32 | tt |
| Checkerboard and inverse, 100 MHz, every corner | 32 words min | 32 at every corner | all five |
| Checkerboard and inverse, 150 MHz (stretch) | 32 words min | 32 at sf; at ss no figure (every other access skipped) | ss, sf |
| Write energy per word | 1.5 pJ max | 2.24 (not met) | tt |
| NBL depth at code 10 | 120 mV min | 132.3 (up to 136.5) | sf, -40 C |
| NBL depth, every code | 300 mV max | 202.2 | fs, code 11, -40 C |
| Wordline rise to flip of the farthest cell | 1.5 ns max | 0.126 | ss |
| Write margin mu/sigma, 40 samples | 6 min | 14.0 (mean 330 mV) | sf, -40 C |
| Write margin mu/sigma at 0.95 V, 40 samples (stretch) | 6 min | 12.2 | ss, -40 C |
| Half-selected cells kept, code 11 | 12 min | 12 | ff, fs, 85 C |
| Boosted-column cells kept, code 11 | 60 min | 60 | ff, fs, 85 C |
| Array standby leakage | 1 uA max | 0.49 | ff |
| Sense offset sigma, 40 samples (the plan's bound) | 15 mV max | 21.1 (14.2 at ss, not met) | ff |

The rows added since (dynamic write margin, boosted-column retention under mismatch, and the
bitline level at the precharge edge) come from `signoff sim` runs on the sequencer with the
mended release order, not from a whole run. The checkerboard and the write energy above
were not run again on that sequencer, which closes the write mux one delay cell later and
raises `ready` 0.09 to 0.22 ns later:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Dynamic write time margin mu/sigma, 40 samples | 6 min | 150 (mean 1.64 ns) | ss -40 C, sf 85 C |
| Written cell flipped at the wordline close, 40 samples | every sample | 40 of 40 | ss, sf |
| Dynamic write margin mu/sigma at code 00 (stretch) | 6 min | 150 | ss, sf |
| Boosted-column least storage difference mu/sigma, code 11, 40 samples | 6 min | 3700 (mean 1318 mV) | ff, fs, 85 C |
| Boosted-column cells kept, code 11, 40 samples | 15 in every sample | 15 | ff, fs, 85 C |
| Zero-side bitline at the precharge edge | 0 mV min | 91 | ss |

Against the plan's budgets: the write energy at tt is 2.24 pJ per word against about
1.0 pJ planned, because the sequencer alone takes about 1.3 pJ, and the NBL peak at code 10
on sf is 132.3 mV against the planned 135 mV. At ss a write outlasts the 6.67 ns period of
150 MHz, so the stretch row is missed there. These and every part not built yet are in
`signoff/pending`, and the design notes record each attempt.

The whole-macro benches run ngspice at reltol 3e-4 with the KLU solver: at the default
1e-3 the time step collapsed at ss and at tt. One checkerboard takes 1509 to 2053 CPU
seconds (1991 s at ss, against the plan's 20 minutes), and the whole `.ci/run` took
38 min 3 s on this machine's 8 cores.

### Drawn core

The figures above are from the schematic core. On the extracted core, with the ballast
set again to four units, `signoff sim signoff/wakram.toml nbl` reads 127.4 mV at code 10
(sf, -40 C, the worst of ss and sf at both temperatures) and 207.7 mV at code 11 (fs,
-40 C), and `flip` at ss reads 0.125 ns. `signoff run signoff/core.toml` holds DRC, LVS
and the NBL depth of the drawn core at tt, ss and ff. The other benches have not been
rerun on the extracted core (design notes, drawn core).

![Drawn core](doc/core_layout.png)

## Use

`signoff` is a tool that this project needs: it supplies the kit's models and corners to
every bench and judges each figure against the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`.

- `make` builds the sequencer netlist and the regular netlists, then runs the checkerboard
  at the typical corner and prints its figures.
- `make pulse-sweep` runs the `dynamic` bench at lowered supplies and shorter wordline pulses
  and writes the failure counts to `doc/pulse_sweep.tsv` (about 40 CPU minutes on 2 cores).
- `make layout` draws the core into `build/layout/` and measures its LU.b and wide-line
  spacing. `make build` includes it.
- `make test` runs the Python tests and `signoff run` on every configuration in `signoff/`,
  then prints `signoff/pending`. CI calls it through `.ci/run`.

Tools used from this machine's image: ngspice 45, Yosys with `read_slang`, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with pytest and the `klayout` package, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block |
| `layout/` | The drawn core (`core.py`), the project's own LU.b and wide-line spacing measure (`rules.py`) and the picture of the core |
| `netlists/` | Array, slice and top level, and the benches' start states, typed out by `scripts/gen_netlists.py` (generated, committed) |
| `rtl/` | The sequencer in SystemVerilog |
| `flow/`, `scripts/` | Synthesis to the kit's cells and its SPICE netlist |
| `benches/` | The ngspice decks |
| `wakram/` | Bench figures, start patterns and the write-margin extraction |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` (inputs the project writes) and `faults/` (planted bugs) |
| `doc/` | Design notes and the design review table |
