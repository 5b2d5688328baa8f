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

## Write-margin sweep left in the wrong state

The write-margin bench first swept the bitline with `.dc`. In 66 of 80 mismatch samples at ss
the swept cell started at the other state or at its metastable point. Cause: the deck's DC
operating point needs gmin stepping because of the slice around it, and stepping drops the
cell's `.nodeset`; alone, the same cell kept its nodeset. Fix: the sweep is a 20 ns ramp of
the bitline inside the transient, with the cell set by `.ic`. The cell settles in tens of
picoseconds, so the ramp lags a static sweep by under 2 mV. Run: `signoff sim
signoff/wakram.toml wm --corner ss`, mu/sigma 13.1 at -40 C.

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
