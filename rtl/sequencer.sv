// Self-timed access sequencer and input registers of the wakram macro.
`timescale 1ns / 10ps

module sequencer #(
  parameter int N1 = 2,  // long delay cells from done_any to t1 (wordline pulse after done)
  parameter int N2 = 1,  // short delay cells from t1 to t2
  parameter int N3 = 2,  // short delay cells from t2 to t3, the drawn driver's release
  parameter int N4 = 1   // short delay cells from t3 to t4
) (
  input  logic       clk,
  input  logic [5:0] addr,
  input  logic [3:0] din,
  input  logic       we,
  input  logic [1:0] nbl,
  input  logic       done,
  input  logic       wdone,
  output logic [3:0] row,
  output logic       wl_en,
  output logic       pch,
  output logic       wen,
  output logic [3:0] wsel,
  output logic       rd,
  output logic [3:0] rsel_b,
  output logic       sae,
  output logic [3:0] dq,
  output logic       clamp,
  output logic [2:0] kick_en,
  output logic       ready
);

  localparam int TAP1 = N1;
  localparam int TAP2 = N1 + N2;
  localparam int TAP3 = N1 + N2 + N3;
  localparam int TAP4 = N1 + N2 + N3 + N4;

  logic busy, go, done_l, wd, done_any;
  logic t1, t2, t3, t4;
  logic accept, accept_i, accept_late;

  // INPUT REGISTERS
  // An edge while an access runs, or while its delay chain drains, starts nothing, so the
  // registers hold with it. Left open, they gave the running access's last phases the next
  // access's address, data and write enable.
  logic [5:0] addr_q;
  logic [3:0] din_q;
  logic       we_q;
  logic [1:0] nbl_q;

  always_ff @(posedge clk) begin
    if (accept) begin
      addr_q <= addr;
      din_q  <= din;
      we_q   <= we;
      nbl_q  <= nbl;
    end
  end

  // START, DONE AND WATCHDOG FLOPS

  // The start flop leaves reset only a delay cell after accept has reached the input
  // registers and the ready pin. Released by t4 alone, it let an edge in the gap start an
  // access on the last access's inputs while ready was still low, and ready then pulsed.
  (* keep *) sg13g2_dfrbpq_1 busy_flop (.Q(busy), .CLK(clk), .D(1'b1), .RESET_B(!t4 & (accept_late | busy)));
  (* keep *) sg13g2_dfrbpq_1 done_flop (.Q(done_l), .CLK(done), .D(1'b1), .RESET_B(busy));
  (* keep *) sg13g2_dfrbpq_1 watchdog_flop (.Q(wd), .CLK(!clk), .D(1'b1), .RESET_B(busy));

  // go holds every phase enable closed until the input registers have settled.
  (* keep *) sg13g2_dlygate4sd1_1 go_delay (.X(go), .A(busy));

  assign done_any = done_l | wd;

  // PHASE DELAY CHAIN
  logic [TAP4:0] chain;

  assign chain[0] = done_any;

  // The wordline pulse after done takes the long cells; the orderings after it take
  // short ones, so the chain also drains quickly once the access has ended.
  for (genvar i = 0; i < TAP4; i++) begin : phase_delay
    if (i < TAP1) begin : long_stage
      (* keep *) sg13g2_dlygate4sd3_1 stage (.X(chain[i+1]), .A(chain[i]));
    end else begin : short_stage
      (* keep *) sg13g2_dlygate4sd1_1 stage (.X(chain[i+1]), .A(chain[i]));
    end
  end

  assign t1 = chain[TAP1];
  assign t2 = chain[TAP2];
  assign t3 = chain[TAP3];
  assign t4 = chain[TAP4];

  // PHASE ENABLES
  logic nbl_on;

  assign nbl_on = nbl_q != 2'b00;

  logic ready_i, pch_i, wen_i, wmux_i, rd_i, wl_en_i, sae_i, clamp_i;
  logic [3:0] wsel_i, rsel_b_i;

  // The start flop stays in reset until t4 has drained, so ready waits for it too.
  assign accept_i = !busy & !t4;
  assign ready_i  = accept;
  assign pch_i   = busy;
  assign row     = addr_q[5:2];
  assign dq      = din_q;

  // The driver lets both write lines rise at t2, with the clamp, while the write mux stays
  // open until t3. Closing the mux first left the zero-side bitline floating below ground
  // until precharge, pushed further down by the mux's own channel charge.
  assign wen_i   = busy & go & we_q & !t2;
  assign wmux_i  = busy & go & we_q & !t3;
  assign rd_i    = busy & go & !we_q & !t2;
  assign wl_en_i = busy & go & (we_q ? wdone : 1'b1) & !t1;
  assign sae_i   = busy & go & !we_q & done_any;
  assign clamp_i = !(busy & go & we_q & nbl_on & done_any & !t2);

  for (genvar s = 0; s < 4; s++) begin : column
    assign wsel_i[s]   = wmux_i & (addr_q[1:0] == s);
    assign rsel_b_i[s] = !(rd_i & (addr_q[1:0] == s));
  end

  assign kick_en = {nbl_q == 2'b11, nbl_q[1], nbl_on};

  // ACCEPT
  (* keep *) sg13g2_buf_4 accept_driver (.X(accept), .A(accept_i));  // 13 register selects
  (* keep *) sg13g2_dlygate4sd1_1 accept_delay (.X(accept_late), .A(accept));

  // OUTPUT DRIVERS
  // sized for the array loads: pch 16 precharge cells, wl_en 16 row gates, sae 4 latches
  (* keep *) sg13g2_buf_4 pch_driver (.X(pch), .A(pch_i));
  (* keep *) sg13g2_buf_4 wl_en_driver (.X(wl_en), .A(wl_en_i));
  (* keep *) sg13g2_buf_4 wen_driver (.X(wen), .A(wen_i));
  (* keep *) sg13g2_buf_4 sae_driver (.X(sae), .A(sae_i));
  (* keep *) sg13g2_buf_2 rd_driver (.X(rd), .A(rd_i));
  (* keep *) sg13g2_buf_2 clamp_driver (.X(clamp), .A(clamp_i));
  (* keep *) sg13g2_buf_2 ready_driver (.X(ready), .A(ready_i));

  for (genvar s = 0; s < 4; s++) begin : column_driver
    (* keep *) sg13g2_buf_4 wsel_driver (.X(wsel[s]), .A(wsel_i[s]));
    (* keep *) sg13g2_buf_2 rsel_driver (.X(rsel_b[s]), .A(rsel_b_i[s]));
  end

endmodule
