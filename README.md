# wakram

wakram is a 256-bit single-port 6T SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for a
wearable sensor hub. It holds 64 words of 4 bits in 16 rows of 16 columns and writes with a
capacitive negative-bitline (NBL) assist: during a write the zero-side bitline is kicked
below ground through MIM boost capacitors, at a depth chosen on two pins. The macro times
itself from a replica column, so one rising clock edge starts a complete write or read.

Every block is hand-written SPICE on the kit's devices, the sequencer is synthesised
SystemVerilog simulated as the kit's standard-cell transistors, and every bench runs the
whole circuit in ngspice. Nothing is drawn yet.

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

All figures are from the schematic with estimated wire loads (nothing is extracted yet),
on nominal devices unless a row says mismatch. Each names the command that made it, run on
2026-12-23 on this project's machine.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Checkerboard and inverse, 100 MHz (`words_ok`) | 32 | see below | tt | `signoff sim signoff/wakram.toml checkerboard --corner tt` |
| Write energy per word (`write_pj`) | 1.5 pJ | see below | tt | same run |
| NBL depth, code 10 (`depth_mv`) | 120 mV min | 135.3 (-40 C), 135.6 (85 C) | ss | `signoff sim signoff/wakram.toml nbl --corner ss` |
| NBL depth, code 10 (`depth_mv`) | 120 mV min | 134.6 (-40 C), 134.5 (85 C) | sf | `signoff sim signoff/wakram.toml nbl --corner sf` |
| NBL depth, every code | 300 mV max | see below | ff, fs | `signoff sim signoff/wakram.toml nbl --corner ff` |
| Wordline rise to flip | 1.5 ns | see below | ss | `signoff sim signoff/wakram.toml flip --corner ss` |
| Write margin mu/sigma, 40 samples | 6 min | 13.1 (-40 C) | ss | `signoff sim signoff/wakram.toml wm --corner ss` |
| Array standby leakage | 1 uA | 0.49 uA | ff | `signoff sim signoff/wakram.toml leakage --corner ff` |

The plan's budgets were about 1.0 pJ per write word and an NBL peak near 135 mV at code 10
on sf.

## Use

`signoff` is a tool that this project needs: it supplies the kit's models and corners to
every bench and judges each figure against the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`.

- `make` builds the sequencer netlist and the regular netlists, then runs the checkerboard
  at the typical corner and prints its figures.
- `make test` runs the Python tests and `signoff run` on every configuration in `signoff/`,
  then prints `signoff/pending`. CI calls it through `.ci/run`.

Tools used from this machine's image: ngspice 45, Yosys with `read_slang`, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block |
| `netlists/` | Array, slice and top level, and the benches' start states, typed out by `scripts/gen_netlists.py` (generated, committed) |
| `rtl/` | The sequencer in SystemVerilog |
| `flow/`, `scripts/` | Synthesis to the kit's cells and its SPICE netlist |
| `benches/` | The ngspice decks |
| `wakram/` | Bench figures, start patterns and the write-margin extraction |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` (inputs the project writes) and `faults/` (planted bugs) |
| `doc/` | Design notes and the design review table |
