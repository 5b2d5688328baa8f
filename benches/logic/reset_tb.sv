// Power-up of the sequencer from the kit latch models' unknown state.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic [5:0] addr = '0;
  logic [3:0] din = '0;
  logic       we = 1'b0;
  logic [1:0] nbl = 2'b10;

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
    .wl_en(wl_en), .pch(pch), .wen(wen), .done_blocked(1'b0), .done(done), .wdone(wdone)
  );

  string sdf_file;
  initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

  function automatic int unknown_bits(input logic [25:0] bits);
    int count = 0;
    for (int i = 0; i < 26; i++) count += bits[i] === 1'bx || bits[i] === 1'bz;
    return count;
  endfunction

  initial begin
    logic [25:0] outputs;

    // START PROCEDURE
    // One rising edge with we low, the clock high for 10 ns (more than the least high
    // time of 3.5 ns), then low for 30 ns.
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    #30;

    outputs = {row, wl_en, pch, wen, wsel, rd, rsel_b, sae, dq, clamp, kick_en, ready};
    $display("outputs = 26");
    $display("unknown_outputs = %0d", unknown_bits(outputs));
    $display("state: armed %b busy %b d1 %b d2 %b d3 %b hold_end %b sae_end %b clear_b %b",
             dut.armed, dut.busy, dut.d1, dut.d2, dut.d3, dut.hold_end, dut.sae_end,
             dut.start_latch.RESET_B);
    $display("state: ready_i %b latch_open %b registered %b ready %b pch %b", dut.ready_i,
             dut.latch_open, dut.registered, ready, pch);
    $finish;
  end

endmodule
