// Self-checking bench of the sequencer against a behavioural replica column.
`timescale 1ns / 1ps

module sequencer_tb;

  parameter int ACCESSES = 400;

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

  // ACCESS STATE
  bit         checking = 0;
  bit         running = 0;
  logic       expect_we;
  logic [5:0] expect_addr;
  logic [3:0] expect_din;
  logic [1:0] expect_nbl;
  int         started = 0;
  int         accepted = 0;
  int         ignored_busy = 0;
  int         ignored_drain = 0;
  int         ignored_end = 0;
  int         watchdog_ends = 0;
  int         writes_by_code [4] = '{0, 0, 0, 0};
  int         back_to_back = 0;
  realtime    t_ready = 0;
  realtime    t_edge, t_fall, t_wen, t_wdone, t_wl_rise, t_wl_fall, t_done, t_wen_fall;
  int         wl_rises, wen_rises, pch_rises, clamp_falls;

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

  // The access's own done or, with none, its falling clock edge.
  function automatic bit ended_by_done_or_watchdog();
    return (t_done > t_edge && t_done < $realtime) || (t_fall > t_edge && t_fall < $realtime);
  endfunction

  // EDGES
  // An edge counts as accepted once ready has been high for the datasheet's 0.6 ns. The
  // bench never places one closer.
  always @(posedge clk) if (checking) begin
    check(ready !== 1'b1 || $realtime - t_ready > 0.599, "bench edge too soon after ready");
    if (ready === 1'b1) begin
      accepted++;
      running = 1;
      expect_we = we;
      expect_addr = addr;
      expect_din = din;
      expect_nbl = nbl;
      t_edge = $realtime;
      t_fall = -1;
      t_wen = -1;
      t_wdone = -1;
      t_wl_rise = -1;
      t_wl_fall = -1;
      t_done = -1;
      t_wen_fall = -1;
      wl_rises = 0;
      wen_rises = 0;
      pch_rises = 0;
      clamp_falls = 0;
      if (we) writes_by_code[nbl]++;
    end else begin
      check(ready === 1'b0, "ready unknown at a clock edge");
      if (dut.busy === 1'b1) ignored_busy++;
      else ignored_drain++;
    end
  end

  always @(negedge clk) if (checking && running && t_fall < t_edge) t_fall = $realtime;

  always @(posedge done) if (checking) begin
    t_done = $realtime;
    check(dut.busy === 1'b1, "done came while the done flop was still in reset");
  end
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
    check(clamp === 1'b1, "precharge on with the clamp off");
  end

  // WRITE PHASE
  always @(posedge wen) if (checking) begin
    wen_rises++;
    t_wen = $realtime;
    check(expect_we === 1'b1 && wen_rises == 1, "write phase outside a write");
    check(pch === 1'b1, "write phase opened with precharge on");
  end

  always @(negedge wen) if (checking) begin
    t_wen_fall = $realtime;
    check(wl_en === 1'b0, "write driver released with the wordline open");
  end

  always @(wsel) if (checking) begin
    check(open_selects(wsel) <= 1, "two write mux selects at once");
    if (wsel !== 4'b0000) begin
      check(expect_we === 1'b1 && pch === 1'b1, "write mux open outside a write or with precharge on");
      check(wsel === 4'b0001 << expect_addr[1:0], "write mux select is not the registered column");
    end else if (running && expect_we) begin
      check(wen === 1'b0 && t_wen_fall > t_edge, "write mux closed before the driver released");
    end
  end

  // WORDLINE
  always @(posedge wl_en) if (checking) begin
    wl_rises++;
    t_wl_rise = $realtime;
    check(wl_rises == 1, "second wordline pulse in one access");
    check(pch === 1'b1, "wordline opened with precharge on");
    check(row === expect_addr[5:2], "wordline opened on a row that is not the registered one");
    if (expect_we === 1'b1)
      check(wdone === 1'b1 && t_wdone > t_wen && t_wen > t_edge, "wordline opened before wdone");
  end

  always @(negedge wl_en) if (checking) t_wl_fall = $realtime;

  // NBL CLAMP AND KICK
  always @(negedge clamp) if (checking) begin
    clamp_falls++;
    check(expect_we === 1'b1 && expect_nbl !== 2'b00, "clamp off outside a write with the assist on");
    check(clamp_falls == 1, "second kick in one access");
    check(ended_by_done_or_watchdog(), "clamp off before done");
    check(wl_en === 1'b1 && wen === 1'b1, "kick with the wordline or the write phase closed");
    check(kick_en === kick_code(expect_nbl), "kick units are not the registered code");
  end

  always @(posedge clamp) if (checking && running) begin
    check(wl_en === 1'b0, "clamp returned with the wordline open");
  end

  // READ PHASE
  always @(posedge rd) if (checking) begin
    check(expect_we === 1'b0 && pch === 1'b1, "read phase outside a read or with precharge on");
  end

  always @(rsel_b) if (checking && rsel_b !== 4'b1111) begin
    check(open_selects(rsel_b ^ 4'b1111) == 1, "two read mux selects at once");
    check(rsel_b === ~(4'b0001 << expect_addr[1:0]), "read mux select is not the registered column");
    check(expect_we === 1'b0 && pch === 1'b1, "read mux open outside a read or with precharge on");
  end

  always @(posedge sae) if (checking) begin
    check(expect_we === 1'b0, "sense enable in a write");
    check(ended_by_done_or_watchdog(), "sense enable before done");
    check(rd === 1'b1 || t_done < 0, "sense enable with the read phase closed");
  end

  // REGISTERED OUTPUTS
  // They may move only at an accepted edge, before any phase opens.
  always @(row or dq or kick_en) if (checking) begin
    check(!any_phase_open(), "registered output moved while a phase is open");
    check(!running || $realtime - t_edge < 1.5, "registered output moved after the access began");
  end

  // END OF ACCESS
  // The access ends when accept rises inside, once the delay chain has drained; the input
  // registers may load again from then on.
  always @(posedge dut.accept) if (checking && running) begin
    check(!any_phase_open() && pch === 1'b0, "access ended with a phase still open");
    check(row === expect_addr[5:2] && dq === expect_din && kick_en === kick_code(expect_nbl),
          "registered inputs changed during the access");
    check(pch_rises == 1, "accepted edge started no access");
    check(wl_rises == 1, "access opened no wordline");
    check(dut.t4 === 1'b0 && dut.done_any === 1'b0, "access ended before the delay chain drained");
    if (t_done < t_edge) watchdog_ends++;
    running = 0;
    started++;
  end

  always @(posedge ready) if (checking) begin
    check(!running && !any_phase_open() && pch === 1'b0, "ready with the access still running");
    t_ready = $realtime;
  end

  always @(ready) if (checking) check(ready !== 1'bx && ready !== 1'bz, "ready unknown");

  // STIMULUS
  task automatic random_inputs();
    addr = $random(seed);
    din = $random(seed);
    we = $random(seed);
  endtask

  task automatic wait_ready(input real limit_ns);
    realtime start = $realtime;
    while (ready !== 1'b1 && $realtime - start < limit_ns) #0.01;
    check(ready === 1'b1, "access never ended");
  endtask

  initial begin
    real high_ns, gap_ns;
    int late_edge;

    // The start flop is held in reset at first, as the macro benches set it by .ic; the
    // reset test covers the unknown power-up state.
    force dut.busy_flop.RESET_B = 1'b0;
    #5 release dut.busy_flop.RESET_B;
    #20;
    check(ready === 1'b1, "not ready after the start procedure");
    checking = 1;

    for (int n = 0; n < ACCESSES; n++) begin
      random_inputs();
      nbl = n % 4;
      done_blocked = n % 13 == 5;
      late_edge = $unsigned($random(seed)) % 4;
      high_ns = uniform(3.5, 6.0);
      wait_ready(50);
      gap_ns = n % 4 == 1 ? 0.6 : uniform(0.6, 4.0);
      if (gap_ns == 0.6) back_to_back++;
      #(gap_ns);
      clk = 1'b1;
      #1;
      random_inputs();
      nbl = $random(seed);
      #(high_ns - 1);
      clk = 1'b0;

      // An edge that comes while the access runs or its chain drains.
      if (late_edge == 1 && ready === 1'b0) begin
        #0.5;
        if (ready === 1'b0 && dut.busy === 1'b1) begin
          clk = 1'b1;
          #1 clk = 1'b0;
        end
      end else if (late_edge == 3 && ready === 1'b0) begin
        wait (dut.t4 === 1'b0 || ready === 1'b1);
        #(uniform(0.0, 0.1));
        if (ready === 1'b0) begin
          ignored_end++;
          clk = 1'b1;
          #1 clk = 1'b0;
        end
      end else if (late_edge == 2 && ready === 1'b0) begin
        wait (dut.busy === 1'b0 || ready === 1'b1);
        #0.05;
        if (ready === 1'b0) begin
          clk = 1'b1;
          #1 clk = 1'b0;
        end
      end
    end
    wait_ready(50);
    #20;

    // COVERAGE
    check(started == accepted && accepted == ACCESSES, "accepted edges and accesses differ");
    check(ignored_busy > 5 && ignored_drain > 5, "too few edges while an access ran");
    check(ignored_end > 5, "too few edges at the end of the drain");
    check(watchdog_ends > 5, "too few accesses ended by the watchdog");
    check(back_to_back > 5, "too few back-to-back accesses");
    foreach (writes_by_code[code]) check(writes_by_code[code] > 5, "too few writes at one NBL code");

    $display("accesses = %0d", started);
    $display("ignored_edges_busy = %0d", ignored_busy);
    $display("ignored_edges_drain = %0d", ignored_drain);
    $display("ignored_edges_drain_end = %0d", ignored_end);
    $display("watchdog_ends = %0d", watchdog_ends);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
