// Reference-rate controller loop path from preset codes.
`timescale 1ps/1fs

module orislope_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [6:0]  channel,
  input  logic [5:0]  kp,
  input  logic [5:0]  ki,
  input  logic [15:0] k_gain,
  input  logic [4:0]  coarse_preset,
  input  logic [4:0]  track_preset,
  input  logic [6:0]  fine_preset,
  input  logic [14:0] q,
  input  logic        sign,
  output logic [4:0]  coarse,
  output logic [15:0] track,
  output logic [63:0] fine,
  output logic [7:0]  dtc_code,
  output logic [3:0]  p,
  output logic        carry,
  output logic        restart,
  output logic signed [5:0] word
);

  // RESET
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // RESTART
  logic restart_wait;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      restart_wait <= 1'b0;
      restart      <= 1'b1;
    end else begin
      restart_wait <= 1'b1;
      if (restart_wait) restart <= 1'b0;
    end
  end

  // CHANNEL PLAN
  // Taken only during restart, so the divider never sees its base change mid-run.
  logic [3:0] plan_p;
  logic [6:0] plan_fraction;
  logic [6:0] fraction;

  channel_plan u_plan (
    .channel  (channel),
    .p        (plan_p),
    .fraction (plan_fraction)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      p        <= 4'd7;
      fraction <= '0;
      coarse   <= '0;
    end else if (restart) begin
      p        <= plan_p;
      fraction <= plan_fraction;
      coarse   <= coarse_preset;
    end
  end

  // ACCUMULATOR AND DTC CODE
  logic [6:0] acc;
  logic       carry_step;
  logic [7:0] code_next;

  accumulator u_acc (
    .clk      (ref_clk),
    .reset_n  (reset_n),
    .clear    (restart),
    .fraction (fraction),
    .acc      (acc),
    .carry    (carry_step)
  );

  // The divider registers carry on div_o and forms p + carry on the next div_o,
  // and its cells count that word one period later still. The code of a step is
  // therefore registered three edges after the step, from a residue held twice.
  logic [6:0] acc_held, acc_held_twice;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      acc_held       <= '0;
      acc_held_twice <= '0;
    end else if (restart) begin
      acc_held       <= '0;
      acc_held_twice <= '0;
    end else begin
      acc_held       <= acc;
      acc_held_twice <= acc_held;
    end
  end

  dtc_encoder u_encoder (
    .k_gain (k_gain),
    .acc    (acc_held_twice),
    .code   (code_next)
  );

  // The code is registered on the rising edge and retimed on the falling edge, because the
  // DTC's code latches close on the rising edge: a code that changed on that edge reached the
  // latches while they closed, and up to 19 ps of the next code's delay leaked into the edge
  // (doc/notes.rst, Controller). The retiming keeps the latency: the DTC fires the code on the
  // rising edge after the one that registered it.
  logic [7:0] code_registered;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) code_registered <= '0;
    else code_registered <= code_next;
  end

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) dtc_code <= '0;
    else dtc_code <= code_registered;
  end

  // FALLING EDGE CAPTURE
  logic signed [5:0] word_next;

  tdc_word u_word (
    .q    (q),
    .sign (sign),
    .word (word_next)
  );

  // q settles by ref + 2 ns at slow, so it is captured on the falling edge.
  // After a restart the divider counts its first two periods without carries, so
  // those comparisons hold a residue step and are ignored, with the two captures
  // before the divider's first edge.
  logic [2:0] ignored;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      carry   <= 1'b0;
      word    <= '0;
      ignored <= 3'd4;
    end else begin
      carry <= carry_step;
      if (restart) ignored <= 3'd4;
      else if (ignored != 3'd0) ignored <= ignored - 3'd1;
      word <= (restart || ignored != 3'd0) ? '0 : word_next;
    end
  end

  // LOOP FILTER
  pi_filter u_filter (
    .clk          (ref_clk),
    .reset_n      (reset_n),
    .load         (restart),
    .word         (word),
    .kp           (kp),
    .ki           (ki),
    .track_preset (track_preset),
    .fine_preset  (fine_preset),
    .track        (track),
    .fine         (fine)
  );

endmodule
