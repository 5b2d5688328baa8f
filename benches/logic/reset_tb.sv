// Power-up of the sequencer from the kit flop models' unknown state.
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
    // One rising edge with we low, the clock high for 10 ns (more than the watchdog's
    // 3.5 ns), then low for 30 ns.
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    #30;

    outputs = {row, wl_en, pch, wen, wsel, rd, rsel_b, sae, dq, clamp, kick_en, ready};
    $display("outputs = 26");
    $display("unknown_outputs = %0d", unknown_bits(outputs));
    $display("state: busy %b done %b watchdog %b t4 %b ready %b pch %b", dut.busy, dut.done_l,
             dut.wd, dut.t4, ready, pch);
    $finish;
  end

endmodule
