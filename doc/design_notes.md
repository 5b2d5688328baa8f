# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures
name the run that made them; all runs are schematic with estimated wire loads.

## Sequencer outputs too weak for the array

The first synthesised sequencer drove every phase enable from a single-strength cell, and
`pch` straight from the start flop's output. At tt the wordline enable came 0.35 ns after
`wdone` and the clamp fell 0.44 ns after `done`, and the whole write took 4.4 ns, which
projects to more than the 10 ns cycle at ss once the delay chain has drained.

Fix: kept kit buffers on every enable, sized for its load (`buf_8` on `pch` and `wl_en`,
`buf_4` on `wen`, `wsel` and `sae`, `buf_2` on the rest), and short delay cells
(`dlygate4sd1`) for the two orderings after the wordline closes, so that the chain drains
about 0.5 ns sooner at tt (from the delay cells' own delays). Run: `signoff sim build/dev.toml dev2 --corner tt`, a
2.4-cycle copy of the checkerboard (scratch, not committed).

## Whole-macro time points

Two cycles of the macro at tt took 1227 time points at reltol 1e-4 and 413 at the default
1e-3. The first whole-macro benches ran at 1e-3 to stay near the CPU budget; that
tolerance let the time step collapse (next entries), and `benches/macro.inc` now sets
3e-4, which takes about 1.6 times the Newton iterations of 1e-3 on the checkerboard.

## Operating point of the whole macro at ff

At ff, 85 C, 1.32 V the operating point of the disturb bench failed dynamic gmin stepping
and sat in true gmin stepping for more than 13 CPU minutes. Cause: the `.ic` lines also set
the master latch of each sequencer flop, against its own input, because the clock is low at
the start and the master is transparent. Fix: only the slave latch (net5, net2, net1) is
set. The operating point then took 85 s with dynamic gmin stepping.

## Operating point of the whole macro under .ic

Each whole-macro run of CI spent 30 to 40 s on its operating point. In every such run of
the CI of commit 32986d7 the direct attempt failed after its 100 iterations and dynamic gmin
stepping found the point. We measured this on copies of that run's tt checkerboard deck. The
runs were 0.2 ns transients, run with ngspice by hand, each beside one other run.

| Copy | Operating point iterations | Analysis time (s) |
|---|---|---|
| As in CI (both nodes of 260 cells held by `.ic`) | 381 | 32.6 |
| `noopiter` | 280 | 24.2 |
| `noopiter`, only q of each cell held | 282 | 13.8 |
| `noopiter`, no `.ic` at all (another state, timing only) | 278 | 2.8 |

A held node makes every iteration of the operating point dearer: about 78 ms an iteration
with 520 held nodes, against 9 ms with none. The start that `noopiter` gave matched CI's at
every one of the 1,189 nodes that the deck prints, to the printed digit. Holding only q
moved no printed node by more than 0.15 uV. `.nodeset` in place of `.ic` is no substitute:
584 of the printed nodes moved by more than 1 mV, among them stored cells and a sense latch
that ended in the other state.

The whole checkerboard at tt, in two sets of three runs at a time on the 8 cores. The first
set ran `noopiter` with only q held (518 s) beside the `itl4=30` and `trtol=14` rows. The
second set ran the rest, so compare CPU only within a set:

| Copy | CPU (s) | Newton iterations | Accepted, rejected points | Figures |
|---|---|---|---|---|
| As in CI | 597 | 52,442 | 8,347, 2,168 | CI's, every printed digit |
| `noopiter`, only q held | 568 | 52,344 | 8,347, 2,168 | the same, every printed digit |
| The same with `itl4=30` (first set) | 520 | 52,344 | 8,347, 2,168 | the same |
| The same with `trtol=9` | 508 | 47,593 | 7,391, 1,604 | write energy 2.919 pJ against 2.898; zero side at clamp off -1.49 mV against -4.85 |
| The same with `trtol=14` (first set) | 361 | 38,044 | 4,987, 930 | one edge not found, write energy 2.942 pJ |

The `itl4=30` run shows that no point was rejected for want of convergence. Every rejection
came from the truncation error, and `trtol` sets that limit, but it moves the figures. So
the whole-macro decks now skip the direct attempt (`benches/macro.inc`), and the generated
start states of those decks hold only q of each cell (`scripts/gen_netlists.py`). `start`
holds its sequencer latches and chains as before. `trtol` stays at its default. In CI the
same tt deck took 1,013 s, with eight runs at a time; here it took 597 s with three. So the
CPU minutes that CI sums rise with the number of runs that share the machine.

## Time step collapse in the whole-macro runs

The checkerboard at ss stopped with "Timestep too small, trouble with node vdd" (at 541.8 ns
with KLU, at 278.6 ns with the sparse solver), and at 150 MHz on tt at 361 ns. The first
stops fell in read cycles, about 3.6 ns after the edge, as the wordline, the read phase and
the read-line precharge switch together. Copies that start from the written state and run
only read cycles stopped the same way, but not at the same cycle from one solver or option
to the next, so the stop depends on the path of the solution rather than on one event.

Runs at ss, each a copy of the read cycles started from the written state:

- With KLU, stopped at 58.6 ns. itl4=100 stopped at the same point. reltol 1e-4 and 3e-4,
  and the sparse solver, ran through 62 ns.
- With the sparse solver from another written state, ran through 122 ns. method=trap
  stopped at 28.1 ns and rshunt=1e10 at 58.6 ns. Added to rshunt, 1 mohm instead of 1 ohm
  of supply resistance ran through 64 ns, and so did 1 nF of decoupling on each supply pin
  instead of 20 pF, with about the same count of time points.

The 1 nF of decoupling was kept, but it was no fix: the whole checkerboard at ss in the CI
run of commit 8696d36 still stopped, at 308.6 ns, 3.6 ns after the edge of read cycle 30.

Whole 64-cycle checkerboards, each `signoff sim` of a scratch copy of the deck, seven to
ten runs sharing the 8 cores:

| Corner | Solver, reltol, largest step | Result |
|---|---|---|
| ss | sparse, 1e-3, 0.2 ns | stopped at 308.6 ns (as in CI) |
| ss | sparse, 1e-3, 2 ns | ran through |
| ss | KLU, 1e-3, 2 ns | stopped at 342.9 ns, in the idle part of write cycle 33 |
| tt | sparse, 1e-3, 2 ns, with the pin ammeters below | stopped at 605 ns |
| ss | sparse, 3e-4, 0.2 ns | ran through |
| ss | sparse, 1e-4, 0.2 ns | ran through |
| tt, ss, sf, ff, fs | KLU, 3e-4, 2 ns | ran through, 32 words each |

At the ss stop the last accepted steps were about 0.1 ns, as the read phase closed. A raw
file of every node up to the stop was written, and its last points held no node outside
-0.35 to 1.44 V (internal nodes of stacks and latches, coupled past the rails). The next
step then failed to converge at every size down to 2.5e-22 s; ngspice names the first node
in its order that moved (the supply node, or `dec` once the ammeters came first). A rerun
with `set ngdebug` printed no warning of a NaN node. So the cause is a Newton failure of the PSP devices
somewhere in the macro at a state that the looser tolerance happens to reach; it was not
found. The known remedy on this kit, a tighter reltol with gear, is what holds: at 3e-4 no
whole run stopped.

Change: `benches/macro.inc` sets reltol=3e-4 and KLU for every whole-macro bench, so
`func_corners` is met at all five corners. The checkerboard leaves the time step free up
to 2 ns between edges, as the plan has it.

## Solver time at the slow corners

With the sparse solver, the matrix factorisation took 174 s of a 1338 s run at tt but
805 s of 2082 s at ss and 1267 s of 2759 s at sf (same deck, reltol 1e-3). The sparse
solver picks its pivot order from the matrix values when it reorders, and the fill-in that
it reported differed by corner: 14,192 entries at tt, 38,634 at ss and 120,220 at sf, on
53,802 original entries (10,132 equations: each PSP device adds three internal nodes).
The 1 nF decoupling was not the cause: sf with 20 pF took 2802 s against 2759 s. KLU
orders the matrix from its structure alone and spent 70 s factorising in 632 s of run;
with it every corner costs about the same, and the device evaluation (about 18 ms a Newton
iteration for the 2,959 PSP devices) is what is left.

## Write-margin sweep

The `wm` figure is the trip point of the cell alone less the lowest level of the boosted
column in a write, both in the same mismatch sample. `benches/trip.sp` sweeps the bitline
of the lone cell with `.dc` in 1 mV steps (wordline and `blb` at `vdda`), and
`benches/wm.sp` runs the slice's write at the default code into the column. The bench is a
command, `python3 -m wakram.write_margin wm`, which runs both decks under the sample's
header. The model's trip samples run the same sweep deck.

- Sweep beside the slice left in the wrong state. The first bench swept the bitline with
  `.dc` in the slice's deck, and in 66 of 80 mismatch samples at ss the swept cell started
  at the other state or at its metastable point. Cause: that deck's operating point needs
  gmin stepping because of the slice around the cell, and stepping drops the cell's
  `.nodeset`. Fix: the lone cell is swept in a deck of its own, where it keeps its nodeset.
- Trip point below the static one. The sweep was then a 20 ns ramp of the bitline inside the
  slice's transient, and the model's trip run took the same ramp. Near its trip point the
  cell regenerates slowly, so on the ramp the nominal cell flipped 25.3 mV below its static
  trip point at tt and 28.9 mV at ss (24 to 32 mV over tt, ss and sf at -40 and 85 C), and
  both sides of the model's agreement carried the lag. Fix: the DC sweep above. The
  project's row `trip_sweep_static` holds the sweep within 2 mV of a DC sweep in 0.1 mV
  steps (`benches/trip_static.sp`): 0.16 mV at tt and 0.28 mV at ss (`signoff sim
  signoff/wakram.toml trip_lag --corner tt`, and `ss`, on commit ddcd1fb).

The boosted column's transient stays 20 ns long. Stopped 1 ns after precharge, it gave the
same lowest level to 0.0005 mV in 120 samples at ss and sf, but at 0.75 V the written cell
was still unresolved at that stop in 11 of 16 samples.

## NBL droop larger than budgeted

`nbl` on sf at code 10 peaks at 134.6 mV. With the wordline held low the same node reaches
188 mV, so the flipped cell and the write mux and driver in series cost about 29% of the
kick, against the 15% budgeted. The boosted node without its units also came out near
35 fF, not 46 fF, so the formula's ideal depth (165 mV) is lower than the kick really gives.
The row is met. The ballast and the series devices are to be set after extraction.

A sharper kick edge (two tapered stages after the low-threshold inverter) gained only
1.5 mV. Feeding the kick inverter from the clamp pin, ahead of the clamp gate buffer, gave a
deeper peak (144 mV), so kicking slightly before the clamp is fully off is not the loss
that the plan feared at this clamp size. It is kept as the plan has it.

## First planted fault not caught

The first planted fault moved the kick inverter to the clamp pin. It made the NBL deeper
(see above), so `nbl_default` could not catch it. The planted fault is now a ballast entered
with twice its length, which `nbl` on ss reads as 105 mV at code 10.

## Write energy over the limit

The first checkerboard at tt read all 32 words and measured 2.37 pJ per write word against
the specification's 1.5 pJ and the plan's budget of about 1.0 pJ (`signoff sim
signoff/wakram.toml checkerboard --corner tt`). A split by supply pin over one write cycle
(a scratch copy of the top level with one ammeter per block group, two cycles at tt) gave:

| Block group | Energy (pJ) |
|---|---|
| Sequencer, its registers and output buffers | 1.38 |
| NBL generators (4) | 0.45 |
| Replica column and write-line replica | 0.17 |
| Write drivers (4) | 0.12 |
| Predecoders and row drivers | 0.08 |
| Sense amplifiers | 0.00 |
| Array and precharge (`vdda`) | 0.21 |

Cause: the plan gave the sequencer and registers 0.45 pJ. Each kit flop costs about 19 fJ a
cycle with its data unchanged (its two internal clock nets switch on both edges), the start
and done flops 121 and 76 fJ, each kept delay cell 35 to 70 fJ, and the precharge buffer
121 fJ. The attempts so far, each measured over the first write cycle of the same two-cycle
run (`build/dev.toml`, scratch):

1. First cut: 2.41 pJ (2.20 on `vdd`, 0.21 on `vdda`).
2. `buf_4` instead of `buf_8` on `pch` and `wl_en`, and the write-line replica at half
   scale (every device and load halved, the same time constants): 2.32 pJ.
3. Kick drivers of the NBL generator at half width, the last kick stage halved: 2.20 pJ,
   with the NBL depth on sf at code 10 down from 134.6 to 132.3 mV.
4. The second sequencer (section below), with input latches, a start latch and inverter
   chains in place of 16 flops, 11 hold muxes and 8 delay cells: 2.85 pJ per word in the
   checkerboard at tt (`signoff sim signoff/wakram.toml checkerboard --corner tt`, on the
   sequencer before its last three changes, which touch the read end and `ready` only), and
   2.90 pJ in the whole CI run of commit 22859cd (checkerboard at reltol 1e-3), against
   3.20 pJ in that of commit 72d2082.

The energy was first taken from the supply sources, behind 1 ohm and the 1 nF decoupling.
That figure moved with the time step alone: 2.27 pJ at tt with steps of at most 0.2 ns and
2.21 pJ with steps of up to 2 ns (scratch copies of the checkerboard, sparse solver,
reltol 1e-3). A likely cause is that the decoupling recharges with a 1 ns time constant
after each access, and larger steps integrate that tail more coarsely. Fix: a 0 V source at
each macro pin, and the energy from the pin currents. The CI run of commit a3d8a6d reads
2.24 pJ at tt this way. The pin figure was not compared at two step sizes.

The row stays unmet and listed. What is left is mostly the 16 kit flops, the delay cells
and the enable buffers: a sequencer of its own gates and latches, or a smaller register set,
is the next step.

## Sense amplifier offset over the plan's bound

The offset bench (`benches/sense.sp`, 61 sense events stepping the input difference from
-60 to +60 mV, 40 mismatch samples) read the first cut at a sigma of 40 to 43 mV at tt, ss
and ff, against the plan's 15 mV, and showed a bias of about 43 mV toward the last decision
with nominal devices. Two causes, each found by a scratch run:

- The NAND output latch loaded the latch nodes by its own state. Tying its feedback inputs
  off moved both sweep directions to within 1 mV of zero.
- The cross-coupled NMOS, not the input pair, set the offset: 20 mV in series with one of
  their gates moved the switch by 2.2 mV per mV, against 1.0 for the input pair.

The attempts, each `signoff sim` of the bench with 40 samples at ss (the last also at tt and
ff):

1. First cut, 2 um by 0.26 um pair, 0.8 um by 0.13 um latch NMOS: 42 mV (with the bias).
2. Equal inverters between the latch nodes and a NOR output latch, 4 um pair, 1.6 um by
   0.26 um latch: 25.0 mV. The same with the 2 um pair: 24.7 mV, so the pair's size does not
   matter.
3. Latch NMOS 3.2 um by 0.39 um and PMOS 1.2 um by 0.39 um: 19.1 mV.
4. Latch NMOS 6.4 um by 0.39 um and PMOS 2.4 um by 0.39 um, 2 um pair: 14.2 mV at ss,
   17.2 mV at tt and 21.1 mV at ff. With a 4 um pair and 1.2 um PMOS: 15.3 mV at ss.

The row stays unmet at tt and ff and is listed. The latch-first topology passes the latch's
own mismatch straight to the input, so the next step is a preamplifier or a double-tail
latch, not larger devices.

## Double-tail sense amplifier

The latch-first amplifier was replaced by a double-tail latch. The preamplifier's di nodes
are reset to vdd while sae is low and fall at rates set by the read lines once it rises. The
latch outputs are held at 0 by NMOS devices gated from the di nodes, so the side whose di
falls first is released first. A local inverter gives sae_b for the latch's PMOS tail. The
outputs feed equal isolation inverters and a NAND set-reset latch, so the output latch stays
isolated from the decision nodes. The ports are unchanged.

The review of this change found three faults in the proposed sizes (design review, plan
change A). We met each of them on the way:

- With a 3 um by 0.13 um tail the di nodes fall within about 50 ps of sae, before sae_b has
  turned the latch tail on. The tail is 0.3 um by 0.5 um. At ff, 85 C the di nodes reach
  0.4 V 640 ps after sae, against 53 ps from sae to sae_b (660 ps and 83 ps at ss, -40 C),
  and every nominal and mismatch run decided with the right polarity.
- At a 1.32 V input level the preamplifier gains little. With 10 mV in series with one gate
  (nominal ff, 85 C) the switch moved by 1.0 mV per mV for the release NMOS and 1.4 for the
  latch PMOS at 1 um by 0.26 um, so the latch mismatch is not divided. A stronger release
  NMOS or a 4 um input pair made both worse (a 4 um pair doubled them to 2.6 and 2.4). What
  helps is area in stage 2, so every latch and release device is 4 um by 0.26 um.
- The input pair stays at 2 um by 0.26 um, so the read lines carry the same gate load as
  before. Halving or lengthening the pair did not change the offset (below).

Attempts at ff, 85 C, 1.32 V, each over the first 12 mismatch samples of the sense bench
(scratch copies of the bench's own decks, same seeds, the cell swapped, ngspice run
directly, sweep rising only):

| Cell | Offset sigma (mV) |
|---|---|
| Proposed sizes with a 0.5 um by 0.26 um tail, latch and release 1 um by 0.26 um | 16.8 (40 samples, `signoff sim signoff/wakram.toml sense --corner ff`) |
| Tail 0.3 um by 0.5 um, latch PMOS 2 um and release 1 um at 0.13 um | 15.6 |
| Tail 0.3 um by 0.5 um, stage 2 at 2 um by 0.26 um | 12.0 |
| The same with a 4 um pair | 21.4 |
| Tail 0.3 um by 0.5 um, stage 2 at 4 um by 0.26 um (built) | 10.6 |
| The built cell with a 2 um by 0.5 um pair | 10.5 |
| The built cell with a 1 um by 0.26 um pair | 10.3 |

The sense bench now sweeps the input up and back down, so the output latch's state can bias
each sweep from the other side, and prints the switch of each (`offset_mv` rising,
`offset_down_mv` falling, `hysteresis_mv` their difference). Results with 40 samples:

| Corner | Rising sigma (mV) | Falling sigma (mV) | Hysteresis | Run |
|---|---|---|---|---|
| ff, 85 C, 1.32 V | 11.8 | 11.8 | 0 in every sample | `signoff sim signoff/wakram.toml sense --corner ff -j 1`, sweep from -60 to +60 mV and back |
| tt, 27 C, 1.2 V | 7.8 | 7.8 | 0 in every sample | `signoff sim signoff/wakram.toml sense --corner tt -j 1`, 8.5 CPU minutes |
| ss, -40 C, 1.08 V | 7.3 | 7.3 | 0 in every sample | `signoff sim signoff/wakram.toml sense --corner ss -j 1`, 8.2 CPU minutes |

The ff run used a sweep from -60 mV to +60 mV and back (61 events a direction). That deck
took about 18 s a sample, so 40 samples were over 10 CPU minutes, and the committed deck
sweeps from -44 to +44 mV (45 events a direction). The largest offset of the 40 ff samples
was 25 mV. The ff run was not repeated on the shorter deck.

## Read margin of the farthest cell

The read bench reads row 15 of column 3 through the real path: the column with its 15
other cells, precharge, read mux, read-line precharge and the amplifier, the three other
slices' amplifiers on sae, and the row driver with the rest of the row as pass-gate load.
Sae is not a source. It comes from the replica column's done through the sequencer's own
cells (the done flop, the two NOR2 of the sae logic and the buf_4 driver). The other
controls are sources behind 200 ohm at the macro's ss edges. A scratch macro run of four
reads (below) gave them: precharge off 0.62 ns after the clock edge at ss, the read phase
and the wordline enable 0.53 ns later, done 1.04 ns after precharge off, and sae 0.62 ns
after done (0.39 ns at tt, 0.28 ns at ff).

The margin is formed in one mismatch sample as follows:

1. Two plain reads, of a 0 and of a 1 in the same cell. Each gives the read's differential
   at the amplifier's inputs when sae crosses VDD/2, positive in the read's direction, and
   must decide right.
2. Six offset runs on the same amplifier in the same sample: the wordline stays off, sources
   behind 200 ohm lower one read line from the read phase on, and sae fires through the
   same two NOR2 and buffer (from the watchdog input). A bisection of v(rlt) - v(rlc)
   between -48 and +48 mV gives the switch point to 1.5 mV.
3. `margin_mv` is the worse of (differential of the 0 read plus the switch point) and
   (differential of the 1 read less the switch point).

The offset runs see the read lines near vdd, not at the read's common level, so the
offset is the one that the sense bench measures.

The first version bisected a counter-bias on the high read line in full reads. It gave the
same kind of figure but cost 22 runs of 13 s a sample with the whole slice, nearly 5 CPU
minutes a sample at ss, and was dropped. The bench now holds column 3 and only the
half-selected cells of the other columns, with their bitline wire.

Results (`signoff sim signoff/wakram.toml read --corner X -j 1`, 8 samples):

| Corner | Swing at sae, least (mV) | margin mean (mV) | mu/sigma | CPU |
|---|---|---|---|---|
| ss, -40 C, 1.08 V | 448.0 | 455.9 | 41.1 | 8.3 min |
| ff, 85 C, 1.32 V | 748.0 | 751.7 | 47.0 | 7.5 min |

In the same runs the amplifier's offset in place had a sigma of 8.9 mV at ss and 18.1 mV
at ff over the 8 samples, against 7.3 and 11.8 mV from the sense bench over 40. Eight samples
give a loose sigma, and the margin's mu/sigma is far from 6 either way.

The nominal slice read gives 467.6 mV at sae at ss and 771 mV at ff, against 470 and
769 mV in the macro run. The swing at sae is far above the plan's VDD/8 because sae comes
0.3 to 0.6 ns after done. Eight samples keep the bench under 10 CPU minutes; a 40-sample run
was not made.

## Read stability of half-selected cells

The halfsel bench reads column 3 of a slice with all 64 cells, and measures the three
half-selected cells of row 15, whose bitlines are precharged, released and left floating.
The wordline pulse is the macro's at ss (2.3 ns), longer than its pulse at ff (1.2 ns).
`least_mv` is the least difference of a cell's high node over its low node from the
precharge release on, the least of the three. `lift_mv` is how far a half-selected bitline
rises above vdda. The precharge release lifts them by 104 to 108 mV at ff and 98 to 101 mV at fs, more than the
60 mV seen in the whole macro at ss, because the bench's pch edge is a 50 ps source edge
rather than the buffer's edge into 16 columns.

| Corner | least_mv mean (mV) | sigma (mV) | mu/sigma | Run |
|---|---|---|---|---|
| ff, 85 C, 1.32 V | 1163.8 | 5.19 | 224 | `signoff sim signoff/wakram.toml halfsel --corner ff --at temp=85 -j 1`, 40 samples, 8 CPU minutes |
| fs, 85 C, 1.32 V | 1177.6 | 5.09 | 232 | `signoff sim signoff/wakram.toml halfsel --corner fs --at temp=85 -j 1`, 40 samples, 7.6 CPU minutes |

The bench covers a read. The half-selected cells of a write are covered at the deepest code
by the disturb bench, with nominal devices only.

For comparison, the static read SNM of the bitcell (butterfly of its two half-cells with
both bitlines and the wordline at vdd, nominal devices, 2 mV DC steps, largest square by the
45 degree rotation) is 224.9 mV at ff, 85 C and 222.4 mV at fs, 85 C, 1.32 V, with the low
node at 182 and 168 mV. It was a scratch ngspice run on the kit's nominal corner models, not
committed, and no mismatch was run on it. The static figure assumes a bitline held at vdda
for as long as it takes. In the bench the bitline starts up to 108 mV above vdda and then
droops, and the pulse ends after 2.3 ns.

## Whole-macro reads with the new amplifier

A scratch copy of the checkerboard (not committed) reads words 63, 61, 60 and 63 from the
checkerboard's start data, four cycles at 100 MHz, so each slice reads both values and
reads after a read of the other value. `signoff sim build/dev.toml macroread --corner tt -j 1`
read 1100, 1010, 0101 and 1100, all four right, with 630 mV at the read lines as sae rose
(3.2 CPU minutes). `signoff sim build/dev.toml macroread --corner ss -j 1` read the same four words right, with 472 mV at the read lines as sae rose (3.2 CPU minutes). The full checkerboard was not run with the new amplifier.


## Write cycle too long for 150 MHz at ss

The 150 MHz checkerboard (a stretch row) reads 32 words at sf but not at ss: at ss the
macro skips every other access, so 16 cells end with the wrong data. In the first write
cycle of that run the clamp turned off 3.7 ns and the wordline closed 4.6 ns after the
rising edge, so precharge and `ready` come after the next edge at 6.67 ns, and the start
flop is still set when it comes. The plan budgeted the kick at 1.4 ns and `ready` at
3.6 ns at ss. Cause: the sequencer's delay cells and kit flops are slow at ss, 1.08 V,
-40 C. The CI run of commit 8696d36 also failed this row at ss. Run: `signoff sim
signoff/wakram.toml checkerboard --corner ss` at the current commit. Fix: not made yet; it
belongs with the timing of the sequencer over corners, and the row stays listed.

## CPU time of the checkerboard and of CI

The plan wanted one checkerboard at ss within 20 CPU minutes. From ngspice's `rusage all`
(CPU is its total analysis time). The first row is from the whole CI run of commit 8696d36;
the others are `signoff sim` of the checkerboard or a scratch copy of it on 2026-12-24, with
three to ten runs sharing the 8 cores:

| Run | Solver, reltol, largest step | Time points (accepted, rejected) | Newton iterations | CPU |
|---|---|---|---|---|
| ss, stopped at 308.6 ns | sparse, 1e-3, 0.2 ns | 5388 (4124, 1264) | 62,260 | 1237 s |
| ss | sparse, 1e-3, 2 ns | 10,681 (8062, 2619) | 62,129 | 2082 s |
| ss | sparse, 3e-4, 0.2 ns | 22,013 (15,953, 6060) | 95,292 | 3181 s |
| ss | sparse, 1e-4, 0.2 ns | 37,858 (26,242, 11,616) | 150,049 | 4999 s |
| ss, stopped at 342.9 ns | KLU, 1e-3, 2 ns | 5667 (4266, 1401) | 34,153 | 633 s |
| ss | KLU, 3e-4, 2 ns | 21,378 (15,354, 6024) | 94,498 | 1973 s |
| tt | KLU, 3e-4, 2 ns | 22,209 (15,593, 6616) | 94,745 | 1975 s |
| sf, ff, fs | KLU, 3e-4, 2 ns | | 86,012, 88,573, 97,488 | 1817, 1870, 2058 s |

So the budget is not reached. The configuration that runs through at every corner (KLU,
3e-4) costs about 33 CPU minutes at ss: about 21 ms a Newton iteration for the macro's
2,959 PSP devices (7 us a device, against the plan's 3.8 us), and about 6 iterations an accepted
time point. At 1e-3 the ss run needs about 62,000 iterations, near the budget, but that is the
tolerance at which the time step collapses. A larger step between edges saved only 2.5% of
the iterations at tt, and itl4=30 changed none, so no point is rejected for want of
iterations: all rejections come from the truncation error. What would bring it down: a
sequencer of fewer kit cells (764 of the 2,959 devices), and fewer rejected points (28% of
all).

The whole `.ci/run` took 55 min 39 s on commit 8696d36, with other simulations of this
project running beside it for part of the time, and 49 min 17 s on commit e1043ea with
nothing else running, both against the 45 minutes aimed at. With KLU and reltol 3e-4 the
whole run on commit a3d8a6d (clean clone, empty HOME, nothing else running) took 38 min
3 s and ended SIGNOFF OPEN (exit 0); its seven checkerboards took 1509 to 2053 s each, ss
1991 s.
It was not run under `taskset` on 2 cores.

## Transient stop on a random sequence at fs

A seeded random sequence of 40 accesses (kept as `tests/fixtures/fs-timestep-stop.json`
and run by `make fs-stop`) stopped the whole macro at fs (1.32 V, -40 C) with "Timestep
too small" at 115 ns, the rising edge of cycle 11, a write after a read. The same sequence
ran through at tt, ss and sf. We rebuilt it as the `fs_stop` bench (every read and the end
state of every cell checked, the checkerboard's stimulus and start state) and ran it at fs.
Each run is a scratch copy of that run's deck at reltol 3e-4 with KLU, stopped at 121 ns or
at 7 ns, on commit 4d3b5f6 with this bench added:

| Largest step | Other option | Result |
|---|---|---|
| 2 ns | | stopped at 115 ns, as recorded (also through `signoff sim`, 330 s CPU) |
| 1 ns | | stopped at 5.54 ns, 0.54 ns after the first edge (a write) |
| 0.5 ns | | ran through 121 ns, 400 s CPU |
| 2 ns | trtol=1 | stopped at 115 ns |
| 2 ns | gmin=1e-10 | stopped at 5.54 ns |
| 2 ns | gmin=1e-10, cshunt=1e-17 | stopped at 5.48 ns |
| 2 ns | gmin=1e-10, maxord=1 | ran through 7 ns |
| 2 ns | gmin=1e-10, rshunt=1e12 | ran through 7 ns |
| 2 ns, 1 ns | rshunt=1e12 | ran through 121 ns |

KLU warned of a singular matrix at `xmem.xseq.xwd.clkneg` (the watchdog flop's inner clock)
before the 115 ns stop, but none of the other stops had the warning, so that node is not the
cause. Every stop failed to converge at every step down to about 1e-21 s, where each
capacitor pins its node, so the failing Newton iteration is inside the device models at a
state that the solution's path happens to reach, not a stiff node. The stop moves with
every option, and 1 Tohm from every node to ground, which carried the recorded case
through at both step limits, then stopped the project's own 16-access sequence (`random16`)
at fs at 35 ns. We did not find the cause.

What holds: the sequence benches (`benches/sequence.inc`) cap the step at 0.5 ns, with which
`random16` ran through at fs with every read right (`signoff sim signoff/wakram.toml random16
--corner fs`, before the rshunt trial). The checkerboard first kept its 2 ns limit, with
which it had run through at all five corners. The whole CI run of commit 8beaeaf, after the
release order, the new amplifier and the extracted core were merged, then stopped the
checkerboard the same way at ff (115 ns) and at fs (245 ns), so the checkerboard now caps
its step at 0.5 ns as well. With it the checkerboard read 32 words at ff (2061 CPU s) and at fs
(2200 CPU s), and 32 words at 150 MHz on both (`signoff sim signoff/wakram.toml checkerboard
--corner ff` and `--corner fs` on commit 5d9d2fc). In the whole CI run of commit c9ace1a
the checkerboard ran through at all five corners at 0.5 ns. The cause is still not found,
and a circuit change can bring such a stop back.

## Access sequences

Beside the checkerboard the macro runs short sequences of its own, each with every read and
the end state of every cell checked, and the lowest bitline and read line at each next edge
printed as a share of `vdda`. Runs on commit 05541d0 (before the release order and the new
amplifier were merged), each a `signoff sim signoff/wakram.toml BENCH --corner X`:

| Bench | Corner | Reads right | Lowest bitline, read line at the next edge | CPU |
|---|---|---|---|---|
| `random16` | fs | 6 of 6 | 1.00, 1.00 of `vdda` | 602 s |
| `read_after_read` | ss | 3 of 3 | 1.00, 1.00 | |
| `write_after_write` | tt, ss, fs | 2 of 2 each | 1.00, 1.00 | |
| `fs_stop` (`make fs-stop`, 40 accesses) | fs | 21 of 21 | 1.00, 1.00 | 1351 s |

The precharge is back within the deck's print resolution well before each edge, so the
5% rows hold by a wide margin. These benches were not rerun after the merges; the whole CI
run is their check on the merged design.

## Where the NBL droop goes

In a whole-macro write at ss (-40 C, code 10) the farthest cell flips 0.13 ns after its
wordline rises, the kick lands 1.41 to 1.46 ns after the rise and the wordline closes 0.62 to
0.67 ns after the kick. So only a cell still flipping late in the pulse sees the boost, and it
sees the drooped level, not the peak that `nbl` prints. We split the droop in a scratch copy
of the `nbl` slice with the macro's timing at ss and a 0 V source on every path into the
boosted net (the written cell, the other 15 cells of the column, the precharge, the read mux,
the three idle write-mux devices, the driver's pull-up and opposite pull-down, and the clamp).
Charge into the net from the peak to the wordline close, 0.6 ns, as the line rose from -136 to
-44 mV:

| Path | Charge (fC) |
|---|---|
| Written cell (pull-down and pass gate, already flipped) | 7.47 in |
| Other 15 cells of the column | 0.61 out |
| Clamp | 0.38 out |
| Idle write-mux devices, three together | 0.29 out |
| Driver's opposite pull-down | 0.20 out |
| Precharge, read mux, driver pull-up | under 0.1 each |

Only the written cell feeds the droop. Once it has flipped, its low node sits at ground
through its pull-down, and its pass gate, fully on, conducts from there into the boosted line
(about 21 uA at the peak). The small outflows are the junction and wire capacitance of the
other devices charging as the line rises, and the clamp conducts nothing measurable at ss.
With about 81 fF on the boosted net and some 6 kohm through the cell, the droop has a time
constant near 0.5 ns, so most of the depth is gone by the wordline close whatever the other
devices do. A cell that has not flipped yet holds its high node on that side, so it does not
drain the line. The droop is therefore the price of the kick coming after the flip, not a
leak. The same slice with the unselected rows' wordlines left floating read a 1.5 fC inflow
from the other cells; that was the bench, not the design.

Run: `signoff sim build/dev.toml droop --corner ss`, a scratch deck (probe copies of
`column_mux`, `write_driver` and `nbl_gen` under other names, not committed) whose edges
matched the macro's within 5 ps.

## Boosted bitline left below ground after the write

The first sequencer closed the write mux, released the write driver and returned the clamp
together at t2. The clamp path is the slowest of the three, so the mux isolated the zero-side
bitline while it still sat at the drooped level, and the mux's own channel charge pushed it
further down. It then floated until precharge, about 0.7 ns at ss, with every unselected cell
of the column holding its high node against it.

The change that was first proposed returned the clamp at t2 and closed the write phase at t3.
Its review found two faults:

- One short delay cell (about 0.2 ns at ss) is shorter than the clamp-and-kick path (0.58 ns
  from t2 to the kick release at ss), so the kick would still be released after the mux
  closed, at every corner.
- Closing the mux moves the bitline by its channel charge, not only its overlap, so a line
  clamped to 0 V is still pulled to -70 mV (ss) or -96 mV (ff, -40 C) and floats there.

We built the review's remedy instead. The write driver and the clamp are released at t2 as
before, and the write mux stays open until t3, one short delay cell later, so the bitline
follows its write line up toward vdd before the mux closes. The start flop is cleared at t4.
The kick is still released after the mux closes at ss, but by then the driver's pull-down is
off and the NBL node is no longer connected to the bitline, so a longer delay (a long cell,
as the review suggested for its own order) is not needed and is not spent. The clamp gate is
at 50% before the mux closes at every corner measured (54 ps at ss, 21 ps at ff).

Whole-macro figures of the first write at the farthest cell, before (first sequencer) and
after, in ns after the wordline rise:

| Corner | Driver off | Wordline close | Clamp on | Mux off | Kick release | Precharge | Lowest after close |
|---|---|---|---|---|---|---|---|
| ss, -40 C, code 10, before | | 2.087 | 2.348 | 2.131 | 2.556 | 2.810 | -139.0 mV |
| ss, -40 C, code 10, after | 2.041 | 2.079 | 2.261 | 2.315 | 2.469 | 3.032 | -91.4 mV |
| sf, 85 C, code 10, before | | 1.843 | 2.050 | 1.873 | 2.204 | 2.408 | -125.8 mV |
| sf, 85 C, code 10, after | 1.809 | 1.833 | 1.988 | 2.022 | 2.144 | 2.562 | -66.1 mV |
| fs, 85 C, code 11, before | | 1.327 | 1.458 | 1.338 | 1.568 | 1.700 | -149.5 mV |
| fs, 85 C, code 11, after | 1.293 | 1.326 | 1.413 | 1.442 | 1.523 | 1.810 | -98.8 mV |
| ff, 85 C, code 11, before | | 1.134 | 1.244 | 1.145 | 1.331 | 1.445 | -145.7 mV |
| ff, 85 C, code 11, after | 1.109 | 1.131 | 1.208 | 1.229 | 1.296 | 1.533 | -88.5 mV |

Before, the lowest level was where the line sat until precharge. After, it is a dip of about
50 ps at the wordline close, when the driver's gate falls and the pull-down's channel charge
leaves through the still open mux, and the line then rises with the write line. At the
precharge edge it now sits at +91 mV at ss, +158 mV at sf and +152 mV on ff. The `dynamic`
slice on the ss timing shows the same shape (-110 mV for 50 ps, then +335 mV until
precharge).

The change costs one more `dlygate4sd1` and moves precharge and `ready` later by 0.22 ns at
ss, 0.15 ns at sf, 0.11 ns at fs and 0.09 ns at ff (from the table). The delay cell adds 35 to
70 fJ an edge pair at tt by the kit figures in the notes above. The driver now restores part
of the bitline from `vdd` through the mux instead of from `vdda` through the precharge, which
moves that charge between the pins without adding to it. The write energy was not measured
again: the checkerboard was not run on this sequencer. At 150 MHz the cycle at ss was already
too long, and this adds to it.

`flip` now prints the edges above, `after_close_min_mv` and `at_precharge_mv`, and `disturb`
prints the same for its write. Both also print `release_to_mux_off_ns` (mux off less kick
release, negative when the kick is released after the mux has closed); the runs above were
made before that figure was printed in both signs, and from their edges it is -154 ps at ss,
-122 ps at sf, -81 ps at fs and -67 ps at ff. The row `released_bitline` holds the line at the precharge
edge to at least 0 mV at ss and sf, and the planted fault `mux_closes_with_driver` moves the
mux back to t2. The planted fault was not run through signoff; the before runs above show the
level that it restores.

Runs: `signoff sim signoff/wakram.toml flip --corner ss` and `--corner sf`, and
`signoff sim signoff/wakram.toml disturb --corner fs --at nbl_code=3 --at temp=85` and
`--corner ff`, each on both sequencers. Note that `--at nbl_code=3,temp=85` is read as a sweep
of `nbl_code` over two values, so the two settings need two `--at`.

## Dynamic write and boosted-column retention under mismatch

`dynamic` is one slice on the whole macro's timing at the row's corner, every device under
mismatch. The written cell (row 15, select 3) and the other 15 cells of its column hold 0, so
each unselected cell faces the boosted bitline with its high node, as `disturb` sets the
boosted columns. Twelve more cells on row 15 stand for the wordline load of the other slices;
with them the nominal flip at ss is 0.121 ns after the wordline rise, against 0.127 ns in the
macro. The row gives the macro's edges after the wordline rise (from `flip` at ss and sf, and
from `disturb` at ff and fs, code 11, on the mended sequencer), and the deck leads each source
by its block's delay at ss and adds 50 ps of slack: the kick later, the wordline close and the
driver release earlier, and the clamp, mux and precharge later. At ss the slice's edges land
within 20 ps of the macro's plus slack. At ff the block delays are shorter, so the kick lands
about 120 ps early, the wordline closes 55 ps early, and the driver release, mux and precharge
come about 85 ps late (the driver now after the close). That lengthens both the boost and
the time before precharge, the hard side for retention.

The post (`wakram.dynamic`) prints, per sample:

- `margin_ns`, the wordline close less the flip of the written cell (its last upward crossing
  of q - qb). A cell that does not end written gets the close less the last time point, so a
  cell that never flips is always negative.
- `flipped_at_close`, 1 when the flip came before the close.
- `column_least_mv`, the least q - qb difference over the run of the 15 unselected cells of
  the boosted column, and `column_kept`, how many of them end with their data.

Results, 40 samples each, `signoff sim signoff/wakram.toml dynamic -j 2` (all rows, 2,771 CPU
seconds for the 240 runs, so 7.7 CPU minutes a condition):

| Corner | Code | Margin mean | Margin sigma | mu/sigma | Flipped at close | Wordline to flip |
|---|---|---|---|---|---|---|
| ss, -40 C | 10 | 1.910 ns | 12.7 ps | 150 | 40 of 40 | 0.101 to 0.136 ns |
| sf, 85 C | 10 | 1.640 ns | 10.8 ps | 152 | 40 of 40 | 0.087 to 0.119 ns |
| ss, -40 C | 00 | 1.910 ns | 12.7 ps | 150 | 40 of 40 | 0.101 to 0.136 ns |
| sf, 85 C | 00 | 1.640 ns | 10.8 ps | 152 | 40 of 40 | 0.087 to 0.119 ns |

| Corner | Code | Least difference, mean | sigma | mu/sigma | Cells kept |
|---|---|---|---|---|---|
| ff, 85 C | 11 | 1317.7 mV | 0.35 mV | 3700 | 15 of 15 in every sample |
| fs, 85 C | 11 | 1318.3 mV | 0.24 mV | 5400 | 15 of 15 in every sample |

Code 00 gives the same margin as code 10 to a picosecond. Every sample flips 1.3 ns or more
before the kick lands, so at 1.08 V the assist takes no part in the dynamic write. The
unselected cells of the boosted column lose at most 4 mV of their 1.32 V, because the
boosted level lasts about 0.6 ns and the line no longer floats below ground after the write.

The time margin is not short at 1.08 V. It would become short where the flip nears the
wordline pulse, which the pulse sweep below reaches only at 0.8 V and under. There the kick
still comes 0.62 ns before the close, so a slow cell sees at most that much of the boost,
drooped. We propose moving the kick earlier, for example taking it from `wdone` a fixed
delay after the wordline enable rather than from `done`, so that a slow cell is boosted
while it is still flipping. That change needs its own review and is not built.

## Write failures against wordline pulse width

`make pulse-sweep` runs `dynamic` at ss and -40 C with the supply lowered and the wordline
close brought earlier, and counts per point the samples whose cell does not end written
(`scripts/pulse_sweep.py` writes `doc/pulse_sweep.tsv`). This follows the method of "RAPIDO
Testing of Assisted Write and Read operations for SRAMs", Section 3.3 (Write assist
modeling) and its Figure 8, write failure probability against wordline pulse width at a
lowered supply. The kick leads the close by the macro's 0.62 ns, but no earlier than 0.3 ns
after the rise, and the release comes 1.2 ns after the close, well clear of the close even
where the slice's leads, set at 1.08 V, are off at low supply.

The first grid was too short for the row driver. At 0.8 V a close of 0.5 ns and at 0.75 V
one of 0.8 ns gave a wordline that never reached half the supply in 59 of 60 samples (20 a
point, 1,206 CPU seconds for the four points), and at 1.08 and 0.9 V the nominal flip (0.12
and 0.23 ns) is shorter than the least pulse that the slice can make. The grid now starts
above those pulses, with 16 samples a point.

Results (16 samples a point, 1,659 CPU seconds in all, 15.5 minutes on 2 cores; the table
holds every point):

| Supply | Code | Pulse | Kick after rise | Not written | Voided |
|---|---|---|---|---|---|
| 0.80 V | 00 | 0.82 ns | | 10 | 0 |
| 0.80 V | 00 | 0.40 ns | | 1 | 15 |
| 0.80 V | 10 | 0.82 ns | 0.81 ns | 9 | 0 |
| 0.80 V | 10 | 0.40 ns | 0.83 ns | 1 | 15 |
| 0.75 V | 00 | 1.34 ns | | 1 | 0 |
| 0.75 V | 00 | 0.82 ns | | 16 | 0 |
| 0.75 V | 10 | | | | 16 |

- At 0.8 V a 0.82 ns pulse fails 10 of 16 cells. The cells that write flip 0.37 to 0.53 ns
  after the rise, and the others never flip, so the outcome splits rather than slides.
- The assist changes almost nothing here (9 failures against 10), because the kick path is
  slow at low supply and lands at the wordline close.
- At 0.75 V the kick lands about 0.2 ns after the wordline has closed, and the run ends
  before the kick is released, so the post finds no release edge and voids every sample of
  the code 10 point. The write itself there is the code 00 case. The bench's run length
  after precharge (0.6 ns) is too short at 0.75 V; this point is recorded as voided, not
  mended.
- Voided samples at the shortest pulses are wordlines that never reached half the supply.

These are the records for the error model's pulse-width term. They also say again that the
kick, taken from `done` through the clamp gate, comes too late for a slow cell (previous
entry). Not run: supplies between 0.8 and 1.08 V at pulses the slice can make (no failure
expected there from the nominal flip times), other temperatures and corners.

## CPU time of the new rows

In CI `dynamic` runs six conditions of 40 samples (ss and sf at codes 10 and 00, ff and fs at
code 11), about 11.5 CPU seconds a sample at 1.08 to 1.32 V, so 7.7 CPU minutes a condition
and 46 minutes in all. `released_bitline` adds `flip` at sf (about 2.5 CPU minutes), and its
planted fault reruns `flip` at ss and sf after a rebuild. None of this was timed inside a
whole `signoff run`, which was not made.

## Drawn core

`layout/core.py` draws `nbl_gen`, `write_driver` and `column_mux` with klayout.db and the
kit's PCells (`make layout` writes `build/layout/CELL.gds`, and `make picture` redraws
`doc/core_layout.png` from it). Each cell is one row of slots, NMOS below a Metal3 channel
and PMOS above it in one NWell, with one track a net (or nets that never overlap along the
row on one track). The write driver and the column mux are drawn as mirror images about
their centre line, so each true-side net has its complement at the same place. The boost
units and the ballast are equal 1.15 um MIM squares in one row, ballast split on both
sides of the boost units, with a dummy at each end whose plates are both on `nbl`.

| Cell | Area (um2) | Size (um) |
|---|---|---|
| `nbl_gen` | 918 | 51.2 x 17.9 |
| `write_driver` | 461 | 40.4 x 11.4 |
| `column_mux` | 655 | 42.2 x 15.5 |

Extracted wiring capacitance, every coupling of the net summed (`signoff extract
signoff/core.toml nbl_gen write_driver column_mux`, capacitance only):

| Net | True side (fF) | Complement (fF) | Schematic estimate (fF) |
|---|---|---|---|
| Write line in the mux (`wt`, `wc`) | 4.89 | 4.89 | 2.5 |
| Write line in the driver (`wt`, `wc`) | 2.13 | 2.01 | |
| Bitline stubs (`bl0`/`blb0` to `bl3`/`blb3`) | 2.37 to 2.44 | 2.37 to 2.44 | |
| Read lines (`rlt`, `rlc`) | 7.69 | 7.02 | 2.5 |
| `nbl` in `nbl_gen` | 8.49 | | 2 |
| `nbl` in `write_driver` | 3.39 | | |

- The mux pairs match exactly because they are mirror images. The read lines differ by
  0.67 fF (9%) because the equaliser sits alone in the middle slot. The driver's write
  lines differ by 0.12 fF (6%) because `d` and `db` run on tracks of their own.
- The boosted node (`nbl` in both cells, `wc` in the driver and mux, `blb3` in the mux)
  carries 21.2 fF of drawn wire against 4.5 fF estimated. The ballast was 21 fF, so the
  node without its boost units is about 4 fF heavier than the schematic's, about 39 fF
  against the plan's 46 fF. This total is derived from the two figures and not
  measured on its own.
- DRC (the kit's KLayout deck) and LVS are clean on all three. `signoff run
  signoff/core.toml` ends SIGNOFF PASS, with all wiring of the cells at 79.7 fF
  (`nbl_gen`), 42.2 fF (`write_driver`) and 58.9 fF (`column_mux`), and its own row, the
  NBL depth at code 10 of the extracted core in one slice (`benches/core_nbl.sp`, the
  undrawn blocks around it as schematics), at 137.9 mV on ss and up to 158.3 mV on ff.

### Failures met on the way

- DRC: a 0.2 um NMOS (`xndi`) is drawn by the PCell with its gate 30 nm to the right and a
  dog-bone active, so the fixed gate-pad offsets left a poly notch (Gat.b) and a small
  poly island (Gat.e). Fix: the pad and the contact positions are read from each PCell
  variant. Port labels placed at track midpoints were off the 5 nm grid; they are
  rounded.
- LVS: `write_driver` first had 15 nets against 14, the gate of `xndi` floating, from
  the same PCell offset. Fixed with the DRC fix.
- The first extracted `nbl` bench at ss gave 15.6 mV at code 10 and the same at code 01.
  A copy of the deck with the kick chain's edges measured showed the kick 1.2 ns after
  the clamp pin, past the wordline's close at 2.4 ns. Cause: the gate and drain stubs of
  each device ran 0.21 um apart through the whole channel, a Miller load of 2 to 4 fF on
  every stage. Fix: the gate column moved beside the source (a supply in most devices),
  tracks 0.7 um apart, and non-overlapping nets sharing tracks in `nbl_gen` (18 tracks
  to 9). The kick then came 0.8 ns after the clamp pin and code 10 reached 111 mV at ss.
- The drawn wire still loads the kick chain with 5 to 15 fF a net, against none in the
  schematic. Every stage from the clamp gate buffer's pull-down to the last kick
  inverter was doubled, and the one-unit group's NAND given the same size as the others
  (its wire is as long). `tba` (kick at the bottom plates) moved from 1.94 to 1.71 ns at
  ss, against 1.60 ns on the schematic.
- The `nbl` node and the driver's `nbl` track first ran the whole cell width. The clamp
  moved beside the single `nbl` riser and the line drivers beside the driver's centre,
  which took `nbl` in `nbl_gen` from 17.7 to 10.6 fF and in the driver from 5.6 to 2.8 fF.

### Ballast from the extracted node

With ten units (21.7 fF, the schematic's ballast) the extracted core reached 114.7 mV at
code 10 on ss, under the 120 mV row. Four units were chosen:

| Run | Code 10 (mV) | Code 11 (mV) |
|---|---|---|
| ss, -40 C and 85 C | 137.9, 139.5 | 169.2 (-40 C) |
| sf, -40 C and 85 C | 127.4, 129.0 | 156.2 (-40 C) |
| ff, -40 C | 158.3 | 193.3 |
| fs, -40 C | 169.7 | 207.7 |

The runs were `signoff sim signoff/wakram.toml nbl --corner ss,ff -j 2` and `--corner
sf,fs -j 2`, which run both rows at both corners (code 10 at -40 and 85 C, every code at
-40 C). Code 10 on sf keeps 7.4 mV over the row (132.3 mV before), and code 11 on fs
stays 92 mV under 300 mV (202.2 mV before). Code 11 rose 28.8 mV over code 10 on sf,
over the bench's half step of 20.6 mV. With the smaller NAND on the one-unit group it
rose only 19.2 mV and the bench gave no figure.

`signoff sim signoff/wakram.toml flip --corner ss -j 1` on the extracted core reads
0.125 ns from wordline to flip, against 1.5 ns.

Not run on the extracted core yet: the checkerboard at any corner, `disturb`, `wm`,
`leakage` and `sense`. The deeper code 11 (193 to 208 mV against 188 to 197 mV) matters
most to `disturb`, and the doubled kick chain adds to the write energy.

## Planted faults after the drawn core

The ballast fault patched the schematic alone. Once `nbl_gen` is drawn its extraction
is simulated, so the patch now enters the ballast with twice its units in both the
schematic and `layout/core.py` (`tests/faults/ballast_double_units.patch`, built by
`make layout`). In a copy with the patch, `nbl` on sf at code 10 read 112.9 mV at -40 C
and 114.2 mV at 85 C. The layout fault straps one boost unit of group b to the group a
track (`tests/faults/unit_on_wrong_track.patch`), which LVS in `signoff/core.toml`
catches.

## The project's own layout rules

`layout/rules.py` measures LU.b (every part of N+ active outside NWell within 20 um of a
contacted P+ tie outside NWell, as a Minkowski sum with an inscribed 256-gon) and the
space beside wide lines on Metal1 to Metal5 and TopMetal2. `make layout` runs it on the
three GDS files and fails on a violation; all three read 0 violations. The MIM unit pitch
is 2.6 um because the 2.35 um Metal5 plates are wide lines and need 0.24 um between them.

## Failures of the first whole run after the merges

The whole `.ci/run` of commit 8beaeaf (clean clone, empty HOME, 50 min 24 s) was the first
run of the release order, the double-tail amplifier and the extracted core together. It
ended SIGNOFF FAIL. Besides the checkerboard stops at ff and fs (see the transient stop
above), it showed four failures:

- `released_bitline`: the zero-side bitline sat at -127.2 mV (ss) and -101.3 mV (sf) at the
  precharge edge, where the schematic core had read +91 and +158 mV. In the ss flip the
  driver was off 2.08 ns after the wordline rose, the write mux closed at 2.34 ns and the
  clamp returned at 2.45 ns, so the clamp now comes back after the mux closes, as before
  the mend. The cause was the drawn write driver, not the clamp (see bitline release on
  the drawn core below).
- `read_margin`: sample 4 at ss failed its operating point ("timestep too small"), so the
  row has no figure. The other samples were not inspected. See read margin operating point
  at ss below.
- `func_150mhz` (stretch) gave no figure at sf either: 16 cells ended with the wrong data,
  as at ss, so a write now outlasts 6.67 ns at sf too.
- `write_energy` rose from 2.24 to 2.85 pJ at tt. The energy has not been split by block
  since the merges.

The last two are not mended and stand in `signoff/pending` with their figures.

## Bitline release on the drawn core

The failure of `released_bitline` in the whole run of 8beaeaf came from the drawn write
driver, not from the clamp. On the extracted cell the release path from `wen` to the line
driver's gate (`wen` to `gt` to `ht`) took 0.33 ns at ss, because `gt` carries about 6 fF of
drawn wire behind a 0.4 um pull-up and `ht` falls through a 0.5 um NMOS. One short delay cell
from driver off to mux off is just as long, so `ht` fell while the mux closed, and the write
line rose only after the mux had isolated the bitline at -148 mV. The clamp's late return
did not matter, since with the driver's pull-down off the clamp has no path to the bitline.
Waveforms of the farthest cell's slice were read from a scratch copy of the `flip` deck at ss.

- Attempt 1: the `wen`-gated pull-ups of the driver went from 0.4 to 0.8 um and the NMOS of
  the `ht` and `hc` inverters from 0.5 to 1.0 um, in the schematic and the drawing. `ht` then
  fell 0.16 ns after `wen`, but the line still read -94 mV at ss and -19 mV at sf, since the
  write line now rose while the mux gate was already falling, and an NMOS pass gate near
  its threshold passes little of a rising line.
- Attempt 2: besides the wider driver, the write mux closes two short delay cells after `t2`
  instead of one (`N3` of the sequencer).

Release edges of the first write at the farthest cell on the extracted core after attempt 2,
in ns after the wordline rise:

| Corner | Code | Driver off | Clamp on | Mux off | Precharge | Lowest after close | At precharge |
|---|---|---|---|---|---|---|---|
| ss, -40 C | 10 | 2.085 | 2.456 | 2.532 | 3.189 | -108.2 mV | +340.2 mV |
| sf, 85 C | 10 | 1.844 | 2.131 | 2.193 | 2.714 | -72.6 mV | +385.7 mV |
| ff, 85 C | 11 | 1.128 | 1.286 | 1.323 | 1.618 | -90.8 mV | +527.2 mV |
| fs, 85 C | 11 | 1.313 | 1.509 | 1.553 | 1.909 | -109.4 mV | +463.6 mV |

The lowest level is again a dip at the wordline close that lasts about 50 ps, and the clamp
is back before the mux closes at every corner (76 ps at ss, 37 ps at ff). The extra cell moves
precharge and `ready` 0.20 ns later at ss (3.189 against 2.989 ns after the wordline rise)
and 0.15 ns later at sf, for reads as well as writes, since the start flop clears at `t4`.
The kick lands 1.61 ns after the wordline rise at ss on the extracted core, against 1.46 ns on
the schematic, so the rows of `dynamic` now take their edges from these extracted runs.

Runs: `signoff sim signoff/wakram.toml flip --corner ss` and `--corner sf` (before, attempt 1
and attempt 2), and `signoff sim signoff/wakram.toml disturb --corner ff --at nbl_code=3 --at
temp=85` and `--corner fs` (attempt 2), all on the extracted core. Attempt 2 is commit
035f5ab.

## Read margin operating point at ss

In the whole run of 8beaeaf, the second read (data 1) of mismatch sample 4 at ss found no
operating point: dynamic gmin, true gmin and source stepping all failed under the sparse
solver. The same deck, rerun from that run's folder, fails the same way, and passes with
`klu` or with `noopiter`; more gmin and source steps (`itl1=1000 gminsteps=100
srcsteps=100`) did not help. The read benches now use KLU, as the whole-macro benches do.
With KLU the eight samples at ss give the same figures as the sparse solver does on the
current core, where sample 4 no longer fails either: mu/sigma 24.9 and mean 373.0 mV in
both (`signoff sim signoff/wakram.toml read --corner ss`, with KLU on commit 035f5ab and
with the sparse solver on the same circuits before that commit). The cause of the
failed start was not found.

## Write energy after the merges

The whole run of 8beaeaf read 2.85 pJ per write word at tt, against 2.24 pJ before the
release order, the double-tail amplifier and the extracted core were merged. We split the
first write of `flip` at tt again by block group, in a scratch copy of its deck on commit
035f5ab with one 0 V source per group inside the macro (the charge over the 10 ns cycle
times the supply):

| Block group | Energy (pJ) |
|---|---|
| Sequencer, its registers and output buffers | 1.49 |
| NBL generators (4, extracted) | 0.60 |
| Write drivers (4, extracted) | 0.20 |
| Replica column and write-line replica | 0.13 |
| Predecoders and row drivers | 0.10 |
| Sense amplifiers | 0.00 |
| Precharge and array (`vdda`) | 0.22 |
| Total at the pins | 2.74 |

Against the first split above, the sequencer gained 0.11 pJ, the NBL generators 0.15 pJ and
the write drivers 0.08 pJ. The likely causes are the two short delay cells added to the
write release, the drawn wire on the kick chain with its stages twice the schematic's first
cut, and the drawn wire and wider release devices of the driver; the split does not separate
them further. The sequencer's kit flops and delay cells are still more than half of the
write energy, so the next step is still a sequencer of fewer kit cells. The row stays listed.

## Long runs outside CI

These make targets ran on commit 035f5ab, after the release mend above, with the extracted
core wherever it takes part.

### Crossings of the passives

`make crossings` runs each block's shortest benches where the transistors and the passives
(MIM and wiring) sit at opposite corners: `ss_cbcs` (slow devices, best-case MIM and wire,
1.08 V, -40 C) and `ff_cwcs` (fast devices, worst-case MIM and wire, 1.32 V, 85 C), beside
ss, and ff with its supply moved to 1.08 V. The mismatch benches take 10 samples.

| Figure | ss | ss_cbcs | ff_cwcs | ff at 1.08 V | Limit |
|---|---|---|---|---|---|
| NBL depth, code 10, -40 C and 85 C | 138.0, 139.5 mV | 125.7, 127.3 mV | 172.6, 172.0 mV | 128.0, 129.1 mV | 120 mV min |
| NBL depth, code 11, -40 C | 169.2 mV | 153.9 mV | 211.4 mV | 156.7 mV | 300 mV max |
| Wordline rise to flip | 0.125 ns | 0.124 ns | 0.055 ns | 0.077 ns | 1.5 ns max |
| Zero-side bitline at the precharge edge | +340 mV | +343 mV | +517 mV | +408 mV | 0 mV min |
| Write margin mu/sigma, -40 C and 85 C | 16.0, 17.6 | 15.5, 17.1 | 23.0, 23.3 | 16.9, 18.3 | 6 min |
| Sense offset sigma | 5.5 mV | 5.5 mV | 11.1 mV | 7.7 mV | 15 mV max |

Every row holds at the crossings. The least NBL depth is at `ss_cbcs`, where the small MIM
units meet the largest device capacitance: 125.7 mV against 120 mV, a margin of 5.7 mV. The
sense amplifier is a schematic block, so its offset does not move with the passives' corner.

### Crossings on the second sequencer

`make crossings` again on commit d0ca8d8, whose blocks and benches for these runs are those of
a5977f4 (the same four `signoff sim` commands, at `-j 2`):

| Figure | ss | ss_cbcs | ff_cwcs | ff at 1.08 V | Limit |
|---|---|---|---|---|---|
| NBL depth, code 10, -40 C and 85 C | 139.6, 141.2 mV | 127.3, 129.0 mV | 172.7, 172.4 mV | 128.6, 130.0 mV | 120 mV min |
| NBL depth, code 11, -40 C | 170.8 mV | 155.5 mV | 211.5 mV | 157.3 mV | 300 mV max |
| Wordline rise to flip | 0.125 ns | 0.122 ns | 0.055 ns | 0.076 ns | 1.5 ns max |
| Zero-side bitline at the precharge edge | +316 mV | +325 mV | +480 mV | +396 mV | 0 mV min |
| Write margin mu/sigma, -40 C and 85 C | 16.0, 17.6 | 15.4, 17.1 | 23.0, 23.3 | 16.9, 18.3 | 6 min |
| Sense offset sigma | 5.5 mV | 5.5 mV | 11.1 mV | 7.7 mV | 15 mV max |

Every row holds. The least NBL depth is again at `ss_cbcs`, 127.3 mV against 120 mV, a
margin of 7.3 mV on the new clamp edge (5.7 mV on the first sequencer).

### Checkerboard at code 00

`make code00-checkerboard` runs the checkerboard and its inverse with the assist off at sf
(85 C) and ss (-40 C), both at 1.08 V. Both read all 32 words at 100 MHz (1966 and 2138 CPU
seconds), so the cell writes without the assist at the slow corners. The write energy is
1.70 pJ at sf and ss with the kick off, still over 1.5 pJ at 1.08 V. The 150 MHz variant
(which the target also runs, since the stretch row names ss and sf) failed at both, with 16
cells left with the wrong data, as at code 10 (`ss_150mhz` in the pending list).

### Random sequence of 40 accesses

`make random40` runs the seeded 40-access sequence at every corner. At all five corners the
20 reads gave the right data and every cell ended as the model of the sequence expects; the
lowest bitline and read line at each next edge were at least 0.99999 of `vdda`. Each run
took 1303 to 1436 CPU seconds (ff 1330, fs 1436).

On the second sequencer (`make random40` on commit 1c70170, five corners at once beside
other runs) all 20 reads at every corner again gave the right data, and the lowest bitline
and read line at each next edge were at least 0.99999 of `vdda`. Each run took 1489 to 1599
s (ff 1513, fs 1579) and 50,411 to 56,161 Newton iterations at reltol 3e-4; the machine was
shared with up to eight other runs, so the times are high by an unknown share.

## Whole run after the release mend

The whole `.ci/run` of commit c9ace1a (clean clone, empty HOME, nothing else running) took
54 min 21 s and ended SIGNOFF OPEN. Every failure of the run of 8beaeaf above is gone except
the write energy (2.89 pJ at tt) and the 150 MHz stretch row at ss and sf. The checkerboard
read all 32 words at every corner with the 0.5 ns step, `released_bitline` read +340 mV
(ss) and +386 mV (sf), the planted fault `mux_closes_with_driver` was caught, and the read
margin gave mu/sigma 24.9 at ss and 27.5 at ff. The seven checkerboards took 214 of the
247 CPU minutes of analysis that ngspice reports for the rows' runs.

## Clock edge while an access runs

The input registers took the address, data and write enable at every rising edge, while
the start flop only sets when no access runs. An edge that came while an access was still
running (as at 150 MHz on ss) started nothing, but the running access spent its last
phases on the next access's address, data and write enable: the write mux and driver
follow the registered select and data until the write phase closes. A second hole sat
after the access. `ready` rose with the start flop's clear, while that flop stays in reset
until the delay chain has drained through t4, so an edge soon after `ready` was dropped.

Fix: the registers load only while `accept = !busy & !t4` is high (a mux2 in front of each
of the 13 flops), and `ready` is `accept`. An edge with `ready` low now leaves the running
access and every register as they were, and the access asked for at that edge is not
performed. `ready` rises later by the chain's drain. The write path is unchanged: `signoff
sim signoff/wakram.toml flip --corner ss` on commit 1c22247 gave wl_to_flip 0.125 ns and
the bitline at precharge +347.7 mV (+340 before), and every edge after the wordline within
11 ps of the run that set the dynamic rows' timing (kick 1.606 ns, close 2.081, driver
2.076, mux 2.524, clamp 2.447, precharge 3.200).
## Datasheet measurements

The datasheet's own figures come from four benches with no rows of their own, beside runs
of the existing `nbl`, `wm`, `dynamic` and `leakage` benches. Every run below was made on
commit 1c22247 with its sequencer (an edge is ignored while an access runs or its delay
chain drains) and the extracted core wherever it takes part, one core at a time (`-j 1`).
Each command is `signoff sim signoff/wakram.toml` followed by the arguments given, with
`--out build/datasheet/NAME` for the run named; `make datasheet-runs` repeats them all. The
four benches have since moved to `signoff/long/wakram.toml`, which includes that file, so
that CI does not run them.

### Benches

- `access` runs the whole macro for four cycles at the corner's clock: a write of 0000,
  a read, a write of 1111 and a read, all to word 63. It prints clock to `ready` low and
  high, to `done` and to `dout` (each bit, the read moving it), how long `dout` settles
  before `ready` rises, and how far `dout` moves during a write. About 3 CPU minutes at tt.
- `setup_hold` runs the sequencer alone from `build/sequencer.sp`. Its registers start in a
  pattern by `.ic`, the one clock edge must register the inverse, and half of the inputs
  rise while the other half fall. Two bisections of ten runs each (both bounds, then eight
  midpoints) find the least setup (to 6 ps) and hold (to 8 ps). About 4 CPU minutes a corner.
- `standby` is the whole macro with the clock low, from a transient of 40 ns, with every
  bitcell, output latch and sequencer flop started by `.ic`. It prints the mean current
  of each supply pin from 20 to 40 ns, and voids the run when it differs from that of 10
  to 20 ns by more than 10%.
- `sense_noise` finds the DC level of `sae` that holds the preamplifier's di nodes at
  vdd/2, then runs `.noise` from the read-line input to the di pair. It does not use KLU,
  which breaks `.noise`.

### Failures met on the way

- The first `setup_hold` registered pattern A on a first clock edge and the inverse on a
  second edge 14 ns later, after the watchdog had ended the first access. Each run took
  40 s at tt, so the 20 runs would have passed 10 CPU minutes. The registers now start in
  pattern A from `.ic` (net5 high, net2 and net1 low for a 1), and each run takes 12 s.
- The hold search found the data pin's falling edge only after the clock edge, so a
  negative hold printed a pin time of -1e9 ns. It now looks for the fall after the rise,
  and the post script voids a run whose pin times stray from the sources' by over 50 ps.
- At ss, -40 C, the operating point of `setup_hold` failed with the default solver
  (dynamic and true gmin stepping and source stepping all failed) once registers held 1.
  With KLU it converged, as it does for the whole macro, so the deck sets KLU.
- In `sense_noise`, a vector made in the operating point's plot could not be read after the
  DC sweep ("let: too many args"), so the bias search failed. The levels are now carried in
  shell variables, as `read.sp` does.
- `make datasheet-runs` stopped after its first run: `signoff sim` exits 1 when a row misses
  at the run's conditions, and the nbl rows miss at code 00 by design. The script now goes
  on, prints each exit status, and `collect` fails on any run folder that left no figures.
- When the dynamic run's timing came to be read from the rows, its run folders were picked
  by the prefix `ss_` alone, which also took the rows' 85 C samples into the -40 C plot. The
  plot now leaves out run names that carry a temperature, and a test holds it.

### Results

Access timing, `access --corner tt` and `access --corner ss` (runs `access_tt` and
`access_ss`), in ns from the clock pin's 50% point:

| Figure | tt | ss |
|---|---|---|
| Clock to `ready` low | 0.62 | 1.00 |
| Clock to `done`, write and read | 1.77, 1.09 | 2.92, 1.77 |
| Clock to `dout`, read (latest bit) | 2.10 | 3.25 |
| Clock to `ready` high, write and read | 6.08, 5.40 | 9.43, 8.30 |

At ss a write leaves `ready` high 0.57 ns before the
next edge at 100 MHz. `ready` now waits for the delay chain to drain as well as for the
start flop, so an access at ss takes nearly the whole 10 ns period. The checkerboard at
ss has not been rerun on this sequencer here, so we do not know whether its edges still
fall after `ready`.

Setup and hold, `setup_hold --corner tt,ss`: setup 0.193 ns at tt and 0.333 ns at ss,
hold -0.141 ns at tt and -0.226 ns at ss, each the least passing step of its bisection
(brackets of 5.9 and 7.8 ps). The negative hold comes from the mux in front of each
register, which delays the data against the clock.

Standby, `standby --corner tt,ff`: `vdd` 0.030 uA and `vdda` 0.0066 uA at tt, `vdd`
1.48 uA and `vdda` 0.49 uA at ff, with the means of 10 to 20 ns and of 20 to 40 ns equal to
four digits. `leakage --corner tt,ff` gave 0.0065 and 0.49 uA for the array.

Sense noise, `sense_noise --corner tt,ss,ff`: 0.88, 1.51 and 0.80 mV rms from 1 MHz to
1 GHz, at `sae` levels of 0.576, 0.475 and 0.686 V where the preamplifier's gain (5.3, 4.4
and 3.5) is highest. The first bias, `sae` at the level that holds di at vdd/2, left the
tail so weak that the di nodes sat below the tail node and the gain was 0.07, so the
post script voided those runs.

NBL depth, `nbl --corner ss --at nbl_code=0,1,2,3 --at temp=-40` and `nbl --corner ff,fs`
with the same sweep: 1.4, 76.1, 138.0 and 169.2 mV at ss, 0.1, 89.4, 158.3 and 193.3 mV at
ff, and 0.2, 95.1, 169.7 and 207.8 mV at fs, for codes 00 to 11.

Write margins: `wm --corner ss --samples 40` gave mu/sigma 13.6 (mean 375 mV) at -40 C,
15.4 (414 mV) at 85 C, and 11.5 (313 mV) at 0.95 V and -40 C. `dynamic --corner ss
--samples 40` with the timing of the row `dynamic_margin_ss` gave mu/sigma 198 (mean
1.921 ns). The same run also ran the rows at 85 C that name other corners, which the
datasheet does not use.

ngspice's elapsed time for one corner was 188 s (tt) and 259 s (ss) for `access`, 61 s
and 73 s (tt, ff) for `standby`, 184 s and 251 s (tt, ss) for the 20 runs of `setup_hold`,
and about 1 s for `sense_noise`, so every new bench stays under 10 CPU minutes a corner.

Not run: access timing at ff, sf and fs, and under mismatch; setup and hold at ff, sf and
fs; the noise at sf and fs; a start from an unknown state; the least clock low time; the
whole checkerboard on this sequencer.

The figures above are those of commit 1c22247, before the start flop's release was moved
(edge at the end of the drain). Every run was made again on commit d4576b2 with the final
sequencer (`make datasheet-runs`, 2 cores, beside other runs): clock to `ready` low 0.52 and
0.82 ns, to `ready` high 5.75 and 8.87 ns after a write and 5.06 and 7.68 ns after a read
(tt, ss); setup 0.19 and 0.33 ns, hold -0.12 and -0.17 ns; standby at ff `vdd` 1.50 uA. The
NBL depths, write margins, leakage and noise are as above, and the dynamic margin's mean is
1.922 ns (mu/sigma 198) on the retaken edges. These are the datasheet's figures, and they
equal, to the table's digits, those of the same runs on commit 446f92a.

## Sequencer logic bench and flow

The sequencer now has a self-checking Icarus bench, a power-up test and a place and route
through the stock OpenROAD flow (`make logic`, `make reset`, `make flow`, and the command
benches `logic`, `reset` and `flow` in the sign-off configuration).

### Logic bench

The bench drives the sequencer against a behavioural replica column: `done` rises 0.2 to
2.4 ns after the wordline enable and falls 0.05 to 0.4 ns after precharge is back on, and
`wdone` follows `wen` the same way (0.1 to 1.0 ns up, 0.05 to 0.4 ns down). Each run makes
400 accesses from a fixed seed, with random address, data and write enable, every NBL code
in turn, a `done` that never comes in every thirteenth access, a back-to-back edge 0.6 ns
after `ready` in every fourth, and clock high times of 3.5 to 6 ns. Extra rising edges are
placed while the access still runs after its watchdog edge, just after `busy` has fallen,
and in the last 0.1 ns of the drain.

It checks, at every event:

- precharge off before the write or read phase opens, and no phase open while precharge is
  on;
- `wdone` of this access before the wordline in a write, and one wordline pulse an access;
- the clamp off only in a write with the assist on, after `done` or the watchdog edge, with
  the wordline and the write phase open and the registered kick code;
- the wordline closed before the driver releases, before the clamp returns and before
  precharge, and the write mux closed only after the driver has released;
- `sae` only in a read, after `done` or the watchdog edge;
- `done` only while the start flop is set, so never into the done flop's reset;
- one write or read select, the registered column, and the registered row, data and kick
  code unchanged while any phase is open and until the access ends;
- every accepted edge starts exactly one access, an edge while `ready` is low starts none,
  and `ready` rises only once every phase is closed and the delay chain has drained.

It counts its checks (13,600 to 15,800 a run). A run that checked fewer than 5,000 times
prints no figure, and too few watchdog ends, late edges or writes at one code count as
failures.
The RTL runs with the kit cells that it instantiates at their cell type's mean typical
delay. The synthesised netlist runs with every cell's delay from OpenSTA (`flow/sdf.tcl`)
at the slow (1.08 V, 125 C), typical and fast (1.32 V, -40 C) Liberty corners, at the late
end of the 5% derate at slow and typical and the early end at fast. The kit's Verilog models
need two workarounds in Icarus: edge-sensitive `ifnone` paths are rejected, so
`scripts/icarus_models.py` writes a copy with one plain path for each pin pair, and escaped
instance names are split at their dots, so the netlist and its SDF get plain names.

### Edge at the end of the drain

The bench found a fault in the sequencer of commit 1c22247. The start flop left reset as
soon as `t4` fell (through one inverter), while `accept` still had to reach the thirteen
input register selects through a heavily loaded NOR2, and `ready` through its buffer. At
the fast corner the gap was about 0.24 ns. An edge in it set the start flop with the input
registers still holding, so a second access ran on the last access's address, data and
write enable while `ready` was low, and `ready` then pulsed high for about 0.16 ns before
falling again. A user who took that pulse as ready would have had the next edge ignored.

Fix: `accept` now has its own kept `buf_4` to the registers and the `ready` buffer, and the
start flop's reset is `!t4 & (accept_late | busy)`, with `accept_late` a `dlygate4sd1` after
`accept`. The reset still asserts when `t4` rises, so the access timing barely moves (below).
It releases only a delay cell after the registers have switched to the inputs and `ready`
has risen. An edge before that starts nothing, and an edge after it is a normal access.

| Run | Commit 1c22247 | This fix |
|---|---|---|
| RTL, typical cell delays | 360 failures | 0 |
| Netlist, slow | 25 | 0 |
| Netlist, typical | 252 | 0 |
| Netlist, fast | 161 | 0 |

Both columns come from `python3 scripts/logic_bench.py logic` after `make build/sequencer.v`.
The whole-macro check, `signoff sim signoff/wakram.toml flip --corner ss`, wrote both cells
before and after the fix:

| Figure | Commit 1c22247 | This fix |
|---|---|---|
| Wordline rise to flip (ns) | 0.1248 | 0.1256 |
| Zero-side bitline at the precharge edge (mV) | +347.7 | +348.4 |
| Kick after wordline rise (ns) | 1.606 | 1.611 |
| Precharge after wordline rise (ns) | 3.200 | 3.240 |

Precharge comes 40 ps later because the start flop's reset now passes a compound gate
rather than an inverter. No other whole-macro bench was rerun with the new sequencer, and
its two extra cells add to the write energy.

For the datasheet: a rising clock edge while `ready` is low is ignored. It neither starts
an access nor changes the access that is running or its registered inputs, and it is not
kept for later. An edge starts an access only once `ready` has been high for 0.6 ns (the
bench's back-to-back spacing, shown in Icarus with the Liberty delays only). In a scratch
sweep of that spacing, one edge at 0.2 ns was missed at slow and none at 0.3 to 0.5 ns.
Icarus does not apply the flops' setup and recovery checks, which add up to about 0.2 ns
at slow, so 0.6 ns is what we state. Those checks are the flow's.

### Power-up

The reset test powers the sequencer up from the kit flop models' unknown state, applies one
rising edge with `we` low, keeps the clock high for 10 ns and low for 30 ns, and counts the
unknown output bits. All 26 stay unknown, at the RTL and on the netlist. The start flop is
reset only by `t4`, the done and watchdog flops only by `busy`, and `t4` comes from those
two flops, so an unknown state is never cleared by the clock or any input. We expect the
loop to settle in silicon within one clock cycle from any state (a set start flop ends at
`done` or at the falling edge, and a set `t4` clears the start flop), but an
unknown-propagating simulation cannot show it, and no run here does. No change that uses only the present pins clears the loop in
such a simulation. The smallest change we see is an active-low power-on reset input ANDed
into the start flop's reset. The start procedure is then the reset low, followed by one
read, which loads the input registers and leaves every output known. A scratch copy with
`rst_n` ANDed into the start flop's reset (not committed) gave 0 unknown outputs at the RTL
and on the netlist, with `rst_n` low for the first 5 ns and then the same edge
(`python3 scripts/logic_bench.py reset`). The specification's pin list has no such pin,
so the row stays open.

### Place and route

`scripts/flow.py` runs the synthesised netlist itself (with tie cells from
`flow/orfs_netlist.tcl`) through the stock flow to detailed route, in about two CPU
minutes, then extracts it with OpenRCX and times it one Liberty corner a session with a 5%
derate. The kept delay cells and output drivers are marked do-not-touch, except during
`repair_design`, which cannot buffer a net with a kept load. The script checks that each of
them is still the same cell after routing. Timing-driven global placement is off for the
same reason. The routed netlist gains clock buffers, fanout buffers on `busy` and `accept`,
and buffers between the registers and their output pins, so its figures are not those of
the netlist that the macro simulates.

The constraints time `clk` at 10 ns with its fall at the least high time of 3.5 ns, and
`done` as a clock of the same period with a source latency of 0.4 to 3.0 ns. The exceptions:

- The loop `busy`, done and watchdog flop resets, chain, start flop reset is cut at the
  start flop's reset-to-Q arc. Recovery and removal at the start flop stay timed against
  `clk`, with slacks of 2.10 and 0.89 ns at slow and 4.67 and 0.36 ns at fast.
- `busy` to the done flop's reset is false. `done` can only follow the wordline, which opens
  after `go`, so the order is causal. Timed against the fixed latency, hold repair put 12
  delay cells on that reset. The logic bench covers it with the cell delays.
- `wdone` has no clock, and the array outputs other than `ready` have no output delay,
  because nothing clocked captures them. Their orderings are the logic bench's.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 1.823 | 3.139 |
| Hold slack (ns) | 0.388 | 0.162 |
| Input setup needed (ns) | 0.716 | 0.294 |
| Input hold needed (ns) | -0.388 | -0.162 |
| Clock to `ready` falling (ns) | 2.255 | 0.947 |

Detailed route ended with 0 violations. The figures come from
`signoff sim signoff/wakram.toml logic reset flow --corner tt -j 1` on the fixed sequencer,
which also gave `logic.failures` 0 and `reset.unknown_outputs` 26. Clock to `ready`
includes two fanout buffers that the flow added, and the Liberty slow corner is at 125 C
rather than the macro's -40 C.

### Planted fault

`tests/faults/wordline_ignores_wdone.patch` drops the `wdone` term from the wordline
enable, so a write opens the wordline before the zero side is at ground. On a clean copy
with the patch, after `make build/sequencer.v`, `signoff sim signoff/wakram.toml logic
--corner tt` counted 197 to 216 failures a run, 837 in all. `signoff run --only faults`
was started as well but stopped, because its clean run simulates every row, the
checkerboards included. Before it was stopped, `mux_closes_with_driver` still failed
`released_bitline` on the new sequencer (-109.2 mV at ss), its patch applying at an offset
of 12 lines.

## Error model

`model/wakram_model.py` gives the write and read failure probability of one cell from the
mean and sigma of its margins, each taken as normal, as in "RAPIDO Testing of Assisted Write
and Read operations for SRAMs", Section 3 (Modeling of bitcells marginalities). A cell fails
when its margin is below zero, so P = Phi(-mu/sigma), carried as log10 because a sound cell
lies far below what a float holds (past mu/sigma = 30 the tail series replaces erfc).

- Write: the static margin is shifted by the NBL depth, mu'_WM = mu_WM - NBL (Section 3.3,
  equation 1). mu_WM and sigma are the unassisted bitline trip point of the cell alone under
  mismatch, and the depth below ground is added to it. The sigma is that of the trip point,
  since the boosted level varies by only 1.5 to 2.3 mV over the samples.
- Depth: VDD*k*Cu/(5*Cu + Cnode) times a share fitted by least squares to the nbl bench on
  nominal devices at codes 10 and 11. Cu is one MIM unit simulated at the corner (2.17 fF at
  tt, 2.37 fF at ss with cap wcs). Cnode is read from the netlist: the ballast units counted
  in the extracted `nbl_gen`, the drawn wire on the boosted nets of `nbl_gen`, `write_driver`
  and `column_mux` (19.3 fF, couplings between two boosted nets left out) and the column's
  16 bitline wire loads, 31.8 fF at tt. The devices' own junction and gate capacitance is not
  in the netlist as capacitors, so the share (0.60) holds both it and the droop through the
  written cell.
- Pulse width: a pulse of tp takes A*exp(-tp/tau) off the static margin, so a long pulse
  tends to the static figure and a short one fails more often. A and tau are the
  maximum-likelihood fit of the binomial failure counts of the code 00 records of the pulse
  sweep (`doc/pulse_sweep.tsv`), each against the static trip point at its supply, ss and
  -40 C, from `doc/model_points.tsv`. The code 10 records are left out because their kick
  lands after the flip or after the close, so the static shift does not apply to them. The
  term is taken as independent of supply, which is pessimistic above 0.8 V, where the cell
  flips sooner. The fit and its records are under the pulse term of the model, below.
- Read: a wrong decision (read margin of the `read` bench) or a flip while half-selected
  (`halfsel`), whichever happens, and the array figure is the chance that any of the 256
  cells fails.

### Model bench

`model` is a command bench (`python3 -m model.bench`). At the corner it runs, the command
simulates every parameter of the model itself through the corner's header and netlist, and
fails on any run that fails or that its measurement code refuses. Because the row names no
samples, signoff hands the command the nominal header, so the command switches the kit's
model sections to their mismatch variants and sets seeds 1 to N, as signoff does for the
samples of a deck. The transistors' figure is the mean `wm_mv` of 20 samples of the `wm`
bench itself, and the model's trip point comes from 64 samples of the cell alone on the same
sweep deck (`benches/trip.sp`). Sample n of both runs that deck under the same seed, so the
20 `wm` samples hold the first 20 of the model's trip points, and the standard error printed
beside the difference counts that.

| Runs | Count | CPU each (ss) |
|---|---|---|
| MIM unit and wire load (`benches/model_unit.sp`) | 1 | 0.2 s |
| `nbl` at code 11, which also runs code 10 | 1 | 17 s |
| Trip point of the cell alone | 64 | 0.25 to 0.53 s |
| `wm`, the transistors' figure (trip and boosted decks) | 20 | 3.5 to 4.6 s |
| `read` | 3 | 47 to 49 s |
| `halfsel` | 4 | 5 to 7 s |

The CPU time of a run moves by about 20% with the load on the machine's shared cores. The
113 runs took 4.9 CPU minutes at tt and 4.8 at ss, with five other simulations running.
Three read samples give a loose sigma; the read rows hold by a wide margin either way.

Results (`signoff sim signoff/wakram.toml model --corner tt` and `--corner ss`, on commit
ddcd1fb):

| Figure | tt, 27 C, 1.2 V | ss, -40 C, 1.08 V |
|---|---|---|
| Model write margin mean (trip plus depth) | 506.8 mV | 400.4 mV |
| Transistors' `wm_mv` mean, 20 samples | 509.9 mV | 399.2 mV |
| `wm_error_mv` | 3.1 mV | 1.2 mV |
| Standard error of that difference | 4.3 mV | 4.4 mV |
| Trip point of the cell alone, mean and sigma | 359.6, 23.1 mV | 262.6, 23.7 mV |
| Model depth at code 10, worst fit residual | 147.2 mV, 2.0 mV | 137.8 mV, 1.8 mV |
| Write mu'/sigma | 22.0 | 16.9 |
| Write failure per cell, static, -log10 | 106.4 | 63.8 |
| Write failure per cell with the pulse term, -log10 | 46.6 | 36.0 |
| Read margin mu/sigma (3 samples), half-selected mu/sigma (4) | 19.4, 260 | 16.8, 229 |
| Read failure per cell, -log10 | 83.3 | 63.0 |
| Array failure (256 cells), -log10 | 44.2 | 33.6 |

The locked agreement row (15 mV at tt) is met at 3.1 mV. Of it, 1.7 mV is the trip point
(359.6 mV over the model's 64 samples against 361.3 mV over the first 20) and 1.4 mV the
depth (147.2 mV from the model against 148.6 mV in the 20 `wm` samples). At ss the two parts
are -0.4 and 1.6 mV.

The project's own rows `model_write_ss` and `model_read_ss` hold the model's write failure
(with the pulse term at the macro's pulse) and read failure at ss to at most 1e-9 per cell
(-log10 of at least 9), the normal tail at mu/sigma = 6.

### Planted fault

`tests/faults/bitcell_pullup_decimal.patch` enters the bitcell's pull-ups at 1.50 um
instead of 0.15 um, and `model_write_ss` catches it. Pull-ups of 0.40, 0.80 and 1.00 um
(nominal trip points at ss of 205.6, 94.6 and 48.6 mV on `benches/trip.sp` in scratch runs,
against 260.6 mV) would keep the assisted margin above 6 sigma with the sound cell's 138 mV
of depth, so a real bound would not catch them. The model bench was not run on them.

The first run with the patch stopped after 19 s: the command measured its nbl run with the
nbl bench's own post, whose code-step check refused a code 11 that was no deeper than code
10. Under the patch the 16 cells of the column hold the boosted bitline above ground against
the kick, so the nbl deck reads no depth at any code. The command now takes the raw depths
of the deck (with its log and storage pairs checked), and the droop share may be 0, since a
kick of no depth is an input of the model, not a failed run.

Both runs are `signoff sim signoff/wakram.toml model --corner ss` on commit ddcd1fb, the
second in a worktree of that commit with the patch applied:

| Figure at ss | Without the patch | With the patch |
|---|---|---|
| Trip point of the cell alone, mean and sigma | 262.6, 23.7 mV | -50.1, 31.6 mV |
| Model depth at code 10 | 137.8 mV | 0 mV |
| Write mu'/sigma | 16.9 | -1.6 |
| Write failure per cell with the pulse term, -log10 | 36.0 | 3.3e-7 |
| `wm_error_mv` | 1.2 mV | 1.3 mV |
| Read failure per cell, -log10 | 63.0 | 63.4 |

The write failure per cell goes from about 1e-36 to 1, so `model_write_ss` fails, and the
read figure barely moves. The run with the patch took 5.0 CPU minutes.

The fault was also planted by signoff itself, with `signoff run --only faults -j 2` on a
scratch copy of `signoff/wakram.toml` that held this fault alone: in its copy
`model_write_ss` failed at 0.00048 at ss (632 s). The clean pass that followed reruns every
row of the configuration, checkerboards included, and was stopped, so that run gave no
verdict.

### Plot

`scripts/plot_model.py` draws the model's write failure against supply at ss and -40 C into
`doc/failure_vs_supply.png`, with the transistor points of `doc/model_points.tsv`
(`scripts/model_points.py`, which runs `signoff sim signoff/wakram.toml wm --corner ss
--samples 16 --at vdd=0.75,0.8,0.9,0.95,1.08 --at temp=-40`, 80 samples of two ngspice
runs each, 5.6 CPU minutes on commit ddcd1fb) and the counted failures of the pulse sweep at
0.88 ns. At 0.75 V the slice's edges, set at 1.08 V, leave the boosted column above ground
on average (+68 mV), so the `wm` point there is left off the plot. The depth of the code 10
curve is taken as linear in VDD from its value at 1.08 V.

![Write failure against supply](failure_vs_supply.png)

Not run: the model bench at sf, ff and fs, the points at 85 C, and the pulse term at any
supply between 0.8 and 1.08 V (no records there).

## Checkerboard at ss on the final sequencer

`ready` at ss now rises 8.87 ns after the edge of a write, so we ran the checkerboard at ss
and 100 MHz before the whole run: `signoff sim signoff/wakram.toml checkerboard --corner ss
--at tck_ns=10` on commit 446f92a read all 32 words (3404 CPU seconds on a loaded machine).
The write energy there is 2.57 pJ against 2.33 pJ in the CI run of commit c9ace1a. The
likely cause of the 0.24 pJ is the register hold: the `accept` net toggles twice an access
into 13 mux selects through its buffer, and the delay cell after it. A clock gate on the
input registers in place of the muxes would save most of it; it was not tried.

## Dynamic rows' timing on the final sequencer

The dynamic and retention rows take their edges after the wordline rise from whole-macro
runs with the extracted core. After the start-flop release above, they were taken again on
commit 446f92a: `signoff sim signoff/wakram.toml flip --corner ss` and `--corner sf`, and
`signoff sim signoff/wakram.toml disturb --corner ff --at nbl_code=3 --at temp=85` and the
same at fs.

| Corner | Kick | Close | Driver off | Mux off | Clamp on | Precharge | Bitline at precharge |
|---|---|---|---|---|---|---|---|
| ss | 1.611 | 2.087 | 2.082 | 2.530 | 2.454 | 3.240 | +348.4 mV |
| sf | 1.209 | 1.838 | 1.846 | 2.194 | 2.132 | 2.755 | +400.3 mV |
| ff, code 11, 85 C | 0.670 | 1.134 | 1.128 | 1.323 | 1.286 | 1.640 | +540.8 mV |
| fs, code 11, 85 C | 0.842 | 1.327 | 1.313 | 1.553 | 1.509 | 1.936 | +483.1 mV |

Times are in ns after the wordline rise at the farthest cell. Precharge comes 22 to 51 ps
later than on commit 035f5ab, because the start flop's reset passes a compound gate, and
every other edge moved by 5 ps at most. The rows in `signoff/wakram.toml` carried these
figures until the second sequencer, whose edges `scripts/edges.py` writes into
`signoff/generated/dynamic_rows.toml` (block benches on the second sequencer's timing).

The ff and fs tuples were made again on commit d4576b2 (`signoff sim signoff/wakram.toml
disturb --corner ff --at nbl_code=3 --at temp=85`, and the same at fs): every edge within
0.5 ps of the table (ff 0.670, 1.134, 1.128, 1.323, 1.286, 1.640; fs 0.842, 1.327, 1.313,
1.553, 1.509, 1.936 ns). The ss and sf tuples are checked by the `flip` runs of the whole
CI run (whole run on the final sequencer).

## Full array

`make full-array` writes the checkerboard into all 64 words, reads them, then writes and
reads its inverse (256 accesses, `benches/full_array.sp`, the sequence in
`wakram/patterns.py`), with the extracted core, at tt and ss at 100 MHz. The select changes
at every access. The target's first run (`signoff sim signoff/long/wakram.toml full_array
--corner tt,ss -j 2`) was made with the sequencer of commit 1c22247, before the start flop's release
was moved after `accept` (sequencer logic bench and flow).

- tt: all 128 reads right, and the lowest bitline and read line at each next edge 1.00 of
  `vdda`. 10,625 CPU seconds of analysis.
- ss: ngspice stopped at 663.2 ns with "timestep too small" and the supply node `dec` named,
  in access 65 (the second read), 8.2 ns after its edge, after 2,689 CPU seconds. The 64
  writes had run. At that point of a read at ss, `accept` rises (7.78 ns) and `ready`
  follows (8.30 ns), so the 13 register muxes and the `ready` buffer switch on a slow edge.
  Whether that is the cause is not known.
- A short copy of accesses 60 to 67 at ss, started from the cells that the first 60 accesses
  leave (a scratch bench, not committed), ran through with its 4 reads right on the sequencer
  of commit 8626e07 and on that of 1c22247, so the stop needs the long run's history, as the
  recorded stop at fs did (transient stop on a random sequence at fs).
- On the final sequencer both corners ran through: `make full-array` (`signoff sim
  signoff/long/wakram.toml full_array --corner tt,ss -j 2 --out build/long/full_array`) on
  commit f21a8ed, whose circuits and benches are those of commit 72d2082, read all 128 words
  right at tt and at ss, and the lowest bitline and read line at each next edge were 1.00 of
  `vdda` at both. 9,667 CPU seconds of analysis at tt and 10,181 at ss, beside the whole CI
  run and the datasheet runs. The stop at ss on the sequencer of commit 1c22247 did not come
  back, but its cause was never found, so a change of the start flop's release, the
  `accept` buffer or the step history may each have moved it away. The run at 663 ns of
  that sequencer is the only record of it.

## Whole run on the final sequencer

The whole `.ci/run` of commit bd5d272 (clean clone, empty HOME) took 101 min 31 s and ended
SIGNOFF OPEN, with 451 Python tests passed, the drawn core's configuration SIGNOFF PASS and
the four planted faults of the macro's configuration caught. The two rows that failed are on
the pending list: the write energy (3.20 pJ at tt, up from 2.89 pJ in the run of commit
c9ace1a, likely from the register hold; checkerboard at ss on the final sequencer above) and
the power-up test (26 unknown outputs). Every other row of the locked limits was met,
among them the checkerboard at all five corners, the model's agreement (13.4 mV at tt), the
logic bench (0 failures) and the flow's slacks. The 150 MHz stretch row again left 16 cells
wrong at ss and sf. The run was slow because the full-array runs and, at first, a
checkerboard at ss ran beside it on the same 8 cores: each checkerboard at 100 MHz took
3698 to 4091 CPU seconds against about 2100 alone.

The whole `.ci/run` was made again on commit 72d2082 (clean clone, empty HOME), the work of
bd5d272 landed with the datasheet runs made again and the model and plots reading the write
edges from the rows. It took 94 min 0 s, beside the two full-array runs of the make target,
and ended SIGNOFF OPEN with 461 Python tests passed, the core's configuration SIGNOFF PASS
and the four planted faults caught. Every figure of the README's table came out as in the
run of bd5d272, among them the write energy (3.20 pJ at tt) and the 26 unknown outputs, the
two rows that failed. The `flip` runs at ss and sf gave the dynamic rows' edges to the
picosecond (ss 1.611, 2.087, 2.082, 2.530, 2.454, 3.240 ns; sf 1.209, 1.838, 1.846, 2.194,
2.132, 2.755 ns), so the rows' tuples hold on this commit at all four corners. The model's
pulse at ss moved from 2.086 to 2.087 ns, and its figures at the one decimal of the README
and datasheet did not move (write failure -log10 52.979 at ss, 53.0 before).

## Commits that did not land

The commits 1c22247, 446f92a and bd5d272 named in the sections above were made on
2026-12-24 on a machine that was shut down before they landed, so they are not in this
repository's history. Their work, up to and including bd5d272 and the notes written after
it, stands in commit f21a8ed. What each named:

- 1c22247: the sequencer with the register hold but before the start flop's release was
  moved after `accept` (edge at the end of the drain). Its figures above are kept as the
  record of that fault; they cannot be made again from this repository, as the sequencer
  they ran on is gone.
- 446f92a: the final sequencer. The dynamic rows' timing, the checkerboard at ss on it and
  the datasheet's access, setup-and-hold and standby runs were made there.
- bd5d272: the whole CI run of 2026-12-24 (whole run on the final sequencer).

The runs that still set figures were made again on commits of this repository, as the
sections above say: the datasheet runs and the ff and fs write edges on d4576b2, the full
array on f21a8ed, and the whole CI run on 72d2082.

## Energy and segment delays of the first sequencer

The second sequencer's budgets are to be rebuilt from the first sequencer's energy by block
group and from its segment delays. We measured both on commit cb17151 with the `energy`
bench added (a worktree of that commit, extracted core, 100 MHz, code 10).

### Energy by block group

`benches/energy.sp` instantiates `wakram_split`, a second top level that
`scripts/gen_netlists.py` types out beside `wakram`. It holds the same blocks under the same
instance names, so the start files still apply, but every block group has its own vdd pin.
The deck keeps the macro set-up's grid, decoupling and pin sources, and puts one 0 V source
per group behind the vdd pin's source. The vdda pin's source carries the array, the
precharge and the column muxes. A settling cycle writes 1100 to word 0, and the measured
cycle writes 0011 to word 63, which starts at 1100. Every address and data register, both
predecoders and all four written cells switch in it. Each group's energy is its source's
current times the supply, integrated from the clock edge to the next one, as the
checkerboard integrates `write_pj`. The post command gives no figure unless `ready` falls
and rises inside the measured cycle, every cell of the word flipped, and the groups add up to
the pin figure within 1%.

`make energy` (`signoff sim signoff/wakram.toml energy --corner tt`, 116 CPU seconds of
analysis):

| Block group | Split at 035f5ab (pJ) | This bench (pJ) | Budget (pJ) |
|---|---|---|---|
| Sequencer, its registers and output buffers | 1.49 | 1.93 | 0.60 |
| NBL generators (4) | 0.60 | 0.69 | 0.30 |
| Write drivers (4) | 0.20 | 0.26 | 0.15 |
| Replica column and write-line replica | 0.13 | 0.15 | 0.10 |
| Predecoders and row drivers | 0.10 | 0.12 | 0.10 |
| Precharge, array and column muxes (`vdda`) | 0.22 | 0.25 | 0.15 |
| Sense amplifiers | 0.00 | 0.00 | |
| Sum of the groups | | 3.388 | 1.40 |
| Supply pins | 2.74 | 3.388 | 1.5 |

The measured write switches every register, so it lies above the checkerboard's average of
3.20 pJ. A scratch run of an earlier form of the deck wrote 0000 and then 1111 to word 63
itself, so that no address register or predecoder switched (105 CPU
seconds of analysis). It read 3.135 pJ at the pins: sequencer 1.78, NBL generators 0.69,
write drivers 0.22, replica 0.15, predecoders and row drivers 0.05, `vdda` 0.25 pJ. The
address and data registers and their fan-out thus cost about 0.25 pJ between the two
writes, 0.15 pJ of it in the sequencer and 0.07 pJ in the row decode. The NBL generators,
the replica and the array do not depend on the address or data.

The split at 035f5ab is the one in "Write energy after the merges", taken over the first
write of `flip`. The sequencer's 1.78 pJ in the scratch run is close to its 1.49 pJ there
plus the 0.31 pJ that the register hold added to the checkerboard (whole run on the final
sequencer). The NBL generators take 0.69 pJ against 0.60 pJ, and these runs do not tell
whether the bench or a change since commit 035f5ab moved them.

### Write segments

From `signoff sim signoff/wakram.toml flip --corner ss` and `--corner tt` (111 and 105 CPU
seconds of analysis), the
first write (1100 to 0000 on word 63), with extra measures in a scratch copy of the deck.
The edge is the clock at the macro pin crossing VDD/2. Wordline levels are those of `wl15`
at VDD/2, the kick is `xgen3.ba` falling through 90% of VDD, and the clamp is `xgen3.cg`
rising through VDD/2. Times are in ns.

| Event | ss, from the edge | ss, after the wordline rise | Budget at ss | tt, from the edge | tt, after the wordline rise |
|---|---|---|---|---|---|
| Precharge off (`pch` rises) | 0.604 | | 0.6 from the edge | 0.386 | |
| `wdone` | 1.971 | | 1.7 from the edge | 1.191 | |
| Wordline at the farthest cell | 2.645 | 0 | 2.0 from the edge | 1.611 | 0 |
| `done` | 2.932 | 0.287 | | 1.779 | 0.168 |
| Farthest cell flips | 2.769 | 0.124 | | 1.687 | 0.076 |
| Kick | 4.256 | 1.611 | 0.3 after the rise | 2.587 | 0.976 |
| Wordline closed | 4.732 | 2.087 | 0.9 after the rise | 3.059 | 1.448 |
| Driver released (`wen` falls) | 4.727 | 2.082 | 1.4 after the rise | 3.054 | 1.443 |
| Clamp on | 5.099 | 2.454 | 1.4 after the rise | 3.278 | 1.667 |
| Write mux closed (`wsel3` falls) | 5.175 | 2.530 | 1.4 after the rise | 3.331 | 1.720 |
| Kick released (`xgen3.ba` at 10%) | 5.392 | 2.747 | | 3.455 | 1.844 |
| Precharge on (`pch` falls) | 5.884 | 3.240 | 1.8 after the rise | 3.775 | 2.164 |
| `ready` | 8.860 | | 4.5 from the edge | 5.754 | |

The edges after the wordline rise agree with "Dynamic rows' timing on the final sequencer"
to the picosecond. At ss the write misses every budget but precharge off:

- Precharge off to `wdone` takes 1.37 ns, the write-line replica's discharge.
- `wdone` to the wordline at the farthest cell takes 0.67 ns.
- The kick comes 1.32 ns after `done`, which itself is 0.29 ns after the wordline rise.
- `ready` rises 2.98 ns after precharge turns on, while the delay chain drains.

### Read segments

From `signoff sim signoff/long/wakram.toml access --corner ss` and `--corner tt` (186 and 175
CPU seconds of analysis),
the read of 0000 from word 63 in the second cycle, with extra measures in a scratch copy of
the deck. `dout` is the last of the four bits to cross VDD/2. The architecture gives no read
budget. Times are in ns from the edge.

| Event | ss | tt |
|---|---|---|
| Precharge off | 0.602 | 0.384 |
| Wordline (`wl15`) | 1.490 | 0.928 |
| `done` | 1.772 | 1.094 |
| `sae` | 2.394 | 1.480 |
| `dout` | 3.265 | 2.116 |
| Wordline closed | 3.560 | 2.368 |
| Precharge on | 4.724 | 3.086 |
| `ready` | 7.675 | 5.056 |

The read of 1111 in the fourth cycle gives the same edges within 8 ps, except `dout` (3.161
at ss and 2.054 at tt). At ss `dout` follows `sae` by 0.87 ns, and `ready` again rises about
2.95 ns after precharge turns on. The first cycle of `access` is the same write as that of
`flip`, and its edges agree with the write table within 5 ps.

## Second sequencer

The first sequencer met every row of function and margin but left three locked rows open:
write energy, the power-up test and the 150 MHz stretch at ss and sf. Its start loop of kit
flops that reset only each other never left a four-state simulation, its kick waited for the
read replica's `done`, and its delay cells held `ready` low for 8.86 ns after a write at ss.
We rebuilt it on the structure below (structure B of the architecture: the access lives in
the clock's high phase), after one fresh reading of the start loop (design review, second
sequencer).

| Element | Cells | Function |
|---|---|---|
| Input latches | 13 `dlhq_1` | Transparent while the clock is low and `ready_i` is high, closed from the rising edge until the access has drained |
| Start latch `armed` | `dllrq_1` | Transparent while the clock is low, D is `ready` (a delay cell after `ready_i`); its reset is `stop` |
| `busy` | `and2_1` | `clk` AND `armed`; a clock fall ends the access as `stop` does |
| `d1`, `d2`, `d3` | inverter pairs (1, 2, 3) | Open and close the phases in order after `busy` |
| Write end | kick gate, 5 pairs | The clamp pin follows the write's wordline enable; `stop` follows 5 pairs later |
| Read end | 2 `dlygate4sd3_1` | `stop` follows `sae` by two delay cells |
| `ready` | `dlygate4sd3_1` | `ready_i` one delay cell late; it drives the start latch and the pin |

The phase enables are `pch` = `busy` or any chain tap, `wen` = `we` and `d1`, write mux = `we`
and (`d1` or `d2`), read phase = not `we` and (`d1` or `d2`), wordline = `busy` and `d1` and
(not `we` or `wdone`), `sae` = `busy` and not `we` and `done`, clamp off = code not 00 and
`kick` and `d1`. `ready_i` is the NOR of every chain tap, `stop`, `done` and `wdone`. The
synthesised netlist has 542 devices against 948 (`make build/sequencer.sp`).

The inverter chains and the clock-gated latches follow the periphery's corner as gates do.
There is no kit flop, no hold multiplexer and no watchdog: the clock's fall is the
watchdog. The least clock high time stays 3.5 ns, because the write's `stop` comes 2.7 ns
after the edge at ss.

### Write timing at ss and tt

Whole-macro `access` runs on the final sequencer (write of 0000 to word 63, first cycle),
with the crossings read from a scratch copy of the deck that saves the nets below. Times in
ns from the clock edge at the pin; the kick is `xgen3.ba` at VDD/2, the wordline `wl15` at
VDD/2, the clamp `xgen3.cg` at VDD/2.

| Event | ss | ss, after the wordline | Budget at ss | tt | First sequencer, ss |
|---|---|---|---|---|---|
| Precharge off | 0.477 | | 0.6 from the edge | 0.316 | 0.604 |
| `wdone` | 1.406 | | 1.7 from the edge | 0.862 | 1.971 |
| Wordline at the farthest cell | 2.121 | 0 | 2.0 from the edge | 1.301 | 2.645 |
| Farthest cell flips (`flip`) | | 0.124 | | | 0.124 |
| Clamp off | 2.348 | 0.227 | | 1.440 | |
| Kick (`flip`, 90% of the fall) | | 0.564 | 0.3 | | 1.611 |
| Wordline closed | 3.294 | 1.173 | 0.9 | 2.048 | 2.087 |
| Driver released | 3.137 | 1.016 | 1.4 | 1.943 | 2.082 |
| Clamp on | 3.376 | 1.255 | 1.4 | 2.084 | 2.454 |
| Write mux closed | 3.547 | 1.426 | 1.4 | 2.208 | 2.530 |
| Precharge on | 3.897 | 1.776 | 1.8 | 2.412 | 3.240 |
| `ready` | 5.202 | | 4.5 from the edge | 3.263 | 8.860 |

Against the budget:

- The wordline reaches the farthest cell 0.12 ns late. Half of it is the gates from `wdone`
  to the wordline enable (0.49 ns at ss), which the budget did not split.
- The kick lands 0.26 ns later than budgeted, on purpose. The NBL generator fires the kick
  from the clamp's own gate about 0.4 ns after the clamp pin, so a kick at 0.3 ns would
  open the clamp before the farthest cell starts to flip (the start loop's reading, finding
  2). The clamp now turns off 0.10 ns after that cell has flipped. The close follows the
  kick by 0.61 ns, as budgeted from the kick.
- `ready` rises 0.70 ns late. From precharge on, the write-line replica takes 0.48 ns to
  bring `wdone` down, the gates to `ready_i` 0.10 ns, and the ready delay cell 0.54 ns,
  which keeps an edge just after `ready` off stale inputs (finding 4). A write at 150 MHz
  (6.67 ns) still leaves 1.5 ns after `ready`, more than the 0.6 ns that an edge needs.

### Read timing

`access` on the final sequencer (`signoff sim signoff/long/wakram.toml access --corner
ss,tt,ff`), reads of 0000 and 1111 from word 63, ns from the clock edge:

| Event | ss | tt | ff | First sequencer, ss |
|---|---|---|---|---|
| `done` | 1.22 | 0.76 | 0.54 | 1.77 |
| `dout` | 2.45 | 1.62 | 1.24 | 3.26 |
| `ready` | 5.07 | 3.37 | 2.57 | 7.68 |
| `dout` settled before `ready` | 2.61 | 1.75 | 1.33 | 4.41 |

`sae` follows `done` by 0.36 ns at ss and stays high for two delay cells, so the read's
wordline closes about 2.2 ns after `done` at ss. The read's `ready` comes after the write's
at tt and ff, since the two delay cells outlast the write's inverter chain there.

### Energy by block group

`make energy` on the final sequencer (`signoff sim signoff/wakram.toml energy --corner tt`,
124 CPU seconds of analysis), beside the first sequencer's split on commit cb17151 (section
above) and the plan's budget. The written word and the stimulus are the same in both.

| Block group | First sequencer (pJ) | Second sequencer (pJ) | Budget (pJ) |
|---|---|---|---|
| Sequencer, its latches and output drivers | 1.93 | 1.61 | 0.60 |
| NBL generators (4) | 0.69 | 0.69 | 0.30 |
| Write drivers (4) | 0.26 | 0.26 | 0.15 |
| Replica column and write-line replica | 0.15 | 0.15 | 0.10 |
| Predecoders and row drivers | 0.12 | 0.11 | 0.10 |
| Precharge, array and column muxes (`vdda`) | 0.25 | 0.26 | 0.15 |
| Sum, equal to the pins | 3.39 | 3.08 | 1.40 |

The bench's window was moved for the second sequencer. Its input latches pass a new address
and data while the clock is low, half a period before the edge, so a window from edge to
edge left the write's own register and decode switching out and counted 2.75 pJ. The
window now runs one period from the input change; for the first sequencer's flops both
windows hold the same events.

The sequencer fell by 0.32 pJ and nothing else moved. Its 1.61 pJ is still more than twice
its budget. We split it in time, in a copy of the energy deck that writes the sequencer
group's current (same run as the table):

| Interval, ns from the input change (the edge at 5 ns) | What switches | pJ |
|---|---|---|
| 0 to 1 | the new inputs through the open latches onto the row and data lines and the select decode, and the latch gate opening as the clock falls | 0.43 |
| 4.9 to 5.6 | the edge: latch gate closed, `busy`, `pch` (16 precharge cells), `d1`, the write phase | 0.48 |
| 5.6 to 6.0 | waiting for `wdone` | 0.07 |
| 6.0 to 7.0 | the wordline enable up and down (16 row gates), the clamp pins, the write-end chain, the start latch's reset | 0.43 |
| 7.0 to 8.5 | driver and mux release, precharge on, `ready` | 0.19 |

Most of it is the array loads that the sequencer drives and the input lines, which a
different sequencer would drive as well. We tried to split it by cell group too, with a
0 V source on each group inside the sequencer's netlist in a copy of the energy deck, and
with the sequencer alone on four group supplies; neither transient finished (the first was
stopped after 8 CPU minutes, against 2 for the whole deck), and we did not find why.

The other groups alone add up to 1.47 pJ at tt on this write, against the 1.5 pJ limit. The
row can only be met if every group comes near its budget, the NBL generators and the array
as much as the sequencer. The single kick chain for the four slices that the plan named
would save the chain inverters of three slices, about 0.1 pJ by their switched capacitance,
not the 0.3 pJ that the budget needs, so it was not built. The row stays on the pending list
with this attempt recorded (write energy over the limit, attempt 4).

### Failures met on the way

- The start loop's reading found that `sae` would be high for only 0.3 to 0.4 ns, shorter
  than the amplifier needs. A kit delay cell after `sae` gave 0.9 ns at ss, but the `access`
  runs then showed `dout` settling only 40 ps (ss) and 15 ps (tt) before `sae` fell. Fix: a
  second delay cell; the read's `ready` moves 0.54 ns later at ss.
- With three inverter pairs in the ready chain, the logic bench found edges up to 0.09 ns
  after `ready` that closed the input latches while their outputs still moved (slow,
  typical and fast netlists, 163 failures). Fix: a `dlygate4sd3_1` in place of the chain
  (0.54 ns at slow against 0.31 ns).
- The bench then found an edge 0.01 ns after `ready` followed by a clock high of only
  0.55 ns (slow netlist, 9 failures). `armed` rose 0.32 ns after the edge, `busy` lasted
  0.19 ns, shorter than one chain stage, so `d1`, `d2` and `d3` became separate pulses with
  gaps between them, and precharge and the input latches opened in the gaps. Fix:
  precharge off and `ready_i` take every chain tap, not only `busy` and `d3`.
- We tried driving the `ready` pin from `ready_i` AND its delayed copy, so that it falls
  at once after the edge. With the start latch on the delayed copy, the pin rose one gate
  after the latch could already take an edge, and the bench counted 28 edges taken while
  `ready` was low; with the latch on the pin, the short-pulse case above came back. Kept:
  the pin and the start latch on the delayed copy. `ready` falls 1.14 ns after the edge at
  ss and 0.80 ns at tt, which the datasheet states.
- The bench's own sweep found that the input latches need the clock low for at least 1 ns
  at slow before an edge that may start an access; that is in the datasheet's timing.

## Block benches on the second sequencer's timing

The slice and read benches drive their blocks from sources whose edges copy the macro's, so
they moved with it.

- `nbl` and `wm` (`benches/slice.inc`): the wordline enable 1.2 ns after the driver (the
  write-line replica's time at ss), the clamp pin 0.28 ns after the wordline enable, the
  enable off at 1.07 ns, the clamp back and the driver off at 1.17 ns and precharge at
  1.74 ns, all from the macro's write at ss. `nbl` takes the depth between the clamp pin's
  fall and the wordline enable's fall, as before between its own fixed times. At the clamp
  pin's fall the slice's zero side reads 27 mV (sf) to 42 mV (ss)
  (`zero_side_at_clamp_off_mv`): the wordline has just risen, and the written cell pulls
  the line up through its pass gate against the clamp, which is still on. The whole macro's
  checkerboard reads -9 to -11 mV later, at the clamp gate's fall (tt and ss).
- `read` and `halfsel` (`benches/read.inc`): the read phase and the wordline enable 0.27 ns
  after precharge turns off, a 2.4 ns wordline pulse and precharge 0.65 ns after it, from
  the macro's read at ss with the second `sae` delay cell. The amplifier's `sae` now comes
  from the replica's `done` through the second sequencer's gates (NAND2 with `busy`, NOR2
  with the write enable, `buf_4`), and in the offset runs the replica's wordline still
  pulses, so `done` fires `sae` through the same cells; the watchdog input is gone.
- `dynamic`: the edges of its fourteen rows come from `flip` at ss and sf and `disturb` at
  ff and fs (code 11, 85 C) on commit 3df16b5, written by `scripts/edges.py` into
  `signoff/generated/dynamic_rows.toml`.

| Row | First sequencer (CI of 72d2082) | Second sequencer | Run |
|---|---|---|---|
| `nbl_default`, least of ss and sf at both temperatures | 127.4 mV | 129.2 mV (sf, -40 C) | `signoff sim signoff/wakram.toml nbl --corner ss,sf` |
| `dynamic_margin_ss`, mu/sigma, mean | 198, 1.92 ns | 104, 1.008 ns | `signoff sim signoff/wakram.toml dynamic` |
| `dynamic_margin_sf`, mu/sigma, mean | | 89, 0.728 ns | same |
| `dynamic_margin_code00_ss`, `_sf`, mu/sigma | | 104, 89 | same |
| Retention at ff and fs (85 C, code 11), least storage difference mean | 1318 mV | 1318, 1318 mV, 15 of 15 kept | same |
| `read_margin`, mu/sigma, mean at ss (8 samples) | 24.9, 373 mV | 19.8, 335 mV | `signoff sim signoff/wakram.toml read halfsel` |
| `half_selected`, mu/sigma, mean at ff, 85 C | 234, 1157 mV | 234, 1157 mV | same |

The dynamic margin is the same at code 00 and code 10 to four digits at both corners:
at 1.08 V the farthest cell flips 0.12 ns after its wordline, before the kick lands, so the
kick cannot move the flip. What the assist does at a lower supply is in the section on the
assist below. The read margin fell because `sae` now follows `done` through two gates
rather than a flop and two gates, 0.36 ns after `done` at ss, so the read lines have swung
less.

## Second sequencer: logic bench, power-up and flow

The sequencer's Icarus bench, power-up test and place and route were moved to the second
sequencer.

### Logic bench

The bench keeps the first bench's orderings and drops the watchdog cases. A clock fall
before `done` or before the write's end now cuts an access. Each run makes about 600
accesses from a fixed seed with:

- clock high times of 3.5 to 6 ns, and of 0.5 to 3 ns in about one access in three, which
  cuts reads and writes;
- a write 0.6 ns after `ready` behind every cut access;
- edges swept 0 to 0.6 ns after `ready`, and 0 to 0.07 ns after it behind accesses whose
  clock fell as they stopped;
- edges while `ready` is low, placed as the phases close and just after the start latch's
  reset is released.

New checks:

- the clamp pin falls only after the wordline enable rose, and is back on before the write
  mux closes;
- no rising edge finds the start latch's reset released less than 0.2 ns before with its D
  high;
- `ready` never falls without an accepted edge;
- an access starts only on what the input latches held when they closed (Icarus lets a
  latch output settle after its enable has fallen).

The replica model's `done` now needs the wordline still open at the end of its swing, since
the replica cells discharge the bitline only then; without it a cut write drew `done` after
`ready_i` had risen and `ready` pulsed. An edge that may start an access comes after at
least 1 ns of low clock: at the slow corner the input latches take 0.8 ns from the falling
edge to follow the pins.

OpenSTA writes no delay for the start latch's reset arc, nor for the arcs at which it breaks
the loops through the input latches' enable. `flow/sdf.tcl` therefore writes a second SDF with
that enable disconnected and the reset arcs on, `scripts/icarus_sdf.py` takes the missing
arcs from it, and it fails on any arc left at zero.

`python3 scripts/logic_bench.py logic` on the final sequencer:

| Run | Failures | Checks |
|---|---|---|
| RTL, typical cell delays | 0 | 26,453 |
| Netlist, slow | 0 | 30,271 |
| Netlist, typical | 0 | 29,475 |
| Netlist, fast | 0 | 29,659 |

In the slow netlist run, 73 edges swept after `ready` started an access and 8 were ignored,
127 accesses were cut by the clock, and the least time from the start latch's reset release
to an edge was 869 ps. The bench's misses on the way to this sequencer are in the section
above (second sequencer, failures met on the way).

### Power-up

`python3 scripts/logic_bench.py reset` gives 0 of 26 output bits unknown on the RTL and on
the netlist. With the clock low, `busy` is 0 whatever `armed` holds, every chain settles, and
every latch follows known inputs. The row `logic_reset` is met.

### Place and route

`python3 scripts/flow.py` routes the synthesised netlist with 0 violations in about one CPU
minute.

- Only `clk` is a clock, and it stops at `busy_gate`; `done` and `wdone` are false paths.
- Both loops of the start latch (through its reset and through its D) are cut at the
  armed-to-busy arc, with the reason beside it in `flow/sequencer.sdc`.
- Only the clock pin of the input latches' enable gate is timed.
- The inputs are asked to hold 0.3 ns after the rising edge.
- No clock tree is built. Left to build one, the tree builder traced the clock through
  `busy_gate` into the access logic, and with the clock alone it stopped with a
  segmentation fault while balancing latency.
- The kept cells (61) are read from the netlist's keep attributes and checked after routing.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack, start latch D to its closing edge (ns) | 4.057 | 5.455 |
| Hold slack (ns) | 0.082 | 0.208 |
| Recovery and removal at the start latch (ns) | 5.191, 4.352 | 5.932, 3.870 |
| Input setup needed (ns) | -0.048 | -0.022 |
| Input hold needed (ns) | 0.218 | 0.092 |
| Clock to `ready` low (ns) | 1.276 | 0.530 |

### Planted faults

`tests/faults/wordline_ignores_wdone.patch` drops the `wdone` term from the wordline enable.
On a copy with the patch the bench counted 1,331 failures (344, 351, 317 and 319 a run).
`tests/faults/mux_closes_with_driver.patch` closes the write mux at `d1` with the driver; on a
copy, `signoff sim signoff/wakram.toml flip --corner ss` gave -29.4 mV at the precharge edge,
which fails `released_bitline`.

## Start from the sequencer's worst states

The macro has no reset pin, so the start procedure was run on transistors from four
power-up states of the second sequencer. The `start` bench runs the whole macro with
`--at start_case=N`. Each state is set with `.ic` on the kit latches' internal nodes
(`qint`, `qint_b`) and on the chain nets. Every chain net, `busy` included, is held at its
idle level unless the case sets it; left free, the operating point with the start latch set
would be an access that had already run to its end.

The input latches power up holding a write of 1010 to word 42 at code 11, the bitcells the
checkerboard pattern and the sense-amplifier latches 1. The stimulus is the first clock low
phase, the start read of word 3 (holding 1100) at 10 ns, a write of 0011 to word 63 at
20 ns and a read of word 63 at 30 ns, at code 10 with a 10 ns clock.

| Case | Power-up state | Clock at power-up |
|---|---|---|
| 0 | `armed` set | high until 5 ns |
| 1 | `armed` set, the write's end chain full (`hold_end` high) | high until 5 ns |
| 2 | `armed` set, the release chain full after `d2` (`d3` high, precharge off) | high until 5 ns |
| 3 | `armed` set, `hold_end` high (`stop` asserted) | low |

On the sequencer before its read end got its second delay cell (`signoff sim
signoff/wakram.toml start --corner ss,ff --at start_case=0,1,2,3`), every case at ss and ff
reached `ready` before the write's edge, the start read returned 1100, the read back
returned 0011, and no cell outside words 42 and 63 changed. From the start edge to `ready`
took 4.64 to 4.66 ns at ss and 2.25 ns at ff. The rows `start_from_power_up` hold the same
cases at ss and ff in CI on the final sequencer; in the whole CI run of commit 22859cd every
case read back right, and the start edge to `ready` took 5.06 to 5.08 ns at ss and 2.57 ns
at ff, the read's end now two delay cells long.

- Cases 0 and 2: an access starts at once on the latched write and writes 1010 to word 42,
  then ends at its own `stop` before the clock falls.
- Case 1: `stop` clears the start latch within a tenth of a nanosecond of power-up; in that
  time `busy` pulses and turns precharge off briefly, and no wordline rises.
- Case 3: the reset holds `armed` low while the latch is transparent, then `armed` follows
  `ready`; no access runs.

Not run: a first high phase short enough to end the power-up write through the clock
term, `d1` or `d2` set partway along its chain, a set `sae` delay cell, and other contents
of the input latches. Each run took 95 to 132 CPU seconds.

## The assist on the second sequencer's timing

On the second sequencer the clamp pin falls with the write's wordline enable, and the NBL
generator's own gate chain fires the kick from it. The wordline close, the driver release and
the clamp's return come from the write end's inverter chain. Both paths are gates, so both
slow down at low supply, but the generator's chain slows faster than the cell's flip.

We ran `flip` at ss, -40 C, at 0.8 and 0.75 V in a clean clone of commit 4234966 (the later
commits change only the read end). At the corner's 10 ns period neither run found a wordline
edge. The access lives in the clock's high phase, and at 0.8 V it needs 7.5 ns from the edge
to raise the wordline at the farthest cell, so the clock's fall 5 ns after the edge ended it
first. Both runs were therefore made at a 40 ns period (`signoff sim signoff/wakram.toml flip
--corner ss --at vdd=0.8 --at tck_ns=40`, and the same at 0.75 V, 125 and 109 CPU seconds).

| Supply | Flip | Kick | Driver off | Close | Clamp on | Write mux off | Kick released | Precharge |
|---|---|---|---|---|---|---|---|---|
| 1.08 V | 0.123 | 0.564 | 1.016 | 1.173 | 1.255 | 1.426 | 1.547 | 1.776 |
| 0.95 V | 0.194 | 0.885 | 1.559 | 1.790 | 1.940 | 2.184 | | 2.740 |
| 0.80 V | 0.422 | 1.966 | 3.377 | 3.836 | 4.254 | 4.670 | 5.236 | 5.951 |
| 0.75 V | 0.610 | 2.861 | 4.891 | 5.519 | 6.190 | 6.716 | 7.592 | 8.591 |

Times are in ns after the wordline rise at the farthest cell. The 1.08 V row is the ss row of
the dynamic rows (flip at ss on commit 3df16b5), and the 0.95 V row is `signoff sim
signoff/wakram.toml flip --corner ss --at vdd=0.95` on commit fc38a92. At 0.8 V the wordline
rises 7.5 ns after the edge and precharge returns 13.4 ns after it, and at 0.75 V 10.9 and
19.5 ns, so the clock must stay high at least that long at these supplies, which lie below
the specification's range.

- The kick lands after the nominal cell has flipped at every supply: 0.44 ns after it at
  1.08 V, 0.69 ns at 0.95 V, 1.54 ns at 0.8 V and 2.25 ns at 0.75 V.
- The kick is released after the write mux has closed at every supply (0.12, 0.57 and
  0.88 ns after it at 1.08, 0.8 and 0.75 V). The zero-side bitline is still above ground at
  precharge (+316, +250, +181 and +155 mV at 1.08, 0.95, 0.8 and 0.75 V).

### Dynamic margin at 0.95 V

`signoff sim signoff/wakram.toml dynamic --corner ss --samples 40 --at nbl_code=0,2 --at
vdd=0.95` with the 0.95 V edges above (commit fc38a92): mu/sigma 85 and a mean of 1.605 ns
at code 10, and the same to four digits at code 00; every sample flipped before the close.

### Low supply on the macro's edges

`make assist-low-supply` runs `dynamic` at ss, -40 C and 0.8 V with the 0.8 V edges above and
the slice's leads at 0.8 V (next subsection), at codes 00 and 10, 16 samples each with seeds 1
to 16 (546 CPU seconds on 2 cores, commit e12868f). They are the same runs, with the same
figures, as the sweep's first points at 0.8 V.

| Code | Not written | Written after the close | Voided | Flip after the rise | Kick after the rise | Depth in the pulse |
|---|---|---|---|---|---|---|
| 00 | 0 of 16 | 0 | 0 | 0.329 to 0.487 ns | | 3 to 36 mV |
| 10 | 0 of 16 | 0 | 0 | 0.329 to 0.487 ns | 1.92 to 2.08 ns | 93 to 105 mV |

No cell fails without the assist at 0.8 V on the macro's own timing, so there is nothing for
the assist to rescue. Every flip time is the same at both codes, because the kick comes
1.4 ns after the slowest flip. The flips lie around the macro's nominal 0.422 ns.

### Slice leads at low supply

The sweep first ran on the deck's leads, which are the block delays at 1.08 V. The row driver
and the NBL generator are gate chains that slow down at low supply, so at 0.8 V the slice's
kick came 0.80 ns after the macro's and its driver let go 0.46 ns early, and at the short
pulses the driver let go at the wordline rise, which voided samples and made the fitted pulse
term pessimistic. The leads are now parameters in ns (`--at wl_lead=0.609`, the deck's values
by default), and `scripts/pulse_sweep.py` gives each supply's leads beside its edges.

Each lead is the delay from a source's edge to the edge that the post reports, measured on
the slice at the macro's own close and code 10 (`python3 scripts/pulse_sweep.py --leads`,
4 samples a supply, 216 CPU seconds, commit 5a047cc).

| Lead | 1.08 V (deck) | 0.80 V | 0.75 V |
|---|---|---|---|
| Wordline rise (`wl_lead`) | 0.20 ns | 0.609 ns | 0.864 ns |
| Wordline close (`close_lead`) | 0.31 ns | 0.956 ns | 1.349 ns |
| Kick (`kick_lead`) | 0.40 ns | 1.590 ns | 2.260 ns |
| Clamp on (`clamp_lead`) | 0.16 ns | 0.840 ns | 1.210 ns |
| Driver off, write mux off, precharge | 0.03 ns | 0.03 ns | 0.03 ns |
| Wordline rise from the start of the run (`wl_at_ns`) | 1.0 ns | 2.0 ns | 3.0 ns |

- The driver, mux and precharge leads are the 200 ohm input edges, 0.025 to 0.027 ns at both
  supplies, so the deck's value is kept.
- The close lead is set from the median pulse rather than the median lead, because the row
  driver's rise and fall move together under mismatch. The median lead alone left the pulse
  18 ps (0.8 V) and 28 ps (0.75 V) short.
- With these leads every median edge of the slice lies within 5 ps of the macro's edge plus
  the deck's slack, at both supplies (close -2 and -3 ps, kick -2 and -1 ps, driver off -4,
  mux off and precharge -5, clamp on -2 and -1 ps at 0.8 and 0.75 V).

Once the wordline rose on time, a second fault showed. The driver and the write mux are
enabled 0.3 ns into the run, and at 0.8 V they need about 1.5 ns to bring the zero-side line
to ground, against 0.5 ns at 1.08 V. With the wordline at 1.0 ns the line was still at 0.88 V
at the rise, and the cell flipped 1.02 to 1.25 ns after it. The late wordline of the old leads
had hidden this. The wordline now rises 2.0 ns into the run at 0.8 V and 3.0 ns at 0.75 V
(`wl_at_ns`, 1.0 ns by default), with the line at ground, and the flips are 0.34 to 0.49 ns
and 0.49 to 0.74 ns after the rise, near the macro's nominal 0.422 and 0.610 ns.

CI's rows keep the deck's values. `signoff sim signoff/wakram.toml dynamic --corner ss
--samples 2 -j 2` gave the same post figures in all 12 runs before the change (commit
f8d7e70) and after it (commit e12868f). At the ss rows' edges the slice's kick lands
0.08 to 0.11 ns after the macro's plus slack (0.698 to 0.724 against 0.614 ns), and the
clamp returns 0.10 ns late. The kick comes 0.57 ns after the slowest flip there, so the rows'
margins do not depend on it.

### Pulse sweep

`make pulse-sweep` takes each supply's edges from the flip runs above and its leads from the
previous subsection. A shorter pulse moves every edge with the close, and the kick keeps its
lead before the close, but comes no earlier than its own lead less the slack after the rise
(1.54 ns at 0.8 V, 2.21 ns at 0.75 V), so that the clamp pin falls no earlier than the
wordline rise. Each list starts at the macro's own close and stops at the first close where
every sample fails. Results (16 samples a point, 320 runs, 91 CPU minutes and 47 minutes on
2 cores, on commit 75a2c0b):

| Supply | Code | Close given | Pulse | Kick | Driver off | Not written | Clamp first | Voided |
|---|---|---|---|---|---|---|---|---|
| 0.80 V | 00 | 3.836 | 3.766 | | 3.323 | 0 | | 0 |
| 0.80 V | 00 | 1.30 | 1.219 | | 0.787 | 0 | | 0 |
| 0.80 V | 00 | 1.15 | 1.038 | | 0.637 | 0 | | 0 |
| 0.80 V | 00 | 1.05 | 0.881 | | 0.537 | 2 | | 0 |
| 0.80 V | 00 | 0.95 | 0.660 | | 0.443 | 16 | | 0 |
| 0.75 V | 00 | 5.519 | 5.435 | | 4.837 | 0 | | 0 |
| 0.75 V | 00 | 1.70 | 1.584 | | 1.018 | 0 | | 0 |
| 0.75 V | 00 | 1.50 | 1.300 | | 0.818 | 1 | | 0 |
| 0.75 V | 00 | 1.40 | 1.081 | | 0.718 | 12 | | 0 |
| 0.75 V | 00 | 1.30 | 0.851 | | 0.632 | 16 | | 0 |
| 0.80 V | 10 | 3.836 | 3.766 | 1.980 | 3.323 | 0 | 0 | 0 |
| 0.80 V | 10 | 1.30 | 1.219 | 1.541 | 0.787 | 0 | 1 | 0 |
| 0.80 V | 10 | 1.15 | 1.038 | 1.542 | 0.637 | 0 | 4 | 0 |
| 0.80 V | 10 | 1.05 | 0.882 | 1.529 | 0.537 | 0 | 8 | 0 |
| 0.80 V | 10 | 0.95 | 0.660 | 1.541 | 0.443 | 16 | 15 | 0 |
| 0.75 V | 10 | 5.519 | 5.435 | 2.857 | 4.837 | 0 | 0 | 0 |
| 0.75 V | 10 | 1.70 | 1.584 | 2.180 | 1.018 | 0 | 2 | 0 |
| 0.75 V | 10 | 1.50 | 1.300 | 2.172 | 0.818 | 0 | 5 | 0 |
| 0.75 V | 10 | 1.40 | 1.081 | 2.151 | 0.718 | 12 | 8 | 0 |
| 0.75 V | 10 | 1.30 | 0.851 | 2.138 | 0.632 | 16 | 14 | 0 |

Times are medians in ns after the wordline rise in the slice, the kick over the samples where
it landed. Clamp first counts the samples whose clamp came back on before the kick had landed.
Written after the close is 0 at every point.

- At the macro's own pulse every cell writes at both supplies and both codes.
- With the assist off the failures go from none to all between pulses of 1.04 and 0.66 ns
  at 0.8 V, and from 1 to all between 1.30 and 0.85 ns at 0.75 V. The driver lets go
  0.51 ns (0.8 V) and 0.68 ns (0.75 V) before the close, so at these pulses it lets go while
  the slower cells are still flipping. Under mismatch the pulse of one close spreads by
  about 0.2 ns at 0.8 V and 0.4 ns at 0.75 V.
- At code 10 the kick is held at its earliest while the clamp's return moves with the close,
  so at the short closes the clamp gate rises again before the kick has fallen through 90%
  in 1 to 15 samples a point. The kick then falls on a clamped node after the clamp's return,
  which comes about 0.6 ns after the close. In the macro the wordline closes a fixed interval
  after the kick, so a close before the kick has landed is a write without assist, and these
  samples are scored by their cell like those at code 00.
- The post used to look for the clamp's return only after the kick, found none in these
  samples and voided them (1 to 8 a point in the run of commit 75d8f37). It now takes the
  return from the clamp gate's own fall, reports `kick_landed`, and gives the kick's edges
  only when the kick landed first. Every other figure is the same as before, and no sample of
  the sweep is voided.
- Code 10 reaches a close where every sample fails at both supplies, the same close as code
  00, since the kick comes after the close at every short pulse. It writes two cells more
  than code 00 at 0.88 ns (0.8 V) and one more at 1.30 ns (0.75 V). At those points the slower
  flips come up to 60 ps earlier at code 10, enough for these cells to flip before the
  driver's release, while the kick is still 0.9 ns or more away. Before the kick the only
  difference is that the clamp pin has fallen at the rise, so the NBL node is left to the
  driver and the ballast. We did not trace the effect further. It favours code 10, and the
  pulse term is fitted from code 00 alone.

### Pulse term of the model

The pulse term is fitted from the ten code 00 records of the sweep, each against the DC trip
point at its supply from `doc/model_points.tsv` (145.5 and 26.7 mV at 0.8 V, 125.3 and
26.5 mV at 0.75 V, made by `make model-points` on commit ddcd1fb). The fit gives A = 446.7 mV
and tau = 0.794 ns, a penalty of 102 mV at the macro's pulse at ss (1.173 ns) and 174 mV at
tt (0.747 ns).

| Supply | Pulse | Penalty | Model | Records |
|---|---|---|---|---|
| 0.80 V | 1.218 ns | 96 mV | 0.03 | 0 of 16 |
| 0.80 V | 1.038 ns | 121 mV | 0.18 | 0 of 16 |
| 0.80 V | 0.881 ns | 147 mV | 0.53 | 2 of 16 |
| 0.80 V | 0.659 ns | 195 mV | 0.97 | 16 of 16 |
| 0.75 V | 1.583 ns | 61 mV | 0.01 | 0 of 16 |
| 0.75 V | 1.300 ns | 87 mV | 0.07 | 1 of 16 |
| 0.75 V | 1.081 ns | 115 mV | 0.34 | 12 of 16 |
| 0.75 V | 0.851 ns | 153 mV | 0.85 | 16 of 16 |

The records at the macro's own pulse take no penalty. The cells fail over a narrower range of
pulse than the normal static margin with an exponential term can follow, so the model is
pessimistic where the records show few or no failures (1.04 and 0.88 ns at 0.8 V) and
optimistic at the steepest point (1.08 ns at 0.75 V). The model's figures with this term are
under the model bench, above.

`make plot-model` on commit ddcd1fb drew the plot with this term. The curves with the assist
off lie above the transistors' trip points, because the term is taken as independent of
supply and the curves use the macro's pulse at 1.08 V (1.173 ns) at every supply, where the
macro's own pulse at 0.8 V is 3.8 ns.

### What the assist does

At 1.08, 0.95, 0.8 and 0.75 V the kick lands after the farthest cell has flipped on the
macro's own edges, and no cell in these runs needed it. The assist deepens the static write
margin (the `wm` rows, a trip point shifted by the depth) but does not shorten or rescue the
dynamic write. At the short pulses of the sweep the kick comes after the close. To take part
in the flip, the kick must follow the clamp pin sooner than the generator's three-inverter
path allows, and that path must track the cell's flip at low supply: a change of the drawn
NBL generator, not made here. It stays on the pending list.

## Checkerboard CPU at two tolerances

The first sequencer's checkerboard needed reltol 3e-4: at 1e-3 its time step collapsed at
ss and once at tt (time step collapse in the whole-macro runs). We ran the second sequencer's
checkerboard at both tolerances. The 3e-4 runs are `signoff sim signoff/wakram.toml
checkerboard` at the corner; the 1e-3 runs are the same deck with the tolerance line of
`benches/macro.inc` changed in a scratch copy, all on the final sequencer. Every run shared
the 8 cores with 6 to 11 other runs, so the CPU seconds are high by an unknown share, most at
1e-3, where five ran at once beside the datasheet and pulse-sweep runs.

| Corner | reltol | Newton iterations | CPU (s) | Words right | Write energy (pJ) | Sequencer |
|---|---|---|---|---|---|---|
| tt | 3e-4 | 80,884 | 1392 | 32 | 2.854 | before its last three changes |
| ss | 3e-4 | 85,226 | 1565 | 32 | 2.292 | before the read end's second delay cell |
| ss, 150 MHz | 3e-4 | 78,485 | 1466 | 32 | 2.292 | same |
| sf, 150 MHz | 3e-4 | 73,893 | 1726 | 32 | 2.316 | final |
| tt | 1e-3 | 52,345 | 1262 | 32 | 2.898 | final |
| ss | 1e-3 | 54,138 | 1293 | 32 | 2.310 | final |
| ff | 1e-3 | 51,108 | 1238 | 32 | 3.706 | final |
| sf | 1e-3 | 49,776 | 1192 | 32 | 2.340 | final |
| fs | 1e-3 | 55,215 | 1286 | 32 | 3.532 | final |
| ss, 150 MHz | 1e-3 | 51,228 | 1060 | 32 | 2.305 | final |
| sf, 150 MHz | 1e-3 | 46,463 | 988 | 32 | 2.349 | final |

No run at 1e-3 reported a time step too small, and every word and cell came out right. The
1e-3 runs take about 35% fewer Newton iterations. Where the same sequencer ran at both
tolerances (sf at 150 MHz) the write energy differs by 1.4%, and the others by 0.8 to 1.5%,
higher at 1e-3 each time. The checkerboard deck now sets reltol 1e-3 for itself after
`benches/macro.inc`; the other whole-macro decks keep 3e-4, since the random sequence that
once stopped at fs has not been run at 1e-3. The whole CI run's CPU per checkerboard is in
the README.

The 3e-4 rows above ran on different sequencers. We ran the final one at 3e-4 at every corner
and both periods in a scratch clone of commit 4582cb7 with the checkerboard's tolerance line
taken out (`signoff sim signoff/wakram.toml checkerboard --corner tt,ss,ff,sf,fs -j 5`, seven
runs on the 8 cores at a time).

| Corner | 100 MHz iterations | CPU (s) | 150 MHz iterations | CPU (s) | Write energy (pJ) |
|---|---|---|---|---|---|
| tt | 86,121 | 1766 | 85,125 | 1717 | 2.876 |
| ss | 85,898 | 1786 | 80,399 | 1639 | 2.292 |
| ff | 82,116 | 1678 | 82,852 | 1743 | 3.629 |
| sf | 81,310 | 1664 | 73,893 | 1494 | 2.316 |
| fs | 89,794 | 1861 | 91,632 | 1813 | 3.511 |

All 32 words came out right in every run and none reported a time step too small. Against
these, reltol 1e-3 takes 37 to 39% fewer Newton iterations at the five corners at 100 MHz,
and the write energy is 0.6 to 2.1% higher (tt 2.898 against 2.876 pJ).

## Whole run on the second sequencer

The whole `.ci/run` of commit 22859cd (clean clone, empty HOME, nothing else on the
machine) took 56 min 51 s and ended SIGNOFF OPEN: 518 Python tests passed, the drawn core's
configuration SIGNOFF PASS, 45 of the 46 rows of the macro's configuration met, and the four
planted faults caught (514 s). The one failure is the write energy, 2.90 pJ at tt, on the
pending list. Every row met on the first sequencer is met on the second: the checkerboard
at all five corners and at 150 MHz on ss and sf, the NBL depths (129.2 mV at code 10, sf,
-40 C; 207.9 mV at code 11, fs, -40 C), the margins under mismatch, the retention counts,
the access sequences and the model (12.8 mV at tt). The power-up test now leaves 0 outputs
unknown, and the new rows `start_from_power_up` read back right from all four power-up
states at ss and ff.

The checkerboard prints where its start latch's reset is released against the clock: after
the rising edge of its own access (removal), before the next rising edge (recovery), and how
long before the clock's fall `stop` comes. Least over the 64 cycles, in ns:

| Corner | Removal | Recovery | `stop` before the fall |
|---|---|---|---|
| ss, 100 MHz | 3.65 | 5.24 | 2.53 |
| ss, 150 MHz | 3.61 | 2.69 | 1.03 |
| ff | 1.56 | 7.83 | 3.70 |
| tt | 2.22 | 7.22 | 3.31 |

The seven checkerboards took 821 to 990 CPU seconds each at reltol 1e-3 (107 CPU minutes),
so one checkerboard is now under 20 CPU minutes. ngspice reports its analysis time in only
137 of the 1,026 simulations (160.5 CPU minutes), so the run's whole CPU is not known.

## Whole run on each supply's leads

The whole `.ci/run` of commit 53e1664 (clean clone, empty HOME, nothing else on the
machine) took 61 min 46 s and ended SIGNOFF OPEN with the same one failure, the write energy
(2.90 pJ at tt). 521 Python tests passed, the drawn core's configuration ended SIGNOFF PASS
and the four planted faults were caught (400 s). Every row's figure is that of the run of
22859cd except the model's write failure at ss, 38.8 against 27.0 (-log10), from the pulse
term refitted on each supply's leads.

### CPU of the whole run

Every deck now ends with `rusage all`, `scripts/cpu_total.py` sums the run time that each
ngspice run prints, and `.ci/run` prints the CPU of all that it started. The run took 392
CPU minutes (389.8 user, 2.4 system), of which ngspice took 388.7 minutes in 1,021 runs. The
split by bench is in the README. ngspice's analysis time counts only the last analysis of a
deck that runs several, so the sum uses each run's elapsed time, which matches its CPU on a
core of its own (the sum is within 1% of the whole run's CPU).

| Group | Runs | Minutes now | Budget |
|---|---|---|---|
| Checkerboards, five corners at 100 MHz and ss, sf at 150 MHz | 7 | 150.4 | 70 |
| Mismatch benches (`wm`, `dynamic`, `sense`, `halfsel`, `read`, `model`) | 882 | 177.1 | 80 |
| Start, access sequences, `nbl`, `flip`, `disturb`, `leakage` | 33 | 50.0 | 35 |
| Planted faults' ngspice runs | 99 | 11.3 | 10 |
| Python tests, logic, flow and the rest | | 3.5 | 5 |
| Whole run | | 392 | 200 |

The budgets are set from this split and are not met yet (`ci_time` on the pending list).
- A checkerboard at 1e-3 makes 46,000 to 55,000 Newton iterations over its 64 cycles, and
  took 1161 to 1382 s here against 821 to 990 s with the same iterations in the run of
  22859cd, so one checkerboard is under 20 CPU minutes on the faster of the two runs only.
  The per-iteration cost of the merged macro, not the tolerance, now sets its CPU.
- The mismatch runs spend 77 to 97% of their time in the transient analysis itself, not in
  parsing (`dynamic` 77%, `sense` 97%): a `sense` run takes 25,670 time points and a `wm` run 4,050. Their sample counts
  come from the limits, so the saving must come from each run's own time points.

### Time points of the block benches

`wm` ran its 20 ns bitline ramp at ngspice's default largest step, which is the 5 ps print
step, so every run took 4,050 points although the slice around the swept cell is idle after
its first 5 ns. `dynamic` and `halfsel` ran at the same 5 ps over their 3 to 4 ns. Each deck
now gives its largest step, and we compared the figures with those of the CI run of
commit 53e1664 on the same seeds (decks of that run with the new step, or `signoff sim` on a
scratch clone):

| Bench | Largest step | Runs compared | Largest change of a judged figure | Time of the runs |
|---|---|---|---|---|
| `wm` | 20 ps | 240 (ss, sf) | trip point 0.30 mV, boosted minimum 1.02 mV, `wm_mv` 0.99 mV | 9,677 to 3,420 iterations a run |
| `dynamic` | 10 ps | 240 | `margin_ns` 1.1 ps (mean 0.5 ps lower), `column_least_mv` 0.03 mV | 2,609 to 1,818 s |
| `halfsel` | 10 ps | 80 | `least_mv` 0.82 mV lower | 705 to 355 s |

The trip point of `wm` and of the model now comes from a DC sweep of the lone cell
(write-margin sweep, above), so of `wm` only the boosted column's transient keeps this step.
Every row of these benches keeps its verdict. The unjudged least level of the bitline after
the close in `dynamic` reads up to 12 mV shallower, because the coarser points miss the
bottom of its dip; the retention rows take that level from `flip`, whose step is unchanged.
We left two benches as they were. `sense` at 50 and 100 ps moved one sample's switch by a
whole 2 mV step (ff, sample 12, 11.0 to 9.0 mV), as the 1 ps run had before. `read` at 10 ps
raised the margin at `sae` by 0.4 mV at ss and 3 mV at ff, in the optimistic direction.

### Time points of the checkerboard

A scratch copy of the tt checkerboard, stopped after its first 20.5 cycles, took 3,344 time
points (690 rejected) and 16,874 Newton iterations in 419 s, about 22 ms an iteration for
the macro's 2,747 PSP devices. Of the accepted points, 73% fall in the 4.5 ns after each
rising edge, 22% in the 1.5 ns around the falling edge (the input latches open and the
addresses, data and predecoders switch), and 6% in the idle rest of the cycle, which
already runs at the 0.5 ns largest step. So the idle time that a short write leaves gives
little more. Over the first 16.5 cycles method=trap took 19% fewer iterations than gear
(11,027 against 13,653), but trap stopped a read-cycle copy of the first macro (section
"Time step collapse in the whole-macro runs"), so we did not take it without the seven
whole runs that would show it safe. Later we ran the whole checkerboard with method=trap at
ss, on a scratch clone of commit b26d519 (`.options reltol=1e-3 method=trap` in the deck,
`signoff sim signoff/wakram.toml checkerboard --corner ss`). Both periods stopped with the
time step too small at node `dec`: at 128.3 ns at 100 MHz, and at 72.0 ns at 150 MHz.
Trap is out. Backward Euler (gear, maxord=1) was still running at
twice gear's time and was stopped. ngspice's OSDI interface evaluates every device at every
iteration, so the 240 cells of the rows not accessed cost as much as the active ones; the
checkerboard's CPU is the product of its devices, about 6 iterations an accepted point and
about 130 points a cycle, and of what we tried only trap, not yet shown safe, lowered one
of them.

The operating point costs each whole-macro run 40 to 50 s: 381 Newton iterations at 110 to
130 ms each, with dynamic gmin stepping after the direct attempt fails. With
`noopiter` it took 280 iterations and 33 s of load time and gave the same solution at every
node (tt checkerboard, stopped at 0.2 ns). Over the 25 whole-macro runs of CI that is about
7 minutes, and we left it out until it has been tried at the other corners.

## Short clock high just after ready

The logic bench draws the replica model's timing from a fixed seed (seed 1 for the `logic`
row). With seeds 2 and 3 the same bench fails on the slow netlist of the second sequencer
(`make logic-seeds`, on the commit that adds it; before it, the same counts with the seed
typed into a scratch copy):

| Model seed | Slow | Typical | Fast |
|---|---|---|---|
| 2 | 13 failures in 29,745 checks | 0 | 0 |
| 3 | 25 failures in 29,776 checks | 0 | 0 |

The failures come in clusters, each within 1 ns of one access (one access at seed 2, three
at seed 3), and the accesses after each cluster pass every check. A scratch copy of the
bench that prints each high time shows that each of the four accesses had the clock high
for only 0.545 to 0.589 ns, and that each came 0.00 to 0.05 ns after `ready` rose (the same
copy on commit f58fcc1). So the start latch's D had risen just before the latch closed, and
`armed` rose about 0.3 ns after the edge. In the same runs the clock highs of 0.505 and
0.515 ns whose edges came 1.8 and 3.5 ns after `ready` passed every check. `busy` then lasts about 0.2 ns, less than the delay
between the chain taps, so `d1`, `d2` and `d3` become separate pulses. `ready_i` is the NOR
of the taps, and it rises in the gaps between them and opens the input latches with the
clock low. The bench sees precharge on with a phase open, the registered inputs moving
during the access, an access ended before its chains drained, and `ready` falling with no
access. It is the short-pulse case met on the way to the second sequencer, and seed 1 of
the shipped model does not draw it. Such a clock breaks two limits of the datasheet: the least high time of 3.5 ns, and the least
time of 0.6 ns from `ready` to the next edge. So only a misused clock meets it. We have not mended it. The sequencer must hold a
cut access together until its last tap has fallen, for example by keeping `busy` from falling
before `d3` has risen once the chain has started. That changes the start loop, so it needs
its own review, the flow and every whole-macro row again. Until then it stands on the
pending list as `short_clock_high`.

### A hold on the opening (trial, not merged)

The cut access falls apart because `busy` ends with the clock while the chain has not yet
raised `d3`. We tried holding `busy` high from the rise of `d1` until `d3` has risen, in a
scratch tree of commit f58fcc1 (branch `short-clock-hold`, commit b9f9da3, not merged). A
hold made of gates alone would keep its unknown power-up state in the four-state simulation
(the power-up row `logic_reset`), because it is a loop through the chain. So the hold also
ends once the clock has been low longer than a delay cell: an `a22oi_1` gives `busy_b` =
NOT(`clk` AND `armed` OR `d1` AND `opening`), with `opening` = NOT `d3` AND NOT (`clk` low and
the delayed clock low). With the hold in place, the taps overlap, so `pch` needs only `busy`
or `d3`. That frees the devices that the hold costs.

`make logic`, `make logic-seeds` and `make reset` in the scratch tree (failures on the slow,
typical and fast netlists; the RTL run is the logic row's fourth):

| Variant | Transistors | Seed 1 | Seed 2 | Seed 3 | RTL | Power-up unknown |
|---|---|---|---|---|---|---|
| Main (f58fcc1) | 542 | 0, 0, 0 | 13, 0, 0 | 25, 0, 0 | 0 | 0 |
| Hold, bound by `dlygate4sd3_1` | 548 | 0, 0, 0 | 11, 0, 0 | 11, 0, 0 | 0 | 0 |
| Hold, bound by `dlygate4sd2_1` or `dlygate4sd1_1` | 548 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 1 | 0 |
| `sd2`, clock also in the wordline and `sae` enables, mapped by Yosys | 554 | 196, 0, 222 | 203, 0, 233 | 196, 1, 234 | 0 | 0 |
| The same with those gates placed by hand | 552 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 1433 | 0 |
| `sd2`, only the clock's two NANDs placed by hand | 550 | 0, 2, 0 | 0, 0, 0 | 0, 0, 0 | 53 | 0 |

- The delay cell swallows a clock high shorter than its own delay. With `dlygate4sd3_1`
  (0.58 ns at slow) the 0.549 ns high that seeds 2 and 3 draw made no delayed clock at all,
  so the hold ended with the clock. A shorter cell passes that high, but the hold must last
  about eleven inverter stages after the clock's fall. In the traced case at slow, with
  `sd2`, `d3` rose only about 10 ps before the hold let go. No single delay cell both passes
  every high that the bench draws (0.5 ns and up) and holds long enough.
- With the hold, a cut write could open its wordline after the clock had fallen. Its write
  end then came after `d3` had drained, and `ready_i` rose for a moment between them. That
  is the RTL's one failure. Taking the clock into the wordline and `sae` enables ends that.
  Yosys then mapped `busy_b` onto the slow inverted input of a `nand3b_1`, and the clamp
  came back before the wordline closed. The hand-placed gates mend that, but in the RTL run
  a kept cell carries its typical delay while an assignment carries none. That order fails
  in a way the netlists do not. Taking the tap before `d3` into `pch` saves two devices, but
  it lets the RTL's `ready_i` rise one inverter before `d3` falls.
- With the replica model of branch `ready-after-write`, the `sd3` variant still failed 11
  checks at seed 1 on the slow netlist, and 1 in the RTL run.
- Without a loop, the start latch and `busy` can take a held clock instead: `clk` or the clock
  delayed by a `dlygate4sd2_1`. That is 556 transistors. The logic row's seed failed 10, 1
  and 4 checks on the netlists and 5 in the RTL run, and seeds 2 and 3 failed 44 in all.
  Every failure was an edge with `ready` low that started an access, some also with input
  latches that closed before taking the pins. After an access cut by the clock, a low phase
  shorter than the delay never opens the start latch, so `armed` still holds the cut
  access's 1 at the next edge.

The trial also turned up a race that main carries too. When the clock cuts a write just as
its wordline enable rises, the enable can pulse for less than the wordline driver's delay
(0.17 ns at typical, at 774.7 ns of seed 1 on the typical netlist of the 550-transistor
variant). The driver swallows the pulse, but the kick gate, which takes the enable before
the driver, passes it. The clamp then turns off with no wordline open. With the kick gate
on the driver's output instead, the clamp fell after a short wordline had already closed
(4, 5 and 0 failures at seed 1, with two `dlygate4sd1_1` as the bound, 560 transistors). On
main the three seeds draw no such cut, so it is latent there and not on the pending list;
a cut write needs a kick that fires only while the wordline is open.

What a mend has to meet, from these trials:

- Any hold on the opening is a loop through the chain. In the four-state power-up test only
  the clock is known, so a term from the clock has to end the hold after a long low. That
  term must pass a 0.5 ns high and last about eleven inverter stages after the fall.
- In the RTL run, an assignment takes no time and a kept cell takes its typical delay. So
  any order between the precharge, phase, wordline and `ready_i` gates must hold with the
  assignments at zero delay.
- The wordline and `sae` enables must keep the clock in them. Without it, a held opening
  lets a cut write open its wordline after the fall, and its end then comes after `ready_i`.
- A cut write must not turn the clamp off unless the wordline is open. That holds whether
  the kick gate takes the enable before or after the driver.
- It must stay within 550 transistors. Each extra device also costs write energy.

A chain of about twelve inverters from the clock would not swallow a short high. We tried
it on the same branch (commit f0eef86, precharge on `busy` or `d3` itself): 568
transistors. The RTL run failed nothing. The slow, typical and fast netlists failed 0, 2 and
0 at seed 1, 0 at seed 2, and 0, 0 and 1 at seed 3. Every failure was the cut write's
kick race above. With the bound solved, what is left is the kick race and the budget: the
chain costs 18 devices beyond the 550 of the plan's budget for the sequencer, and it
toggles every cycle, which adds to the write energy, already over its limit. Nothing here
was merged. `short_clock_high` stays on the pending list with these trials recorded as its
first attempt.

### Ready after a write on the replicas' own precharge

A write holds `ready` low for 5.20 ns at ss against the 4.5 ns of its segment budget. The
replica column's `done` and the write-line replica's `wdone` fell only after the array's
precharge, since both replica bitlines took their precharge from `pch`. Commit 7b10ba5 (not
on main) puts the write-line replica's precharge device on `wen` low and the read
replica's on the wordline enable low. In `access` the write's `ready` then rose at 4.42 ns
at ss (2.77 ns at tt) and the read's at 4.62 ns at ss, the edges that time the wordline and
`sae` moved by 2 ps at most, `setup_hold`, `start` at ss, the flow passed, and both
checkerboards at ss (100 and 150 MHz) read every word right. The ready delay cell stayed: at ss the input latches settle
only 12 ps before an edge exactly at `ready` would close them. The logic bench's replica
model must then let `done` fall as the wordline enable closes (commit cd3e4c7), and with
that model seed 1 draws the short-clock case above: 14 failures on the slow netlist. The
change waits for the sequencer's mend, and `ready_after_write` stays on the pending list.

## Whole run with the block benches' largest steps

The whole `.ci/run` of commit 32986d7 (clean clone, empty HOME, nothing else on the
machine) took 38 min 24 s and 254 CPU minutes (252.4 user, 1.7 system), against 61 min 46 s
and 392 in the run of 53e1664. Core SIGNOFF PASS, the macro SIGNOFF OPEN with only
`write_energy` failing (2.898 pJ), 523 Python tests, 4 of 4 planted faults caught. Every
judged figure of `wm`, `dynamic`, `halfsel` and `model` moved by less than its last printed
digit in the README's table, or by one in it (the 0.95 V write margin mu/sigma 10.2 to 10.3,
the dynamic margin 89 to 90).

| Group | Runs | Minutes | Run of 53e1664 | Budget |
|---|---|---|---|---|
| Checkerboards | 7 | 115.7 | 150.4 | 70 |
| Mismatch benches (`wm`, `dynamic`, `sense`, `halfsel`, `read`, `model`) | 882 | 85.6 | 177.1 | 80 |
| Start, access sequences, `nbl`, `flip`, `disturb`, `leakage` | 33 | 41.1 | 50.0 | 35 |
| Planted faults' ngspice runs | 99 | 7.3 | 11.3 | 10 |
| Python tests, logic, flow and the rest | | 4.4 | 3.5 | 5 |
| Whole run | | 254 | 392 | 200 |

The four benches whose step was given fell by 76.6 of the 138 minutes (`wm` 59.9 to 16.8
minutes, `dynamic` 43.5 to 24.9, `model` 17.2 to 8.1, `halfsel` 11.7 to 5.9), part of it
the machine's. The unchanged benches ran 16 to 35% faster with the same iterations (52,442
at tt in both checkerboards), so on a machine as slow as in the run of 53e1664 the same
commit would take about 330 CPU minutes. The checkerboards stay the largest part and are not
within their budget (time points of the checkerboard, above).

## Whole run on two cores

CI may run on a submitting machine with 2 cores, where a run past 120 minutes does not land.
The whole `.ci/run` of commit 27eaa8f therefore ran under `taskset -c 0,1` on a clean clone
with an empty HOME, with nothing else running on the machine. signoff then ran two
simulations at a time. rc 0 in 107 min 36 s, with 207 CPU minutes (205.9 user, 1.5 system).
Core ended SIGNOFF PASS, and the macro ended SIGNOFF OPEN with only `write_energy` failing
(2.898 pJ). 523 tests passed, and 4 of 4 planted faults were caught (288 s).

| Group | Runs | Minutes | Run of 32986d7 (8 cores) | Budget |
|---|---|---|---|---|
| Checkerboards | 7 | 86.9 | 115.7 | 70 |
| Mismatch benches (`wm`, `dynamic`, `sense`, `halfsel`, `read`, `model`) | 882 | 76.7 | 85.6 | 80 |
| Start, access sequences, `nbl`, `flip`, `disturb`, `leakage` | 33 | 32.5 | 41.1 | 35 |
| Planted faults' ngspice runs | 99 | 6.9 | 7.3 | 10 |
| Python tests, logic, flow and the rest | | 4.5 | 4.4 | 5 |
| Whole run | | 207 | 254 | 200 |

Every figure of the README's results table came out as before, the checkerboards' write
energies among them (2.898 pJ at tt, 2.310 at ss, 3.706 at ff). The whole-macro decks'
shorter operating point (section above) accounts for part of the drop. We put the rest down to
running two simulations at a time instead of eight: each checkerboard took 674 to 831 s
here, against 914 to 1045 s in the run of 32986d7, and the trials above found the same deck
1.7 times as long with eight runs at a time as with three. The run stays within the 2-core limit
with 12 minutes to spare, but not within the 200 CPU minutes aimed at, and on a slower
machine it could pass 120 minutes. `ci_time` stays on the pending list.
