// Self-timed access sequencer and input latches of the wakram macro, active in the clock's high phase.
`timescale 1ns / 10ps

module sequencer #(
  parameter int N_GO   = 1,  // inverter pairs from busy to d1: precharge off before any phase opens
  parameter int N_MUX  = 2,  // pairs from d1 to d2: driver and clamp back before the write mux closes
  parameter int N_PCH  = 3,  // pairs from d2 to d3: both muxes closed before precharge
  parameter int N_KICK = 0,  // pairs from the write's wordline enable to the clamp pin
  parameter int N_HOLD = 5   // pairs from the clamp pin to the write's end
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

  logic armed, busy, start_clear_b, ready_i, ready_late, latch_open_i, latch_open;
  logic d1, d2, d3, kick, hold_end, sae_end;

  // INPUT LATCHES
  // Transparent while the clock is low and the macro is idle, closed from the rising edge until
  // the access has drained, so every phase sees the registered inputs.
  logic [12:0] inputs, registered;

  assign inputs = {nbl, we, din, addr};

  for (genvar b = 0; b < 13; b++) begin : register
    (* keep *) sg13g2_dlhq_1 latch (.Q(registered[b]), .D(inputs[b]), .GATE(latch_open));
  end

  logic [5:0] addr_q;
  logic [3:0] din_q;
  logic       we_q;
  logic [1:0] nbl_q;

  assign {nbl_q, we_q, din_q, addr_q} = registered;

  assign latch_open_i = !clk & ready_i;
  (* keep *) sg13g2_buf_4 latch_gate_driver (.X(latch_open), .A(latch_open_i));  // 13 gate pins

  // START LATCH
  // armed follows ready while the clock is low and holds it from the rising edge, so an edge
  // while ready is low starts nothing. stop clears it inside the high phase. The access lives
  // in the high phase: a clock fall ends it like stop does.
  // armed and the ready pin see ready_i a delay cell late, once the input latches have had
  // time to take the new inputs, so an edge just after ready rises never starts on the last
  // access's. The delay cell drives the pin (10 fF of the hub's input and wire).
  (* keep *) sg13g2_dlygate4sd3_1 ready_delay (.X(ready_late), .A(ready_i));
  assign ready = ready_late;

  (* keep *) sg13g2_dllrq_1 start_latch (.Q(armed), .D(ready_late), .GATE_N(clk), .RESET_B(start_clear_b));
  (* keep *) sg13g2_and2_1 busy_gate (.X(busy), .A(clk), .B(armed));

  // RELEASE CHAIN
  // Inverter pairs of minimum size; each chain delays both edges, so the phases open in the
  // order d1, d2, d3 after busy rises and close in the same order after it falls.
  logic [2*N_GO:0]  go_chain;
  logic [2*N_MUX:0] mux_chain;
  logic [2*N_PCH:0] pch_chain;

  assign go_chain[0]  = busy;
  assign mux_chain[0] = d1;
  assign pch_chain[0] = d2;

  for (genvar i = 0; i < 2*N_GO; i++) begin : go_delay
    (* keep *) sg13g2_inv_1 stage (.Y(go_chain[i+1]), .A(go_chain[i]));
  end
  for (genvar i = 0; i < 2*N_MUX; i++) begin : mux_delay
    (* keep *) sg13g2_inv_1 stage (.Y(mux_chain[i+1]), .A(mux_chain[i]));
  end
  for (genvar i = 0; i < 2*N_PCH; i++) begin : pch_delay
    (* keep *) sg13g2_inv_1 stage (.Y(pch_chain[i+1]), .A(pch_chain[i]));
  end

  assign d1 = go_chain[2*N_GO];
  assign d2 = mux_chain[2*N_MUX];
  assign d3 = pch_chain[2*N_PCH];

  // PHASE ENABLES
  logic nbl_on, pch_i, wen_i, wmux_i, read_off, wl_en_i, sae_i, clamp_i;
  logic [3:0] wsel_i;
  logic [1:0] column_b;

  assign nbl_on  = nbl_q != 2'b00;
  assign pch_i   = busy | d1 | d2 | d3;
  assign wen_i   = we_q & d1;
  assign wmux_i  = we_q & (d1 | d2);
  assign read_off = !(d1 | d2);
  assign wl_en_i = busy & d1 & (!we_q | wdone);
  assign sae_i   = busy & !we_q & done;

  // The clamp pin follows the write's wordline enable through two gates and N_KICK pairs. The
  // NBL generator fires the kick from the clamp's own gate about 0.4 ns later, so the clamp
  // still holds the zero side while the farthest cell starts to flip (0.13 ns after its
  // wordline at ss) and the kick lands about 0.55 ns after the wordline.
  logic [2*N_KICK:0] kick_chain;
  logic [2*N_HOLD:0] hold_chain;

  (* keep *) sg13g2_and2_1 kick_gate (.X(kick_chain[0]), .A(wl_en_i), .B(we_q));
  assign hold_chain[0] = kick;

  for (genvar i = 0; i < 2*N_KICK; i++) begin : kick_delay
    (* keep *) sg13g2_inv_1 stage (.Y(kick_chain[i+1]), .A(kick_chain[i]));
  end
  for (genvar i = 0; i < 2*N_HOLD; i++) begin : hold_delay
    (* keep *) sg13g2_inv_1 stage (.Y(hold_chain[i+1]), .A(hold_chain[i]));
  end

  // sae stays high for two delay cells and the end of the access: one cell left dout settling
  // only 15 to 40 ps before sae fell at tt and ss.
  logic sae_mid;

  (* keep *) sg13g2_dlygate4sd3_1 sae_delay (.X(sae_mid), .A(sae_i));
  (* keep *) sg13g2_dlygate4sd3_1 sae_hold (.X(sae_end), .A(sae_mid));

  assign kick     = kick_chain[2*N_KICK];
  assign hold_end = hold_chain[2*N_HOLD];

  assign clamp_i = !(nbl_on & kick & d1);
  (* keep *) sg13g2_nor2_1 stop_gate (.Y(start_clear_b), .A(hold_end), .B(sae_end));  // stop, active low

  assign column_b = ~addr_q[1:0];

  for (genvar s = 0; s < 4; s++) begin : column
    assign wsel_i[s]   = wmux_i & (addr_q[1:0] == s);
  end

  // READY
  assign ready_i = start_clear_b & !(d1 | d2 | d3 | done | wdone);

  assign row     = addr_q[5:2];
  assign dq      = din_q;
  assign kick_en = {nbl_q == 2'b11, nbl_q[1], nbl_on};

  // OUTPUT DRIVERS
  // sized for the array loads: pch 16 precharge cells, wl_en 16 row gates, sae 4 latches
  (* keep *) sg13g2_buf_4 pch_driver (.X(pch), .A(pch_i));
  (* keep *) sg13g2_buf_4 wl_en_driver (.X(wl_en), .A(wl_en_i));
  (* keep *) sg13g2_buf_4 wen_driver (.X(wen), .A(wen_i));
  (* keep *) sg13g2_buf_4 sae_driver (.X(sae), .A(sae_i));
  // The read phase's gates drive their pins themselves; their output stages match a buf_2.
  (* keep *) sg13g2_nor2_2 rd_driver (.Y(rd), .A(we_q), .B(read_off));
  (* keep *) sg13g2_buf_2 clamp_driver (.X(clamp), .A(clamp_i));

  for (genvar s = 0; s < 4; s++) begin : column_driver
    (* keep *) sg13g2_buf_4 wsel_driver (.X(wsel[s]), .A(wsel_i[s]));
    (* keep *) sg13g2_or4_2 rsel_driver (.X(rsel_b[s]), .A(we_q), .B(s[0] ? column_b[0] : addr_q[0]),
                                         .C(s[1] ? column_b[1] : addr_q[1]), .D(read_off));
  end

endmodule
