// Replica column and write-line replica of the wakram array, as seen by the sequencer.
`timescale 1ns / 1ps

module array_model (
  input  logic wl_en,
  input  logic pch,
  input  logic wen,
  input  logic done_blocked,
  output logic done,
  output logic wdone
);

  int seed = 1;
  real done_rise_ns, done_fall_ns, wdone_rise_ns, wdone_fall_ns;

  initial begin
    done = 1'b0;
    wdone = 1'b0;
    void'($value$plusargs("model_seed=%d", seed));
  end

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 10000) / 10000.0;
  endfunction

  // REPLICA BITLINE
  // done follows the wordline by the replica's swing time, and falls once precharge is back
  // on. The replica cells discharge the bitline only while the wordline is open, so a
  // wordline closed before the swing gives no done, as in a short write.
  always @(posedge wl_en) begin
    done_rise_ns = uniform(0.2, 2.4);
    if (!done_blocked) begin
      fork
        begin
          #(done_rise_ns);
          if (pch === 1'b1 && wl_en === 1'b1) done = 1'b1;
        end
      join_none
    end
  end

  always @(negedge pch) begin
    done_fall_ns = uniform(0.05, 0.4);
    fork
      begin
        #(done_fall_ns);
        if (pch === 1'b0) done = 1'b0;
      end
    join_none
  end

  // WRITE-LINE REPLICA
  always @(posedge wen) begin
    wdone_rise_ns = uniform(0.1, 1.0);
    fork
      begin
        #(wdone_rise_ns);
        if (wen === 1'b1) wdone = 1'b1;
      end
    join_none
  end

  always @(negedge wen) begin
    wdone_fall_ns = uniform(0.05, 0.4);
    fork
      begin
        #(wdone_fall_ns);
        if (wen === 1'b0) wdone = 1'b0;
      end
    join_none
  end

endmodule
