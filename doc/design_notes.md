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
in 1.3 ns at tt instead of 1.8 ns. Run: `signoff sim build/dev.toml dev2 --corner tt`, a
2.4-cycle copy of the checkerboard (scratch, not committed).

## Whole-macro time points

Two cycles of the macro at tt took 1227 time points at reltol 1e-4 and 413 at the default
1e-3, with the same waveforms to the eye and the same stored data. The whole-macro benches
set reltol=1e-3 in `benches/macro.inc` so that the checkerboard stays near its CPU budget.

## Operating point of the whole macro at ff

At ff, 85 C, 1.32 V the operating point of the disturb bench failed dynamic gmin stepping
and sat in true gmin stepping for more than 13 CPU minutes. Cause: the `.ic` lines also set
the master latch of each sequencer flop, against its own input, because the clock is low at
the start and the master is transparent. Fix: only the slave latch (net5, net2, net1) is
set. The operating point then took 85 s with dynamic gmin stepping.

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

## A planted fault that made the design better

The first planted fault moved the kick inverter to the clamp pin. It made the NBL deeper
(see above), so `nbl_default` could not catch it. The planted fault is now a ballast entered
with twice its length, which `nbl` on ss reads as 105 mV at code 10.
