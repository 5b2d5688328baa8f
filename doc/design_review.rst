Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and a second set of cases came from a later reading of the plan. Each finding is
kept here with its failing case, the fix taken and the run or test that covers it. A
result of "not run" means the covering run does not exist yet, and its item stands in the
pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - Write driver and write mux followed the registered address until the next edge, so
       precharge fought the clamp (about 6 pJ a write) and the next read started from
       bitlines near 0.4 V.
     - fatal
     - The sequencer opens the write mux and driver only in a write phase (``wen``,
       ``wsel``), closed before precharge turns on. The read mux has its own phase
       (``rd``, ``rsel_b``).
     - ``checkerboard`` prints ``write_phase_to_precharge_ns`` and ``write_pj``. Result at
       tt in the Results table of the README. The same-column read after write at ss and
       fs is not run yet.
   * - 2
     - The depth formula left out the idle boost units, whose bottom plates at ``vdd`` load
       the node.
     - serious
     - Depth is VDD*k*Cu/(5*Cu + Cnode). Units of 2, 2 and 1 MIMs, a MIM ballast.
     - ``nbl`` at code 10 on ss and sf at both temperatures: 135.3 to 135.6 mV (ss), 134.5
       to 134.6 mV (sf), and every code on ff and fs. The node without boost units came out
       near 35 fF on sf, not 46 fF: the ballast is to be set after extraction.
   * - 3
     - The written cell pulls the boosted node back through its pass gate.
     - serious
     - Droop budgeted; the cell's charge is a small part of the node's.
     - ``nbl`` with the written cell flipping prints the peak and the level at wordline
       close (``close_mv``). With the wordline held off the same node reaches 188 mV on sf,
       so the cell and the mux in series cost about 29% of the depth, more than the 15%
       budgeted, still above the limit.
   * - 4
     - Clamp and kick both driven from ``done``, so the clamp returned kick charge.
     - serious
     - The kick is taken from the clamp's gate through a low-threshold inverter inside
       ``nbl_gen``.
     - ``nbl`` prints ``clamp_gate_at_kick_v``: 2 to 6 mV on ss and sf, the clamp is off
       at the kick. The clamp's charge during the kick is not printed yet.
   * - 5
     - ``done`` came while the zero-side bitline still held 40 to 80 mV.
     - serious
     - A write-line replica in ``replica`` gates the wordline enable (``wdone``).
     - ``checkerboard`` prints ``zero_side_at_clamp_off_mv``; ``nbl`` prints it for the
       slice alone (0.05 to 1.3 mV on ss and sf). The macro runs at ss -40 C, sf 85 C and
       ff 85 C are part of ``func_corners`` in CI.
   * - 6
     - At code 00 ``done`` still opened the clamp, so the zero side floated.
     - serious
     - At code 00 the sequencer holds ``clamp`` high for the whole access.
     - ``flip`` prints ``zero_side_max_mv`` between ``done`` and wordline close. At
       ``nbl_code = 0``: 9.9 mV on sf 85 C and 0.65 mV on ss -40 C, and the farthest cell
       flips 0.12 and 0.14 ns after its wordline (``signoff sim signoff/wakram.toml flip
       --corner sf --at nbl_code=0``, and ``--corner ss``). The checkerboard at code 00 is
       not run yet.
   * - 7
     - Symmetric bitcells and latches solved to their metastable point.
     - serious
     - Every bench sets bitcells, sense-amplifier latches and sequencer flop slaves by
       ``.ic`` from patterns in ``wakram/patterns.py``, and prints no figure when a
       storage pair differs by less than 0.8 VDD at its first or last point or the
       operating point fell back to a transient one.
     - ``leakage`` at ff 85 C reads 0.49 uA. ``tests/test_storage_deck.py`` runs a copy
       of the leakage deck without its ``.ic`` lines, which must print no figure.
   * - 8
     - A start element cleared in the low clock phase was released by the edge that
       clocks it; latches on ``done`` were untimed.
     - serious
     - Start flop set by the rising edge and cleared by the end of the access (``t3``); a
       watchdog flop on the falling edge; ``done`` clocks a flop of its own.
     - Structure built in ``rtl/sequencer.sv``. ``flow`` times recovery and removal at the
       start flop against ``clk`` with no exception (slack 2.10 and 0.89 ns at slow, 4.67
       and 0.36 ns at fast). ``logic`` draws the ``done`` delay from 0.2 to 2.4 ns and finds
       no failure.
   * - 9
     - The first plan's CI needed about 400 CPU minutes.
     - fatal
     - CPU table in the plan; ``wm`` is short; planted faults aim at ``nbl``.
     - One ss checkerboard with ``rusage``: 1991 s of CPU at reltol 3e-4 with KLU (at
       1e-3 the time step collapsed), so the 20-minute budget is missed. The whole CI on
       commit a3d8a6d took 38 min 3 s on 8 cores. Both are in the design notes; the
       2-core run is not made.
   * - 10
     - Boost unit of 1.14 um square is under the kit's minimum MIM area.
     - minor
     - Units are 1.15 um square.
     - ``signoff run signoff/core.toml``: DRC and LVS clean on the drawn core, whose
       boost and ballast units are 1.15 um squares.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covering run and result
   * - 1
     - With one word per row at select r mod 4, every checkerboard word is 0000 (then
       1111), so a dead column or row address bit still reads 32 words.
     - Every word starts from ``.ic`` data that is neither 0000 nor 1111, and
       ``words_ok`` is printed only when, at the end, the 16 addressed words hold the
       inverse and the other 48 their start data.
     - ``tests/test_post.py`` builds the end state of a stuck column bit and of a stuck
       row bit from the patterns and checks that no figure is printed.
   * - 2
     - No bench checks reading under mismatch, so a poor sense amplifier signs off.
     - A sense-amplifier offset bench under mismatch (``sense``, 40 samples at tt, ss and
       ff), bounded to the plan's sigma of 15 mV. It showed the case: the first cut read
       40 to 43 mV with a 43 mV pull toward the last decision. The output latch is now
       isolated and the latch devices larger. Read stability of a half-selected cell and
       the real swing at ``done`` under mismatch are not built.
     - ``sense``: 14.2 mV at ss, 17.2 mV at tt, 21.1 mV at ff. Unmet at tt and ff and
       listed, with the attempts in the design notes.
   * - 3
     - Read lines were never precharged, so a read started from the last read's swing.
     - A precharge and equaliser on each slice's read-line pair in ``column_mux``, on
       whenever the read phase is closed.
     - Built. A read after a read of opposite data at ss is not run yet.
   * - 4
     - A short clock high time lets the watchdog end a write before the cell flips.
     - The ports table states a minimum clock high time of 3.5 ns. The checkerboard keeps
       the clock high for at least that, so the 150 MHz rows run with it.
     - ``func_150mhz`` (stretch) at ss and sf in CI: 32 words at sf. At ss a write takes
       longer than the 6.67 ns period and every other access is skipped, so the row is
       missed there and listed (design notes, write cycle too long for 150 MHz at ss).
   * - 5
     - Codes 01 and 11 could be dead and the retention rows would still pass.
     - Above code 00, ``nbl`` also runs the next lower code and prints no depth unless it
       rose by half the ideal step. ``disturb`` prints no count unless its boosted
       bitlines reach 70% of the ideal depth of the code (a code short of one unit stays
       under it).
     - ``nbl`` on ss and sf: code 10 rose 55 to 58 mV over code 01 against a half step of
       41 mV; code 11 rose 26 to 27 mV against 21 mV. ``disturb``: 188 mV on ff and 197 mV
       on fs against 176 mV.

Review of the release order
---------------------------

The change of the write release order was reviewed before it was built, by the same method.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - With the clamp at t2 and the write phase closed one ``dlygate4sd1`` later, the
       clamp-and-kick path (0.58 ns from t2 to the kick release at ss) outlasts the delay
       cell (0.20 ns), so the kick is released 31 to 86 ps after the mux has closed, at
       every corner.
     - serious
     - The order was changed instead (finding 2): the driver is released with the clamp at
       t2, so the NBL node is off the bitline before the mux closes at t3, and the kick may
       release after it. No long delay cell is added. The clamp gate reaches 50% before
       the mux closes.
     - ``flip`` and ``disturb`` print the release edges and ``release_to_mux_off_ns``.
       Clamp on before mux off by 54 ps (ss), 34 ps (sf), 29 ps (fs, 85 C) and 21 ps
       (ff, 85 C); the kick release follows the mux by 67 to 154 ps, with the driver
       already off.
   * - 2
     - Closing the mux moves the bitline by its channel charge, so even a clamped line is
       pulled to -70 mV (ss) or -96 mV (ff, -40 C) and floats there until precharge.
     - serious
     - Driver first, mux one short delay cell later (t3), start flop cleared at t4. The
       bitline follows its write line up before the mux closes.
     - ``flip`` at ss and sf and ``disturb`` at ff and fs (85 C, code 11): lowest level
       after the wordline close from -126 to -150 mV before to -66 to -99 mV after, now a
       dip of about 50 ps, and +152 mV at the precharge edge on ff. Row
       ``released_bitline`` with the planted fault ``mux_closes_with_driver``.

Plan change A: double-tail sense amplifier
------------------------------------------

The change from the latch-first amplifier to a double-tail latch was reviewed before it was
built. The findings on this change, and what the built cell does about each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 3
     - With a 3 um by 0.13 um preamplifier tail the di nodes fall within about 50 ps of
       sae, before the latch tail is on, and the decision takes the wrong polarity in
       5 of 10 samples at tt and 8 of 10 at ff.
     - serious
     - Tail of 0.3 um by 0.5 um. At ff, 85 C the di nodes reach 0.4 V 640 ps after sae
       against 53 ps from sae to sae_b (660 and 83 ps at ss, -40 C). Both numbers stand
       beside the tail in the cell.
     - ``sense`` at tt, ss and ff, 40 samples each: every sample switches inside the sweep
       with the right polarity (the post script fails a sample that does not).
   * - 4
     - At a 1.32 V input level stage 1 gains too little, and the proposed 1 um stage 2
       gives 20.2 mV at ff over 20 samples.
     - serious
     - Stage 2 sized from a gate-by-gate sensitivity at ff: every latch and release device
       reaches the input about once over, so all are 4 um by 0.26 um.
     - ``sense`` at ff, 40 samples: 11.8 mV in both sweep directions. tt and ss are in
       the design notes (double-tail sense amplifier).
   * - 5
     - A 4 um input pair doubles the read lines' gate load, which the replica does not see,
       and cuts the swing at sae by 10 to 13%.
     - minor
     - The pair stays at 2 um by 0.26 um. A 4 um pair also raised the offset.
     - ``read`` prints the swing at sae with the built cell at ss and ff (design notes,
       read margin of the farthest cell).

Findings 1 and 2 of the same review concern the release order at the end of a write
(plan change B), which is not part of this change.

Cases of the mismatch work
--------------------------

Cases found in whole-macro runs before the read path, the dynamic write and the core were
closed over mismatch, each with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covering run and result
   * - 1
     - The kick lands 1.45 ns after the wordline at ss, -40 C, and the farthest cell has
       flipped 0.13 ns after the wordline, so the boost acts only in the last 0.6 ns of the
       pulse, and there it droops from -133 to -44 mV.
     - None yet. The droop is the flipped cell's pass gate and pull-down draining the line
       (7.5 fC of the charge), not a leak. The time margin is not short at 1.08 V, so the
       kick stays; moving it earlier is a proposal in the design notes that needs its own
       review.
     - ``dynamic`` under mismatch (40 samples): time margin mu/sigma 150 at ss -40 C and
       152 at sf 85 C, every cell flipped at wordline close, the same at code 00. The pulse
       sweep shows failures only at 0.8 V and below.
   * - 2
     - Floating bitlines lift about 60 mV above ``vdda`` when precharge releases, and the
       unselected side of the written column another 60 mV when the write mux opens, so an
       ideal bitline at ``vdda`` misjudges read stability.
     - The half-select bench keeps the real precharge release, mux and coupling.
     - ``halfsel`` at ff and fs, 85 C, 40 samples: lifts of 98 to 108 mV seen, least
       storage difference mu/sigma 224 and 232.
   * - 3
     - The write mux closed before the clamp returned and left the boosted bitline at
       -122 mV, floating, until precharge.
     - Driver and clamp released at t2, mux closed at t3, start flop cleared at t4 (review
       of the release order, above).
     - ``flip`` and ``disturb``: on the schematic core the bitline rose after a 50 ps dip,
       +91 mV (ss) to +158 mV (sf) at the precharge edge. On the extracted core see case 6.
       Row ``released_bitline`` with its planted fault.
   * - 4
     - The offset bench swept the input one way only, and the latch state biases the next
       decision.
     - The sweep runs up and back down and prints both switch points.
     - ``sense``, 40 samples: 7.8 and 7.8 mV at tt, 7.3 and 7.3 mV at ss, 11.8 mV at ff
       (rising, from the longer sweep).
   * - 5
     - A recorded random sequence stopped the transient at fs at 115 ns.
     - Sequence benches cap the step at 0.5 ns; the cause is not found (design notes).
     - ``fs_stop`` ran through with 21 of 21 reads right; ``random16`` is a CI row at fs.
   * - 6
     - On the extracted core the zero-side bitline was left at -127 mV (ss) and -101 mV (sf)
       at the precharge edge. The drawn write driver took 0.33 ns from ``wen`` to release
       its line, as long as the one delay cell before the write mux closed.
     - Wider release devices in the write driver (schematic and drawing), and two short
       delay cells from ``t2`` to ``t3``, which make precharge 0.20 ns later at ss.
     - ``flip`` on the extracted core: +340 mV (ss) and +386 mV (sf) at the precharge edge;
       ``disturb`` at code 11, 85 C: +527 mV (ff) and +464 mV (fs).

Cases of the logic bench, the model and the full array
------------------------------------------------------

Cases found while the sequencer got its Icarus bench and flow, the error model its bench,
and the macro its full-array run, each with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Covering run and result
   * - 1
     - A clock edge while an access still ran (as at 150 MHz on ss) started nothing, but the
       input registers took its address, data and write enable, so the running access spent
       its last phases on the next access's inputs.
     - The registers load only while ``accept = !busy & !t4`` is high; ``ready`` follows
       ``accept``.
     - ``logic`` drives edges during the access, after its watchdog edge and during the
       drain: 0 failures at the RTL and on the netlist at three Liberty corners.
   * - 2
     - ``ready`` rose when the start flop cleared, while that flop stays in reset until the
       delay chain has drained, so an edge soon after ``ready`` was lost.
     - ``ready`` waits for the drain (same change). At ss a write's ``ready`` now rises
       8.87 ns after the edge.
     - ``logic`` (back-to-back edges 0.6 ns after ``ready``); ``access`` at tt and ss.
   * - 3
     - With the first fix the start flop left reset as ``t4`` fell, about 0.24 ns (fast)
       before ``accept`` reached the register selects, so an edge in that gap started an
       access on the last access's inputs and ``ready`` pulsed.
     - ``accept`` has its own buffer, and the start flop's reset releases a delay cell
       after it.
     - ``logic``: 360 failures at the RTL before, 0 after. ``flip`` at ss still writes
       (+348 mV at the precharge edge).
   * - 4
     - From the kit flop models' unknown power-up state no input clears the start loop, so
       every output stays unknown in a four-state simulation.
     - None. The smallest fix is a power-on reset input, which the specification's pin
       list does not have.
     - ``reset``: 26 of 26 outputs unknown; listed in the pending list.
   * - 5
     - The planted pull-up fault crashed the model bench instead of failing its row: the
       nbl post refused a kick that reached no depth.
     - The model's command reads the nbl deck's raw depths, and a droop share of 0 is an
       input of the model.
     - The fault is caught by ``model_write_ss`` (write failure per cell from about 1e-53
       to nearly 1 at ss).
   * - 6
     - The full-array sequence at ss stopped at 663 ns, in its second read, with
       "timestep too small" at the supply node; a short copy of cycles 60 to 67 ran through
       on both the old and the new sequencer.
     - None; the cause is not found (design notes, full array).
     - ``make full-array`` on the final sequencer: 128 of 128 reads right at tt and at ss,
       with no stop. Which change moved the stop away is not known.
   * - 7
     - The trip sweep of ``wm`` and the model, a 20 ns ramp, flipped the cell 24 to 32 mV
       below its static trip point.
     - A DC sweep of the lone cell.
     - ``trip_lag``: 0.16 mV at tt, 0.28 mV at ss.

Second sequencer
----------------

The second sequencer was built on the reviewed plan. Its own review has three parts: the
five findings of the plan's review, the six cases of the review of the first sequencer's
build, and the findings of one fresh reading of the start loop chosen here (the access in
the clock's high phase, structure B), made before it was built. Each has its covering run;
the figures are from the runs named in the design notes (second sequencer) and from the
whole CI run named in the README.

Findings of the plan's review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - A kick early in the pulse opens the clamp while the cell flips, and the flipping cell
       lifts the floating node (about +30 mV); ``nbl_default`` passed by 5.7 mV at ss_cbcs.
     - serious
     - The clamp pin follows the write's wordline enable through two gates, and the NBL
       generator fires the kick from the clamp's gate, so the clamp is still on while the
       farthest cell flips. ``nbl`` and ``wm`` take the macro's new clamp and wordline
       edges.
     - ``flip`` at ss: the cell flips 0.124 ns after the wordline, the clamp is off at
       0.227 ns, the kick lands at 0.564 ns. ``nbl``: code 10 at 129.2 mV on sf, -40 C
       (least of ss and sf at both temperatures), 127.3 mV at ss_cbcs (``make
       crossings``); code 11 207.9 mV at fs, -40 C (CI run of 22859cd).
   * - 2
     - A clear held by the clock level is released by the edge that the start element
       must capture, which Icarus does not check.
     - fatal
     - Structure B. The start latch captures ``ready`` at the rising edge as data; its reset
       is the access's own end, asserted and released inside the high phase. No element is
       cleared by a clock level.
     - ``reset``: 0 of 26 outputs unknown. ``start`` from four power-up states at ss and
       ff: every case reached ``ready`` and read back right. The checkerboard prints the
       reset's release against both clock edges: at least 1.56 ns after the edge and
       2.69 ns before the next one (ff and ss at 150 MHz, CI run of 22859cd).
   * - 3
     - The first budget put ``ready`` at 3.3 ns at ss, which the kept blocks cannot meet.
     - serious
     - The timing table rebuilt from measured segments, ``ready`` budgeted at 4.5 ns.
     - ``access`` at ss and tt: ``ready`` 5.20 ns after a write at ss (8.86 before), 0.70 ns
       over the budget, split in the design notes. ``func_150mhz``: 32 words at ss and sf.
   * - 4
     - The budget's groups at their measured figures summed to 1.73 pJ.
     - serious
     - Input latches in place of flops and hold muxes; a committed per-group energy bench.
       The single kick chain for the four slices was not built, because the split puts
       the NBL generators' chains well under their 0.69 pJ.
     - ``energy`` at tt: 3.08 pJ for a write that switches every input (3.39 pJ on the first
       sequencer), the sequencer 1.61 pJ against 1.93. Checkerboard 2.90 pJ at tt (CI run
       of 22859cd). The row stays open.
   * - 5
     - 13 kit flops alone exceed a 400-device sequencer, and a smaller sequencer barely
       shortens a checkerboard.
     - moderate
     - 550 devices as the budget; the tolerance named as the larger lever for CI.
     - ``make build/sequencer.sp``: 542 devices. Checkerboard at tt: 1392 CPU seconds and
       80,884 Newton iterations at reltol 3e-4 (2150 to 2370 before); at 1e-3 every corner
       ran through with about 35% fewer iterations, and the checkerboard now runs there.

Cases of the first sequencer's build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - The assist did nothing in time: the kick landed at the wordline close, and the
       dynamic margin was the same at code 00 and 10.
     - serious
     - The kick at a fixed gate delay after the wordline, 0.56 ns after the rise at ss
       (1.61 ns before), 0.61 ns before the close.
     - ``dynamic`` at ss and sf, 40 samples (CI run of 32986d7): mu/sigma 104 and 90 at code 10, and the same
       to four digits at code 00, because a nominal cell flips 0.12 ns after the wordline,
       before the kick. The low-supply counts are in the design notes (the assist on the
       second sequencer's timing).
   * - 2
     - Write energy rose with each repair to 3.20 pJ.
     - serious
     - Second sequencer, per-group energy bench first.
     - As finding 4 above.
   * - 3
     - A write held ``ready`` low for 8.87 ns at ss; at 150 MHz every other access was
       ignored.
     - serious
     - Segment budgets; the access ends at the write's own end, not after a delay-cell
       chain.
     - ``access`` at ss: 5.20 ns. ``func_150mhz``: 32 words at ss and sf (CI run of
       22859cd).
   * - 4
     - No input cleared the start loop in a four-state simulation, and no transistor run
       showed the settling.
     - serious
     - A clock-level term in ``busy``; a transistor start from the worst states.
     - ``reset`` 0 unknown outputs; ``start`` 8 of 8 runs right at ss and ff.
   * - 5
     - CI took 66 to 94 minutes; ``make test`` failed on a fresh image for want of pytest.
     - moderate
     - The checkerboard saves only what it reads; the README opens its use with a
       two-command set-up; every deck prints its run time, and CI sums them.
     - CI run of 22859cd: 56 min 51 s, the checkerboards 821 to 990 CPU seconds each at
       reltol 1e-3. CI run of 53e1664: 61 min 46 s and 392 CPU minutes, the checkerboards
       1161 to 1382 s each. CI run of 32986d7, with the block benches' largest steps given:
       38 min 24 s and 254 CPU minutes. CI run of 27eaa8f on two of the eight cores
       (``taskset -c 0,1``), with the whole-macro operating point halved: 107 min 36 s and
       207 CPU minutes; 200 CPU minutes not met (pending list).
   * - 6
     - The dynamic rows carried one timing tuple typed by hand into fourteen rows.
     - moderate
     - ``scripts/edges.py`` writes the rows from ``flip`` and ``disturb`` runs into one
       generated file that the configuration includes.
     - ``tests/test_edges.py`` fails when the rows and the file disagree or the file is not
       what the script renders.

Reading of the start loop
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - ``sae`` ended two inverters after it rose, 0.3 to 0.4 ns, shorter than the
       amplifier needs, so no read would latch.
     - fatal
     - ``sae`` is held by two ``dlygate4sd3_1`` cells before the read ends; one cell left
       ``dout`` settling 15 to 40 ps before ``sae`` fell at tt and ss.
     - ``access`` at ss, tt and ff: every read right, ``dout`` settled 2.61, 1.75 and
       1.33 ns before ``ready``. ``read``: mu/sigma 19.8 at ss.
   * - 2
     - The kick cannot land 0.3 ns after the wordline with the clamp still on through the
       flip, since the generator's own path is about 0.4 ns.
     - serious
     - The kick budget moved to 0.55 ns and the close to 1.17 ns after the rise.
     - ``flip`` at ss (finding 1 above).
   * - 3
     - The write mux could close before the driver and clamp had let go, leaving the zero
       side below ground.
     - serious
     - The mux closes two inverter pairs after the driver's release, precharge three pairs
       later.
     - ``flip`` at ss: driver off 1.016, clamp on 1.255, mux off 1.426 ns after the rise;
       ``released_bitline`` +316 mV at ss and +363 mV at sf. The planted fault
       ``mux_closes_with_driver`` gives -29.4 mV at ss.
   * - 4
     - An edge just after ``ready`` could start an access while the input latches were
       still taking the new inputs.
     - serious
     - ``ready`` and the start latch's input come a delay cell after ``ready_i``.
     - ``logic`` sweeps edges 0 to 0.6 ns after ``ready``: 0 failures at the RTL and at the
       slow, typical and fast netlists.
   * - 5
     - The write-end chain, started in a read, could reset the start latch after ``ready``.
     - moderate
     - The chain starts from the write's wordline enable only, and its end is in
       ``ready_i``.
     - ``logic`` (cut reads followed by writes): 0 failures.
   * - 6
     - A read whose ``done`` never comes ends at the clock fall with the old ``dout``.
     - minor
     - None: the least clock high time covers ``done`` at ss; the datasheet states it.
     - ``logic`` with blocked ``done``: the access ends and the next one runs.
   * - 7
     - The device count was near 550 before the fixes.
     - minor
     - The read selects' gates drive their pins themselves.
     - 542 devices.
