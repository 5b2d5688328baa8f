// Self-checking bench of the sequencer against a behavioural replica column.
`timescale 1ns / 1ps

module sequencer_tb;

  parameter int ACCESSES = 600;
  parameter real LOW_NS = 1.0;          // least clock low time before an edge that may start
  parameter real IGNORED_LOW_NS = 0.5;  // least low time before an edge while ready is low
  parameter real SHORT_NS = 0.5;        // shortest high phase, which cuts the access

  logic       clk = 1'b0;
  logic [5:0] addr = '0;
  logic [3:0] din = '0;
  logic       we = 1'b0;
  logic [1:0] nbl = 2'b10;
  logic       done_blocked = 1'b0;

  wire        done, wdone;
  wire  [3:0] row, wsel, rsel_b, dq;
  wire        wl_en, pch, wen, rd, sae, clamp, ready;
  wire  [2:0] kick_en;

  sequencer dut (
    .clk(clk), .addr(addr), .din(din), .we(we), .nbl(nbl), .done(done), .wdone(wdone),
    .row(row), .wl_en(wl_en), .pch(pch), .wen(wen), .wsel(wsel), .rd(rd), .rsel_b(rsel_b),
    .sae(sae), .dq(dq), .clamp(clamp), .kick_en(kick_en), .ready(ready)
  );

  array_model array (
    .wl_en(wl_en), .pch(pch), .wen(wen), .done_blocked(done_blocked), .done(done), .wdone(wdone)
  );

  // CELL DELAYS
  string sdf_file;
  initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

  int seed = 7;
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 10000) / 10000.0;
  endfunction

  // START LATCH PINS
  wire clear_b = dut.start_latch.RESET_B;
  wire start_d = dut.start_latch.D;

  // EDGE STATE
  typedef enum {MUST_START, MAY_START, NO_START} edge_kind_t;

  bit         checking = 0;
  edge_kind_t edge_kind = NO_START;
  bit         edge_started = 0;
  bit         edge_sweep = 0;
  bit         edge_after_cut = 0;
  bit         latches_closed = 0;
  bit         latches_took_pins = 0;
  realtime    t_edge = 0;
  realtime    t_low = 0;
  realtime    t_ready = 0;
  realtime    t_drained = 0;
  realtime    t_clear_release = -10;
  logic [12:0] edge_pins;

  // ACCESS STATE
  bit         running = 0;
  bit         phases_open = 0;
  bit         last_cut = 0;
  logic       last_we = 1'b0;
  logic       expect_we;
  logic [5:0] expect_addr;
  logic [3:0] expect_din;
  logic [1:0] expect_nbl;
  realtime    t_start, t_fall, t_stop, t_wen, t_wdone, t_done, t_wl_rise, t_wen_fall;
  int         wl_rises, wen_rises, pch_rises, clamp_falls, sae_rises, ready_falls;

  // COVERAGE
  int started = 0;
  int ended = 0;
  int must_edges = 0;
  int ignored_drain = 0;
  int ignored_end = 0;
  int clear_edges = 0;
  int sweep_started = 0;
  int sweep_ignored = 0;
  int cut_reads = 0;
  int cut_writes = 0;
  int writes_after_cut_read = 0;
  int writes_after_cut_write = 0;
  int back_to_back = 0;
  realtime least_release_to_edge = 1000;
  realtime latest_settle = 0;
  realtime t_registered = 0;
  int writes_by_code [4] = '{0, 0, 0, 0};

  function automatic int open_selects(input logic [3:0] selects);
    int count = 0;
    for (int s = 0; s < 4; s++) count += selects[s] === 1'b1;
    return count;
  endfunction

  function automatic logic [2:0] kick_code(input logic [1:0] code);
    return {code == 2'b11, code[1], code != 2'b00};
  endfunction

  function automatic bit any_phase_open();
    return wl_en !== 1'b0 || wen !== 1'b0 || wsel !== 4'b0000 || rd !== 1'b0
           || rsel_b !== 4'b1111 || sae !== 1'b0 || clamp !== 1'b1;
  endfunction

  function automatic bit chains_drained();
    return dut.d1 === 1'b0 && dut.d2 === 1'b0 && dut.d3 === 1'b0 && dut.kick === 1'b0
           && dut.hold_end === 1'b0 && dut.sae_mid === 1'b0 && dut.sae_end === 1'b0;
  endfunction

  function automatic bit registered_as_expected();
    return dut.registered === {expect_nbl, expect_we, expect_din, expect_addr}
           && row === expect_addr[5:2] && dq === expect_din && kick_en === kick_code(expect_nbl);
  endfunction

  // EDGES
  // An edge must start an access once ready has been high for 0.6 ns, may start one before
  // that, and must start none while ready is low.
  always @(posedge clk) if (checking) begin
    check(ready === 1'b0 || ready === 1'b1, "ready unknown at a clock edge");
    t_edge = $realtime;
    edge_started = 0;
    latches_closed = 0;
    edge_pins = {nbl, we, din, addr};
    if (ready === 1'b1 && $realtime - t_ready > 0.599) begin
      edge_kind = MUST_START;
      must_edges++;
    end else if (ready === 1'b1) begin
      edge_kind = MAY_START;
    end else begin
      edge_kind = NO_START;
      if (dut.d1 === 1'b1 || dut.d3 === 1'b1) ignored_drain++;
      else ignored_end++;
    end

    // The start latch's reset must have been released at least 0.2 ns before an edge that
    // finds its D high, or the latch may not capture.
    if (start_d === 1'b1) begin
      if ($realtime - t_clear_release < least_release_to_edge)
        least_release_to_edge = $realtime - t_clear_release;
      check(clear_b === 1'b1, "rising edge with the start latch in reset and its D high");
      check($realtime - t_clear_release > 0.2, "start latch reset released within 0.2 ns before an edge with D high");
    end
  end

  always @(negedge clk) if (checking) begin
    if (edge_kind == MUST_START)
      check(edge_started, "edge after ready was not accepted");
    if (running && t_fall < t_start) t_fall = $realtime;
  end

  always @(posedge clear_b) if (checking) t_clear_release = $realtime;
  always @(negedge clear_b) if (checking && running) t_stop = $realtime;

  // INPUT LATCHES AT THE EDGE
  // Icarus lets a latch output settle after its enable has fallen, which silicon need not do,
  // so an access may start only if the latches held the pins when they closed. busy can rise
  // before or after the close.
  task automatic check_latches_took_pins();
    check(latches_took_pins, $sformatf("input latches closed before taking the pins, edge %0.2f ns after ready",
                                       t_edge - t_ready));
  endtask

  always @(negedge dut.latch_open) if (checking && clk === 1'b1) begin
    latches_closed = 1;
    latches_took_pins = dut.registered === edge_pins;
    if (edge_started) check_latches_took_pins();
  end

  // START OF ACCESS
  always @(posedge dut.busy) if (checking) begin
    if (latches_closed) check_latches_took_pins();
    check(edge_kind != NO_START, "edge while ready was low started an access");
    check(!edge_started, "one edge started two accesses");
    check(!running, "access started while the last one still ran");
    check(clk === 1'b1 && $realtime - t_edge < 1.0, "access started away from a rising edge");
    edge_started = 1;
    running = 1;
    started++;
    if (edge_sweep) sweep_started++;
    if (edge_after_cut && edge_pins[10]) begin
      if (last_we) writes_after_cut_write++;
      else writes_after_cut_read++;
    end
    {expect_nbl, expect_we, expect_din, expect_addr} = edge_pins;
    if (expect_we) writes_by_code[expect_nbl]++;
    t_start = $realtime;
    t_fall = -1;
    t_stop = -1;
    t_wen = -1;
    t_wdone = -1;
    t_done = -1;
    t_wl_rise = -1;
    t_wen_fall = -1;
    wl_rises = 0;
    wen_rises = 0;
    pch_rises = 0;
    clamp_falls = 0;
    sae_rises = 0;
    ready_falls = 0;
  end

  always @(posedge dut.d1) if (checking && running) begin
    phases_open = 1;
    if (t_registered - t_edge > latest_settle) latest_settle = t_registered - t_edge;
    check(registered_as_expected(), "phases opened on inputs that are not those at the edge");
  end

  always @(posedge done) if (checking) t_done = $realtime;
  always @(posedge wdone) if (checking) t_wdone = $realtime;

  // PRECHARGE
  always @(posedge pch) if (checking) begin
    pch_rises++;
    check(running && pch_rises == 1, "precharge turned off with no accepted edge");
  end

  always @(negedge pch) if (checking) begin
    check(wl_en === 1'b0, "precharge on with the wordline open");
    check(wen === 1'b0 && wsel === 4'b0000, "precharge on with the write phase open");
    check(rd === 1'b0 && rsel_b === 4'b1111, "precharge on with the read phase open");
    check(clamp === 1'b1 && sae === 1'b0, "precharge on with the clamp off or sae high");
  end

  // WRITE PHASE
  always @(posedge wen) if (checking) begin
    wen_rises++;
    t_wen = $realtime;
    check(running && expect_we === 1'b1 && wen_rises == 1, "write phase outside a write");
    check(pch === 1'b1, "write phase opened with precharge on");
  end

  always @(negedge wen) if (checking) begin
    t_wen_fall = $realtime;
    check(wl_en === 1'b0, "write driver released with the wordline open");
  end

  always @(wsel) if (checking) begin
    check(open_selects(wsel) <= 1, "two write mux selects at once");
    if (wsel !== 4'b0000) begin
      check(running && expect_we === 1'b1 && pch === 1'b1, "write mux open outside a write or with precharge on");
      check(wsel === 4'b0001 << expect_addr[1:0], "write mux select is not the registered column");
    end else if (running && expect_we) begin
      check(wen === 1'b0 && t_wen_fall > t_start, "write mux closed before the driver released");
      check(clamp === 1'b1, "write mux closed with the clamp off");
    end
  end

  // WORDLINE
  always @(posedge wl_en) if (checking) begin
    wl_rises++;
    t_wl_rise = $realtime;
    check(running && wl_rises == 1, "second wordline pulse in one access");
    check(pch === 1'b1, "wordline opened with precharge on");
    check(row === expect_addr[5:2], "wordline opened on a row that is not the registered one");
    if (expect_we === 1'b1)
      check(wdone === 1'b1 && t_wdone > t_wen && t_wen > t_start, "wordline opened before wdone");
  end

  // NBL CLAMP AND KICK
  always @(negedge clamp) if (checking) begin
    clamp_falls++;
    check(running && expect_we === 1'b1 && expect_nbl !== 2'b00, "clamp off outside a write with the assist on");
    check(clamp_falls == 1, "second kick in one access");
    check(t_wl_rise > t_start, "clamp off before the wordline rose");
    check(wl_en === 1'b1 && wen === 1'b1, "kick with the wordline or the write phase closed");
    check(kick_en === kick_code(expect_nbl), "kick units are not the registered code");
  end

  always @(posedge clamp) if (checking && running)
    check(wl_en === 1'b0, "clamp returned with the wordline open");

  // READ PHASE
  always @(posedge rd) if (checking)
    check(running && expect_we === 1'b0 && pch === 1'b1, "read phase outside a read or with precharge on");

  always @(rsel_b) if (checking && rsel_b !== 4'b1111) begin
    check(open_selects(rsel_b ^ 4'b1111) == 1, "two read mux selects at once");
    check(rsel_b === ~(4'b0001 << expect_addr[1:0]), "read mux select is not the registered column");
    check(running && expect_we === 1'b0 && pch === 1'b1, "read mux open outside a read or with precharge on");
  end

  always @(posedge sae) if (checking) begin
    sae_rises++;
    check(running && expect_we === 1'b0 && sae_rises == 1, "sense enable outside a read");
    check(done === 1'b1 && t_done > t_start, "sense enable before done");
    check(rd === 1'b1, "sense enable with the read phase closed");
  end

  // REGISTERED INPUTS
  // They may settle after the edge until the first phase opens, and never move after it
  // until the access has ended.
  always @(dut.registered or row or dq or kick_en) if (checking) begin
    t_registered = $realtime;
    check(!phases_open, "registered inputs moved during the access");
  end

  // END OF ACCESS
  // The access ends when ready_i rises, once every chain has drained; the input latches may
  // open from then on.
  always @(posedge dut.ready_i) t_drained = $realtime;

  always @(posedge dut.ready_i) if (checking && running) begin
    check(chains_drained(), "access ended before its chains drained");
    check(registered_as_expected(), "registered inputs changed during the access");
    check(pch_rises == 1, "accepted edge started no access");
    last_cut = t_fall > t_start && (t_stop < t_start || t_stop > t_fall);
    last_we = expect_we;
    if (!last_cut) begin
      check(wl_rises == 1, "access opened no wordline");
      if (expect_we) check(clamp_falls == (expect_nbl != 2'b00), "write kicked wrongly for its code");
      else check(sae_rises == 1, "read gave no sense enable");
    end else if (expect_we) begin
      cut_writes++;
    end else if (t_done < t_start || t_done > t_fall) begin
      cut_reads++;
    end
    running = 0;
    phases_open = 0;
    ended++;
  end

  // READY
  always @(negedge ready) if (checking) begin
    ready_falls++;
    check(running && ready_falls == 1, "ready fell with no access started");
  end

  always @(posedge ready) if (checking) begin
    check(!running && chains_drained() && clear_b === 1'b1, "ready with the access still running");
    check(!any_phase_open() && pch === 1'b0, "ready with a phase still open");
    check(done === 1'b0 && wdone === 1'b0, "ready before the replicas were precharged");
    t_ready = $realtime;
  end

  always @(ready) if (checking) check(ready !== 1'bx && ready !== 1'bz, "ready unknown");

  // STIMULUS
  task automatic random_inputs();
    addr = $random(seed);
    din = $random(seed);
    we = $random(seed);
    nbl = $random(seed);
  endtask

  task automatic wait_for(input bit level, input real limit_ns);
    fork
      wait (ready === level);
      #(limit_ns);
    join_any
    disable fork;
  endtask

  task automatic lower_clock();
    clk = 1'b0;
    t_low = $realtime;
  endtask

  // A late edge may come after a shorter low phase only while ready is low: the start latch
  // has dropped armed by then, but the input latches may not yet have taken the inputs.
  task automatic pulse_clock(input real high_ns);
    if ($realtime - t_low < IGNORED_LOW_NS) #(IGNORED_LOW_NS - ($realtime - t_low));
    if (ready !== 1'b0 && $realtime - t_low < LOW_NS) #(LOW_NS - ($realtime - t_low));
    clk = 1'b1;
    #(high_ns) lower_clock();
  endtask

  initial begin
    real high_ns, gap_ns;
    realtime t_inputs, t_next;
    int late_edge;
    bit short_high, end_at_stop, sweep, after_cut;

    // The clock low and idle inputs settle every latch from the kit models' unknown state.
    #25;
    check(ready === 1'b1, "not ready after the start procedure");
    checking = 1;

    for (int n = 0; n < ACCESSES; n++) begin
      short_high = n % 6 == 2 || n % 5 == 4;
      end_at_stop = n % 9 == 4 || n % 10 == 9;
      done_blocked = n % 13 == 5;
      late_edge = n % 5 == 4 ? 0 : $unsigned($random(seed)) % 4;

      fork
        wait (!running);
        #50;
      join_any
      disable fork;
      after_cut = last_cut && n % 2 == 1;
      sweep = !after_cut && n % 5 == 0 && ready === 1'b0;

      // A sweep edge keeps the inputs set at the last edge's hold time, while ready was low.
      // Otherwise they change here, at least 0.6 ns before the edge.
      t_inputs = $realtime;
      if (!sweep) begin
        random_inputs();
        nbl = n % 4;
        if (after_cut) we = 1'b1;
      end

      wait_for(1'b1, 50);
      check(ready === 1'b1, "access never ended");
      if (sweep && n % 10 == 0) begin
        // Right after ready, behind an access whose clock fell as it stopped, so that the
        // start latch's reset is often the last term to release.
        t_next = t_ready + 0.01 * ((n / 10) % 8);
      end else if (sweep) begin
        // 0 to 0.6 ns after ready, in 10 ps steps
        t_next = t_ready + 0.01 * ((n / 10) % 61);
      end else begin
        gap_ns = after_cut || n % 4 == 1 ? 0.6 : uniform(0.6, 4.0);
        if (after_cut || n % 4 == 1) back_to_back++;
        t_next = t_ready + gap_ns;
        if (t_next < t_inputs + 0.6) t_next = t_inputs + 0.6;
      end
      // A sweep edge needs the clock low from before the drain ended, so that ready_i, not
      // the clock, opened the input latches.
      if (sweep && (t_low > t_drained || t_next < t_low + IGNORED_LOW_NS)) sweep = 0;
      if (!sweep && t_next < t_low + LOW_NS) t_next = t_low + LOW_NS;
      if (t_next > $realtime) #(t_next - $realtime);

      edge_sweep = sweep;
      edge_after_cut = after_cut;
      if (sweep) begin
        fork
          begin
            #0.5;
            if (!edge_started) sweep_ignored++;
          end
        join_none
      end

      // HIGH PHASE
      high_ns = short_high ? uniform(SHORT_NS, 3.0) : uniform(3.5, 6.0);
      clk = 1'b1;
      if (end_at_stop) begin
        fork
          wait (clear_b === 1'b0);
          #6;
        join_any
        disable fork;
        #(uniform(0.0, 0.3));
      end else if (high_ns >= 1.0) begin
        #1 random_inputs();
        #(high_ns - 1);
      end else begin
        #(high_ns);
      end
      lower_clock();
      if (!end_at_stop && high_ns < 1.0) #(1.0 - high_ns) random_inputs();
      if (end_at_stop) random_inputs();

      // LATE EDGES
      // While the phases close, once the chains have drained, and just after the start
      // latch's reset is released with the clock low.
      if (late_edge == 1 && ready === 1'b0) begin
        #(uniform(IGNORED_LOW_NS, LOW_NS + 0.2));
        if (ready === 1'b0) pulse_clock(1.0);
      end else if (late_edge == 2 && ready === 1'b0) begin
        fork
          wait (dut.ready_i === 1'b1);
          #50;
        join_any
        disable fork;
        #(uniform(0.0, 0.3));
        pulse_clock(1.0);
      end else if (late_edge == 3 && end_at_stop && clear_b === 1'b0) begin
        fork
          wait (clear_b === 1'b1);
          #50;
        join_any
        disable fork;
        #(uniform(0.0, 0.3));
        clear_edges++;
        pulse_clock(1.0);
      end
    end
    wait_for(1'b1, 50);
    #20;

    // COVERAGE
    check(started == ended && must_edges <= started, "accesses started and ended differ");
    check(ignored_drain + ignored_end > 10, "too few edges while an access drained");
    check(clear_edges > 5, "too few edges just after the start latch's reset was released");
    check(cut_reads > 5 && cut_writes > 5, "too few accesses cut by the clock");
    check(writes_after_cut_read > 5 && writes_after_cut_write > 5, "too few writes after a cut access");
    check(sweep_started + sweep_ignored > 30, "too few edges swept after ready");
    check(back_to_back > 5, "too few back-to-back accesses");
    foreach (writes_by_code[code]) check(writes_by_code[code] > 5, "too few writes at one NBL code");

    $display("accesses = %0d", started);
    $display("edges_after_ready = %0d", must_edges);
    $display("ignored_edges_drain = %0d", ignored_drain);
    $display("ignored_edges_drain_end = %0d", ignored_end);
    $display("edges_after_clear_release = %0d", clear_edges);
    $display("sweep_edges_started = %0d", sweep_started);
    $display("sweep_edges_ignored = %0d", sweep_ignored);
    $display("cut_reads = %0d", cut_reads);
    $display("cut_writes = %0d", cut_writes);
    $display("writes_after_cut_read = %0d", writes_after_cut_read);
    $display("writes_after_cut_write = %0d", writes_after_cut_write);
    $display("least_clear_release_to_edge_ps = %0d", $rtoi(1000 * least_release_to_edge));
    $display("latest_register_settling_after_edge_ps = %0d", $rtoi(1000 * latest_settle));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
