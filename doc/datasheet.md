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

Figures marked CI come from the whole sign-off run of commit 32986d7 (`signoff run
signoff/wakram.toml` through `.ci/run`). The others come from the `signoff sim` commands in
the table at the end, which names their commit. Every run is on nominal devices unless it
says "mismatch". The sense-amplifier offset and every margin here are untrimmed: the
macro has no trim.

## Ports

| Pin | Dir | Function |
|---|---|---|
| `clk` | in | Rising edge closes the input latches and starts the access, which runs in the high phase |
| `addr[5:0]` | in | `addr[5:2]` row, `addr[1:0]` column select |
| `din[3:0]` | in | Write data, bit i in slice i |
| `we` | in | 1 writes, 0 reads |
| `nbl[1:0]` | in | NBL depth: 00 off, 01 shallow (2 units), 10 default (4 units), 11 deepest (5 units) |
| `dout[3:0]` | out | Read data, held until the next read completes |
| `ready` | out | Falls after the rising edge and rises once the access has completed and its chains have drained. An edge while it is low is ignored |
| `vdd` | supply | Periphery, sequencer and input latches |
| `vdda` | supply | Bitcells and bitline precharge |
| `vss` | supply | Ground |

Bit i of the word at row r and column select s is held in column 4i+s.

## Operation

The inputs `addr`, `din`, `we` and `nbl` pass through kit latches, which are transparent
while the clock is low and the macro is idle. The rising edge of `clk` closes them and
starts the access, and `ready` falls. The latches stay closed until the access has drained
and the clock is low again, so every phase of the access sees the inputs of its own edge.

A write turns precharge off, opens the write mux and driver, and raises the wordline once
the write-line replica (`wdone`) shows the zero side at ground. The clamp turns off a fixed
chain of gates after the wordline enable (not at code 00), and the NBL generator kicks the
zero side below ground from the clamp's gate. A second gate chain later the wordline
closes, the driver releases, the clamp returns, the write mux closes and precharge turns
on. A read turns precharge off, opens the read mux and the wordline, and fires the sense
amplifier when the replica's `done` arrives, which latches `dout`. The read ends two delay
cells after `sae` rises. `ready` rises once the release chain has drained and both replicas
are precharged. `dout` keeps the last read's data through writes.

The access runs in the clock's high phase. A start latch follows `ready` while the clock is
low and holds it from the rising edge, and the access runs while both the clock and that
latch are high. The end of a write or read clears the latch inside the high phase. A
falling clock edge ends any access that is still running, at whatever phase it has
reached, so the clock must stay high until a write has ended (see the access timing).
There is no watchdog, because the clock fall ends an access whose `done` never comes.

An edge that comes while `ready` is low is ignored. The start latch holds 0, so the edge
starts no access, and the input latches are closed, so its inputs are not taken. The
running access completes unchanged, and the access requested at that edge is neither
performed nor kept for later. An edge starts the next access once `ready` has been high
for at least 0.6 ns and the clock has been low for at least 1 ns. An edge in the first
0.6 ns after `ready` rises may start an access or be ignored, and an access it starts uses
that edge's inputs, because `ready` and the start latch see the idle state a delay cell
after the input latches have opened. A system that cannot watch `ready` must keep the
clock period above the clock-to-`ready` time below plus 0.6 ns.

One case is not handled cleanly. An edge within about 0.05 ns of `ready` rising, followed
by a high phase shorter than about 0.6 ns, breaks two limits of the timing table. It can
split the access's release chain into separate pulses. Precharge and the muxes then switch
out of order, the input latches take new inputs during the access, and `ready` may pulse.
The logic bench drew four such accesses (model seeds 2 and 3, slow netlist). In them no
wordline opened, no kick or sense enable fired, and the next access was right. That is
what those four cases showed, not a proof for every such clock (design notes, short clock
high just after ready).

### Start procedure

The macro has no reset pin. At power-up the sequencer's latches and chains and the array
hold unknown states. The start procedure is the clock held low until `ready` is high, and
for at least 1 ns, then one rising edge with `we` low (a read) and a high time of at least
3.5 ns. While the clock is low no access can run whatever the start latch holds, so every
chain drains, `ready` becomes known, and the start latch and the input latches follow known
values. An access that was running at power-up with the clock high is ended by the clock's
first fall, and it may have written a word on whatever the input latches held. `dout` is
known once the start read has completed, and the array content is unknown until each word
has been written.

This is shown by simulation:

- The Icarus power-up test (`make reset`) starts the kit's latch models in their unknown
  state, holds the clock low, applies one edge with `we` low and counts the unknown output
  bits. It left 0 of 26 unknown, at the RTL and on the synthesised netlist.
- The whole-macro bench `start` starts the macro from four power-up states of the
  sequencer, set by `.ic`: the start latch set with the clock high, the write's end chain
  set, the release chain set, and the start latch set with its reset held and the clock
  low. In each, the input latches hold a write at code 11. The start read follows, then a
  write of a known word to word 63 and its read back, at ss and ff (rows
  `start_from_power_up`, CI). In every case the start edge was taken, `ready` was high
  after it, the start read returned the stored word and the read back returned the written
  word. The start edge to `ready` took at most 5.08 ns at ss and 2.57 ns at ff.

## Access timing

Times are from the 50% point of `clk` at the pin to the 50% point of the output, with every
input fed through 200 ohm with 50 ps edges, and each output loaded with 10 fF. The clock is
high for 5 ns of its 10 ns period. The access is to word 63, whose bit 3 is the cell
farthest from the drivers. The writes write 0000 and 1111, and the reads read both values
back, so every `dout` moves both ways. Source: extracted core, bench `access` (runs
`access_tt` and `access_ss`), except where the text below names another.

| Parameter | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | Unit |
|---|---|---|---|
| Clock to `ready` low | 0.78 | 1.12 | ns |
| Clock to `done`, write | 1.44 | 2.37 | ns |
| Clock to `done`, read | 0.76 | 1.22 | ns |
| Clock to `dout`, read | 1.62 | 2.45 | ns |
| Clock to `ready` high, write | 3.24 | 5.18 | ns |
| Clock to `ready` high, read | 3.37 | 5.07 | ns |
| `dout` settled before `ready` rises, read | 1.75 | 2.61 | ns |
| Largest `dout` movement during a write | 0.9 | 0.6 | mV |
| Least clock high time | 3.5 | 3.5 | ns |
| Least clock low time before an edge that may start an access | 1.0 | 1.0 | ns |
| Least time from `ready` high to the next edge | 0.6 | 0.6 | ns |
| Input setup to clock | 0.12 | 0.15 | ns |
| Input hold after clock | 0.10 | 0.16 | ns |

The least clock high time is the one that the sign-off benches use at 150 MHz. A write at
ss ends its own access about 2.7 ns after the edge, and its wordline at the farthest cell
is closed 3.29 ns after the edge (design notes, second sequencer, write timing), so a
3.5 ns high phase leaves the write whole. The least low time and the 0.6 ns from `ready`
come from the sequencer's logic bench, with the kit's Liberty delays at the slow, typical
and fast corners. The low time is set by the slow corner, where the input latches take
about 0.8 ns from the falling edge to follow the pins.

`ready` falls through a kit delay cell, so it still reads high for up to 1.12 ns after an
accepted edge at ss. Logic that watches `ready` must sample it at the next rising edge, or
at least that long after the edge. At ss a write leaves `ready` high 4.82 ns before the
next edge of a 10 ns clock. At 150 MHz (6.67 ns, high for 3.5 ns) the margin is 1.49 ns,
more than the 0.6 ns that the next edge needs.

Setup and hold apply to every input latch at once (`addr`, `din`, `we` and `nbl`), each
moving in both directions in the same run. Each is the least time, from the data pin's 50%
point to the clock pin's, at which every latch holds the new value both when the phases
open (`d1`, one inverter pair after the access starts) and 2 ns later, measured with the
other input edge at least 1.5 ns away: the setup with the data held 2 ns after the clock,
and the hold with the data set up 1.5 ns before it. The two used together lose latches at
tt and at ss, so they are not a window. The latches close a gate and a buffer after the
clock edge, so the data must be held after the edge.
The figures come from the sequencer alone with 10 fF on each output, by bisection in ten
runs to 8 ps. Source: schematic (kit standard cells), bench `setup_hold` (run
`setup_hold`).

## Operating range

| Parameter | Range |
|---|---|
| `vdd`, `vdda` (one supply in every run) | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 100 MHz, high for at least 3.5 ns and low for at least 1 ns |
| `nbl[1:0]` | 00 to 11, 10 by default |

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 85 C), sf (1.08 V,
85 C) and fs (1.32 V, -40 C), with the MIM and wire corners as the specification sets
them.

## NBL depth

The depth is how far the zero-side bitline at the farthest cell goes below ground from the
kick to the fall of the wordline enable in a write, in mV. The write driver's release, which
comes after that window in the bench and before the wordline closes in the macro, takes the
zero side below ground at every code, code 00 included, and the table does not give that
dip. Source: extracted core, bench `nbl` at -40 C (runs `nbl_ss` and `nbl_fast`).

| Code | ss, 1.08 V | ff, 1.32 V | fs, 1.32 V |
|---|---|---|---|
| 00 | 1.4 | 1.1 | 1.8 |
| 01 | 77.7 | 89.5 | 95.2 |
| 10 | 139.6 | 158.4 | 169.8 |
| 11 | 170.8 | 193.4 | 207.9 |

The specification asks for at least 120 mV at code 10 at the slow corners, where the worst
in CI is 129.2 mV (sf, -40 C), and at most 300 mV at every code at the fast corners,
where the deepest is 207.9 mV (fs, code 11, -40 C).

The assist (codes 01 to 11) deepens the static write margin. On the macro's own timing the
kick arrives after the bitcell has flipped, from 1.08 V down to 0.75 V at ss, -40 C, so it
neither shortens a write nor rescues a slow cell: the dynamic write margin is the same at
codes 00 and 10 at ss and sf, and at 0.8 V every cell wrote with and without the assist
(16 mismatch samples at each code, `make assist-low-supply`). Below 1.08 V the clock must
stay high for the whole write: at ss, -40 C, precharge returns 13.4 ns after the edge at
0.8 V and 19.5 ns after it at 0.75 V (design notes, the assist on the second sequencer's
timing).

![NBL depth against code](nbl_depth.png)

## Write and read margins

Every margin is untrimmed and comes from a fixed-seed mismatch run.

![Write margin at ss](write_margin.png)

| Figure | Value | Where | Source | Run |
|---|---|---|---|---|
| Static write margin, mu/sigma (mean), 40 samples | 16.5 (398 mV) | ss, -40 C | extracted core | `wm_ss` |
| Static write margin, mu/sigma (mean), worst of the rows | 14.7 (351 mV) | sf, -40 C | extracted core | `wm_rows` |
| Static write margin at 0.95 V, mu/sigma (mean) (stretch) | 12.8 (330 mV) | ss, -40 C | extracted core | `wm_ss` |
| Dynamic write time margin, mu/sigma (mean), 40 samples | 104 (1.01 ns) | ss, -40 C | extracted core | `dynamic_ss` |
| Dynamic write time margin, mu/sigma (mean), worst of the rows | 90 (0.728 ns) | sf, 85 C | extracted core | CI |
| Read margin mu/sigma (mean), 8 samples, worst of the rows | 19.8 (335 mV) | ss, -40 C | extracted core | CI |
| Half-selected storage difference mu/sigma (mean), worst of the rows | 233 (1156 mV) | ff, 85 C | extracted core | CI |
| Boosted-column storage difference mu/sigma (mean), code 11, worst of the rows | 4725 (1318 mV) | fs, 85 C | extracted core | CI |

The static margin is the trip point of the cell alone in a DC sweep of its bitline, less
the lowest level of the boosted column in a write, both in the same mismatch sample. The
dynamic margin is the time from the flip of the written cell to the wordline close,
with the macro's own timing at ss (the edges of the row `dynamic_margin_ss`, taken from the
whole-macro `flip` run at ss). There the wordline closes 1.17 ns after it reaches the
farthest cell, which flips 0.12 ns after it.

## Sense amplifier

| Figure | Value | Where | Source | Run |
|---|---|---|---|---|
| Input offset sigma, untrimmed, 40 samples, worst of the rows | 11.8 mV | ff | schematic | CI |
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
| Write energy per word, checkerboard | 2.90 pJ (not met, 1.5 pJ max) | tt | extracted core | CI |
| Write energy per word, checkerboard | 2.31 pJ | ss | extracted core | CI |
| Standby current, `vdd` | 0.026 uA | tt, 27 C | extracted core | `standby` |
| Standby current, `vdda` | 0.0066 uA | tt, 27 C | extracted core | `standby` |
| Standby current, `vdd` | 1.29 uA | ff, 85 C | extracted core | `standby` |
| Standby current, `vdda` | 0.49 uA | ff, 85 C | extracted core | `standby` |
| Array leakage, worse solid pattern | 0.0065 uA | tt, 27 C | schematic | `leakage` |
| Array leakage, worse solid pattern | 0.49 uA | ff, 85 C | schematic | `leakage` |

Standby is the whole macro with the clock low and every input held, from a transient with
every bitcell and output latch started by `.ic`, averaged from 20 to 40 ns. The sequencer's
latches need no start state, because they follow their inputs while the clock is low. The
`vdda` figure is the array and the precharge devices, and it agrees with the array bench
within 1%. The `vdd` figure is the periphery, the sequencer and its kit cells, which take
72% of the 1.78 uA at ff. The specification's 1 uA limit at ff, 85 C, is on the array
alone.

The write energy is the checkerboard's mean over its write cycles. The `energy` bench (`make
energy`) splits one write at tt by block group, each group on its own supply pin, and its
split is in the design notes.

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
| Model write margin mean against the transistors' (`wm`, 20 samples) | 506.8 against 509.9 mV | 400.4 against 399.2 mV | model, schematic cell with extracted core | `model` |
| Difference (15 mV max at tt) | 3.1 mV | 1.2 mV | model | `model` |
| Write failure per cell at the macro's pulse, -log10 | 46.6 | 36.0 | model | `model` |
| Read failure per cell, -log10 | 83.3 | 63.0 | model | `model` |
| Failure of any of the 256 cells, -log10 | 44.2 | 33.6 | model | `model` |

The specification asks for a difference of at most 15 mV at tt. The transistors' 20 samples
share their trip points with the first 20 of the model's 64, so the difference is the
sampling of the other 44 trip points and the model's depth against the boosted column's. The
plot gives the write failure against supply at ss and -40 C, with the `wm` points and the
counted failures of the pulse sweep at 0.88 ns (0.8 V), drawn by `make model-points` and
`make plot-model` on commit ddcd1fb. The pulse term is fitted to the sweep of commit 75a2c0b
on the slice's own block delays at each supply (A = 446.7 mV, tau = 0.794 ns). The curves
with the assist off still lie above the transistors' trip points, because the term is taken
as independent of supply and the curves use the 1.08 V pulse at every supply (design notes,
the assist on the second sequencer's timing).

![Write failure against supply](failure_vs_supply.png)

## Sequencer timing closure (flow)

The sequencer is placed and routed through the PDK's stock OpenROAD flow (`python3
scripts/flow.py`, the `flow` bench in CI) and timed at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners with a 5% derate. Detailed routing ends with no
violation. Only `clk` is a clock, with its fall at the least high time of 3.5 ns, and the
inputs are asked to hold 0.3 ns after the rising edge. Both loops through the start latch
(through its reset and through its D) are cut at the arc from the latch to `busy`, so the
self-timed end of the access is left to the logic bench and the whole-macro benches, while
the latch's D, recovery and removal stay timed against `clk`. No clock tree is built, and
the routed netlist gains one fanout buffer that the simulated netlist does not have, so
these figures check the logic's timing, and the access timing above comes from the
transistors.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (start latch D, from the clock fall to its closing edge) | 4.057 ns | 5.455 ns |
| Hold slack (inputs held 0.3 ns) | 0.082 ns | 0.208 ns |
| Recovery slack at the start latch | 5.191 ns | 5.932 ns |
| Removal slack at the start latch | 4.352 ns | 3.870 ns |
| Input setup needed | -0.048 ns | -0.022 ns |
| Input hold needed | 0.218 ns | 0.092 ns |
| Clock to `ready` low | 1.276 ns | 0.530 ns |

The flow's input hold at slow is larger than the 0.16 ns of the transistor bench at ss,
and its clock to `ready` larger than the transistors' 1.12 ns, because the Liberty slow
corner is at 125 C. Its input setup is negative because static timing checks D against the
latches' closing edge only, while the transistor bench asks that every latch output holds
the new value when the phases open. The figures come from one run of `python3
scripts/flow.py` (Runs, below).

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

- Write energy is 2.90 pJ per word at tt against 1.5 pJ.
- A write holds `ready` low for 5.20 ns at ss, against the 4.5 ns of the write's segment
  budget (the 150 MHz stretch row is met).
- An edge just after `ready` followed by a very short high phase can split an access
  (operation, above).
- The assist deepens the static write margin only: on the macro's own timing the kick lands
  after the cell has flipped, from 1.08 V down to 0.75 V at ss, -40 C (design notes, the
  assist on the second sequencer's timing).

## Runs

Each run below is `signoff sim signoff/long/wakram.toml` with the arguments shown.
`signoff/long/wakram.toml` holds the datasheet's four benches (`access`, `setup_hold`,
`sense_noise`, `standby`) and includes `signoff/wakram.toml`, so that CI does not run them.
The runs' figures are in `datasheet_points.tsv`, written by `scripts/plots.py collect`
(`make datasheet-points`), and the plots are drawn from that table by `make datasheet`.

Every run was made on commit ddcd1fb with the commands of `make datasheet-runs`, four
commands at a time, each on 2 cores. The `dynamic_ss` run takes the edges of the row
`dynamic_margin_ss` (kick 0.564, close 1.173, driver off 1.016, mux off 1.426, clamp on
1.255 and precharge 1.776 ns after the wordline rise, code 10). The `wm_rows` and `model`
runs are `signoff sim signoff/wakram.toml` on the same commit, outside `make
datasheet-runs`. The flow's figures come from `python3 scripts/flow.py` on commit d0ca8d8
and the power-up test from `make reset` on a5977f4, and neither was run again for this
table. The `start` figures come from the CI run.

| Run | Arguments |
|---|---|
| `nbl_ss` | `nbl --corner ss --at nbl_code=0,1,2,3 --at temp=-40` |
| `nbl_fast` | `nbl --corner ff,fs --at nbl_code=0,1,2,3 --at temp=-40` |
| `wm_ss` | `wm --corner ss --samples 40` |
| `wm_rows` | `wm --corner ss,sf` |
| `dynamic_ss` | `dynamic --corner ss --samples 40` with the timing of the row `dynamic_margin_ss` |
| `leakage` | `leakage --corner tt,ff` |
| `standby` | `standby --corner tt,ff` |
| `access_tt`, `access_ss` | `access --corner tt`, `access --corner ss` |
| `setup_hold` | `setup_hold --corner tt,ss` |
| `sense_noise` | `sense_noise --corner tt,ss,ff` |
| `model` | `model --corner tt`, `model --corner ss` |
