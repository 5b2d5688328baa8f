# wakram datasheet

wakram is a 256-bit single-port 6T SRAM macro for IHP SG13G2 (sg13_lv devices). It holds 64
words of 4 bits in 16 rows of 16 columns and writes with a capacitive negative-bitline (NBL)
assist, whose depth is set on two pins. One rising clock edge starts a complete write or
read, and the macro times the rest of the access itself from a replica column. It is meant
for a wearable sensor hub running at 100 MHz from 1.08 to 1.32 V and -40 to 85 C.

Every figure below names its source and the run that made it:

- "extracted core" means the NBL generators, write drivers and column muxes are extracted
  from the drawing (capacitance only), and every other block is its schematic with
  estimated wire loads.
- "schematic" means no drawn block takes part.
- "model" means the Python error model, fed from block runs.

Figures marked CI come from the whole sign-off run of commit 72d2082 (`signoff run
signoff/wakram.toml` through `.ci/run`). The others come from the `signoff sim` commands in
the table at the end, whose commits it names. Every
run is on nominal devices unless it says "mismatch". The sense-amplifier offset and every
margin here are untrimmed: the macro has no trim.

## Ports

| Pin | Dir | Function |
|---|---|---|
| `clk` | in | Rising edge registers the inputs and starts the access |
| `addr[5:0]` | in | `addr[5:2]` row, `addr[1:0]` column select |
| `din[3:0]` | in | Write data, bit i in slice i |
| `we` | in | 1 writes, 0 reads |
| `nbl[1:0]` | in | NBL depth: 00 off, 01 shallow (2 units), 10 default (4 units), 11 deepest (5 units) |
| `dout[3:0]` | out | Read data, held until the next read completes |
| `ready` | out | Low from the rising edge until the access has completed |
| `vdd` | supply | Periphery, sequencer and input registers |
| `vdda` | supply | Bitcells and bitline precharge |
| `vss` | supply | Ground |

Bit i of the word at row r and column select s is held in column 4i+s.

## Operation

The rising edge of `clk` registers `addr`, `din`, `we` and `nbl` and starts the access,
and `ready` falls. A write drives the zero-side write line and bitline to ground, raises the
wordline, and kicks the zero side below ground when the replica's `done` arrives (not at code
00). A read opens the read mux, raises the wordline, and fires the sense amplifier at
`done`, which latches `dout`. The access ends after a chain of kit delay cells, precharge
turns on, and `ready` rises once that chain has drained. `dout` keeps the last read's data
through writes.

The clock must stay high until `done` has come. A falling clock edge ends an access whose
`done` has not come (the watchdog), so a clock high time shorter than the clock-to-`done`
time below cuts the access short.

An edge that comes while `ready` is low is ignored. It starts no access, the running access
completes unchanged, and the input registers keep the running access's inputs, so the
access requested at that edge is not performed and is not kept for later. An edge starts
the next access once `ready` has been high for at least 0.6 ns, the spacing that the
sequencer's logic bench drives (with the kit's Liberty delays at the slow, typical and fast
corners, and without the flops' own setup and recovery checks, which add about 0.2 ns at
slow). An edge in those first 0.6 ns may start nothing, and the input registers may then
take its inputs, which the next accepted edge replaces. A system that cannot watch `ready`
must keep the clock period above the clock-to-`ready` time below plus 0.6 ns.

### Start procedure

The macro has no reset pin. At power-up the sequencer's flops and the array hold unknown
states. The start procedure is one clock edge with `we` low and a high time of at least
3.5 ns, followed by one read once `ready` is high. From any binary state the start loop
(start flop, done and watchdog flops, delay chain) is expected to settle within that first
cycle, because a set start flop is ended by `done` or the falling edge and a set chain end
clears the start flop. The access requested at the first edge must be treated as lost.
`dout` is known after the first read has completed, and the array content is unknown until
each word has been written.

This is not shown by simulation. The Icarus power-up test starts the kit's flop models in
their unknown state and applies the procedure, and all 26 output bits stay unknown: the
three flops of the start loop are reset only by each other, so no input clears an unknown
state in a four-state simulation. The row stays open (see the open items). The benches
start from `.ic` states.

## Access timing

Times are from the 50% point of `clk` at the pin to the 50% point of the output, with every
input fed through 200 ohm with 50 ps edges, and each output loaded with 10 fF. The access
is to word 63, whose bit 3 is the cell farthest from the drivers. The writes write 0000 and
1111, and the reads read both values back, so every `dout` moves both ways. Source:
extracted core, bench `access`.

| Parameter | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | Unit |
|---|---|---|---|
| Clock to `ready` low | 0.52 | 0.82 | ns |
| Clock to `done`, write | 1.78 | 2.93 | ns |
| Clock to `done`, read | 1.09 | 1.77 | ns |
| Clock to `dout`, read | 2.12 | 3.26 | ns |
| Clock to `ready` high, write | 5.75 | 8.87 | ns |
| Clock to `ready` high, read | 5.06 | 7.68 | ns |
| `dout` settled before `ready` rises, read | 2.94 | 4.41 | ns |
| Largest `dout` movement during a write | 0.7 | 0.6 | mV |
| Least clock high time | 3.5 | 3.5 | ns |
| Least time from `ready` high to the next edge | 0.6 | 0.6 | ns |
| Input setup to clock | 0.19 | 0.33 | ns |
| Input hold after clock | -0.12 | -0.17 | ns |

The least clock high time is the one that the sign-off benches use, and it covers the
clock-to-`done` time of a write at ss with 0.57 ns to spare. At ss a write leaves `ready`
high 1.13 ns before the next edge of a 10 ns clock, so the edge comes 0.53 ns after the
0.6 ns that the logic bench allows. `ready` waits for the delay chain to drain as well as
for the start flop, because the start flop stays in reset until then. At 150 MHz the next
edge comes while `ready` is low and is ignored (see the open items).

Setup and hold apply to every input register at once (`addr`, `din`, `we` and `nbl`), each
moving in both directions in the same run. They are the least times, from the data pin's
50% point to the clock pin's, at which every register holds the new value both when the
phase enables open (the `go` delay after the edge) and 2 ns later. A negative hold means
that the data may change before the edge. They come from the sequencer alone with 10 fF on
each output (the registers' D side does not see the outputs' loads), by bisection in ten
runs, to 6 ps for setup and 8 ps for hold. Source: schematic (kit standard cells), bench
`setup_hold`.

## Operating range

| Parameter | Range |
|---|---|
| `vdd`, `vdda` (one supply in every run) | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 100 MHz, high for at least 3.5 ns |
| `nbl[1:0]` | 00 to 11, 10 by default |

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 85 C), sf (1.08 V,
85 C) and fs (1.32 V, -40 C), with the MIM and wire corners as the specification sets
them.

## NBL depth

The depth is how far the zero-side bitline at the farthest cell goes below ground during a
write, in mV. Source: extracted core, bench `nbl` at -40 C.

| Code | ss, 1.08 V | ff, 1.32 V | fs, 1.32 V |
|---|---|---|---|
| 00 | 1.4 | 0.1 | 0.2 |
| 01 | 76.1 | 89.4 | 95.1 |
| 10 | 138.0 | 158.3 | 169.7 |
| 11 | 169.2 | 193.3 | 207.8 |

The specification asks for at least 120 mV at code 10 at the slow corners, where CI's worst
was 127.4 mV (sf, -40 C), and at most 300 mV at every code at the fast corners.

![NBL depth against code](nbl_depth.png)

## Write and read margins

Every margin is untrimmed and comes from a fixed-seed mismatch run.

![Write margin at ss](write_margin.png)

| Figure | Value | Where | Source | Run |
|---|---|---|---|---|
| Static write margin, mu/sigma (mean), 40 samples | 13.6 (375 mV) | ss, -40 C | extracted core | `wm_ss` |
| Static write margin, mu/sigma, worst of the rows | 12.0 (333 mV) | sf, -40 C | extracted core | CI |
| Static write margin at 0.95 V, mu/sigma (stretch) | 11.5 | ss, -40 C | extracted core | CI, `wm_ss` |
| Dynamic write time margin, mu/sigma (mean), 40 samples | 198 (1.92 ns) | ss, -40 C | extracted core | `dynamic_ss` |
| Dynamic write time margin, worst of the rows | 198 (1.92 ns) | ss, -40 C | extracted core | CI |
| Read margin mu/sigma (mean), 8 samples | 24.9 (373 mV) | ss | extracted core | CI |
| Half-selected storage difference mu/sigma | 234 (1157 mV) | ff, 85 C | extracted core | CI |
| Boosted-column storage difference mu/sigma, code 11 | 4253 (1318 mV) | ff, 85 C | extracted core | CI |

The static margin is the bitline-sweep trip point less the NBL depth in the same sample,
and the dynamic margin is the time from the flip of the written cell to the wordline close,
with the macro's own timing at ss.

## Sense amplifier

| Figure | Value | Where | Source | Run |
|---|---|---|---|---|
| Input offset sigma, untrimmed, 40 samples | 11.8 mV | ff | schematic | CI |
| Input-referred noise, 1 MHz to 1 GHz (estimate) | 0.88 mV rms | tt | schematic | `sense_noise` |
| Input-referred noise, 1 MHz to 1 GHz (estimate) | 1.51 mV rms | ss | schematic | `sense_noise` |
| Input-referred noise, 1 MHz to 1 GHz (estimate) | 0.80 mV rms | ff | schematic | `sense_noise` |

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise is an estimate from `.noise`. The preamplifier is frozen at one DC point of its
evaluation, with both read lines at vdd and `sae` at the level (stepped from 0.2 to 1.0 of
vdd) where the gain from the read lines to the di pair is highest: 3.5 to 5.3 at 1 MHz,
with the di nodes near 1.0 V. The band ends at 1 GHz, the noise bandwidth of an integration
over the 0.5 ns from `sae` to the latch's release. The bench's 200 ohm sources are
noiseless, so the figure is the amplifier's own, and the latch after the preamplifier is
left out because its noise is divided by the preamplifier's gain. A frozen point with the
tail partly on has less transconductance than the real evaluation, so the estimate is
likely high. It stays under the offset sigma at every corner and near 1% of the VDD/8 read
swing at `done`.

## Power

| Figure | Value | Where | Source | Run |
|---|---|---|---|---|
| Write energy per word, checkerboard | 3.20 pJ (not met, 1.5 pJ max) | tt | extracted core | CI |
| Write energy per word, checkerboard | 2.57 pJ | ss | extracted core | CI |
| Standby current, `vdd` | 0.030 uA | tt, 27 C | extracted core | `standby` |
| Standby current, `vdda` | 0.0066 uA | tt, 27 C | extracted core | `standby` |
| Standby current, `vdd` | 1.50 uA | ff, 85 C | extracted core | `standby` |
| Standby current, `vdda` | 0.49 uA | ff, 85 C | extracted core | `standby` |
| Array leakage, worse solid pattern | 0.0065 uA | tt, 27 C | schematic | `leakage` |
| Array leakage, worse solid pattern | 0.49 uA | ff, 85 C | schematic | `leakage` |

Standby is the whole macro with the clock low and every input held, from a transient with
every bitcell, output latch and sequencer flop started by `.ic`, averaged from 20 to 40 ns.
The `vdda` figure is the array and the precharge devices, and it agrees with the array
bench within 1%. The `vdd` figure is the periphery, the sequencer and its kit cells, which
take three quarters of the 1.99 uA at ff. The specification's 1 uA limit at ff, 85 C, is on
the array alone.

## Failure probability (model)

The error model gives the failure probability of one cell from the mean and sigma of its
margins, each taken as normal, as in "RAPIDO Testing of Assisted Write and Read operations
for SRAMs", Section 3. The write margin is the cell's unassisted bitline trip point shifted by
the NBL depth, less a pulse-width term fitted to the dynamic write records, and the read
failure is a wrong decision or a half-selected flip. Its parameters come from block runs at
the corner (the `model` bench), so every figure here is a model figure on transistor inputs.
Probabilities are given as -log10, so 9 is 1e-9, the normal tail at mu/sigma of 6.

| Figure | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | Source | Run |
|---|---|---|---|---|
| Model write margin mean against the transistors' (`wm`, 20 samples) | 480.5 against 493.9 mV | 369.6 against 382.7 mV | model, schematic cell with extracted core | CI |
| Difference (15 mV max at tt) | 13.4 mV | 13.1 mV | model | CI |
| Write failure per cell at the macro's pulse, -log10 | 84.1 | 53.0 | model | CI |
| Read failure per cell, -log10 | 216.0 | 192.7 | model | CI |
| Failure of any of the 256 cells, -log10 | 81.7 | 50.6 | model | CI |

The difference of 13.4 mV at tt meets the specification's 15 mV. Most of it is the sampling
of the transistors' 20-sample mean (standard error 6.3 mV). The plot gives the write failure
against supply at ss and -40 C, with the `wm` points and the counted failures of the pulse
sweep at 0.82 ns.

![Write failure against supply](failure_vs_supply.png)

## Sequencer timing closure (flow)

The sequencer is placed and routed through the PDK's stock OpenROAD flow (`flow` bench) and
timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5%
derate. Detailed routing ends with no violation. The routed netlist gains clock and fanout
buffers that the simulated netlist does not have, so these figures check the logic's
timing, and the access timing above comes from the transistors.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 1.823 ns | 3.139 ns |
| Hold slack | 0.388 ns | 0.162 ns |
| Input setup needed | 0.716 ns | 0.294 ns |
| Input hold needed | -0.388 ns | -0.162 ns |

The flow's input setup at slow is larger than the 0.33 ns of the transistor bench at ss,
because the Liberty slow corner is at 125 C and the routed netlist has input buffers.

## Rows that do not apply

The specification asks for the stability of each feedback amplifier and the start-up of
each self-biased block. The macro has neither. The sense amplifier is a clocked latch
without feedback around it, and no block is biased from its own current, so no such row is
written.

## Layout of the core

![Drawn core](core_layout.png)

The drawn core is the NBL generator, the write drivers and the column mux of one slice, and
its extraction replaces those three schematics in every deck above marked "extracted core".

## Open items

- Write energy is 3.20 pJ per word at tt against 1.5 pJ.
- At 150 MHz a write at ss and sf outlasts the period, so every other access is skipped.
- The power-up test leaves every output unknown in simulation (start procedure, above).

## Runs

Each run below is `signoff sim signoff/long/wakram.toml` with the arguments shown, and every
one of them was made on commit d4576b2 by `make datasheet-runs` (2 cores). That file holds
the datasheet's four benches (`access`, `setup_hold`, `sense_noise`, `standby`) and
includes `signoff/wakram.toml`, so that CI does not run them. The same runs made earlier on
a commit that did not land (446f92a, design notes, commits that did not land) gave the same
figures, but for the dynamic margin's mean (1.921 ns then, on edges up to 51 ps older). The
`model` figures come from the CI run (the bench runs at tt and ss there), and the flow's
figures from the same run. The runs' figures
are in `datasheet_points.tsv`, written by `scripts/plots.py collect` (`make
datasheet-points`), and the plots are drawn from that table by `make datasheet`.

| Run | Arguments |
|---|---|
| `nbl_ss` | `nbl --corner ss --at nbl_code=0,1,2,3 --at temp=-40` |
| `nbl_fast` | `nbl --corner ff,fs --at nbl_code=0,1,2,3 --at temp=-40` |
| `wm_ss` | `wm --corner ss --samples 40` |
| `dynamic_ss` | `dynamic --corner ss --samples 40` with the timing of the row `dynamic_margin_ss` |
| `leakage` | `leakage --corner tt,ff` |
| `standby` | `standby --corner tt,ff` |
| `access_tt`, `access_ss` | `access --corner tt`, `access --corner ss` |
| `setup_hold` | `setup_hold --corner tt,ss` |
| `sense_noise` | `sense_noise --corner tt,ss,ff` |
