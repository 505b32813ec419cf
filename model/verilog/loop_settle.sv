`timescale 1ps/1fs
// Co-simulated digital side of the settling run: controller and behavioural DCO with divider.
module loop_settle (
  input  logic [16:0] din,    // {ref, sign, q[14:0]}
  output logic [9:0]  dout    // {div_o, restart, dtc_code[7:0]}
);

  `include "loop_params.vh"

  logic        ref_clk, sign, rst_n, div_o, carry, restart;
  logic [14:0] q;
  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [3:0]  p;
  logic signed [5:0] word;

  assign {ref_clk, sign, q} = din;
  assign dout = {div_o, restart, dtc_code};

  initial begin
    rst_n = 1'b0;
    #(RESET_PS) rst_n = 1'b1;
  end

  orislope_ctrl controller (
    .ref_clk(ref_clk), .rst_n(rst_n), .channel(7'(CHANNEL)), .kp(6'(KP)), .ki(6'(KI)), .k_gain(16'(K_GAIN)),
    .coarse_preset(5'(COARSE_PRESET)), .track_preset(5'(TRACK_PRESET)), .fine_preset(7'(FINE_PRESET)),
    .q(q), .sign(sign), .coarse(coarse), .track(track), .fine(fine), .dtc_code(dtc_code),
    .p(p), .carry(carry), .restart(restart), .word(word)
  );

  dco_divider_model #(
    .F_CENTER_GHZ(F_CENTER_GHZ), .FINE_CENTER(FINE_CENTER), .TRACK_CENTER(TRACK_CENTER),
    .K_FINE_LOWER_MHZ(K_FINE_LOWER_MHZ), .K_FINE_UPPER_MHZ(K_FINE_UPPER_MHZ), .K_TRACK_MHZ(K_TRACK_MHZ),
    .DIV_DELAY_PS(DIV_DELAY_PS),
    .START_PHASE(START_PHASE), .REF_FIRST_PS(REF_FIRST_PS), .REF_PERIOD_PS(REF_PERIOD_PS)
  ) oscillator (
    .ref_clk(ref_clk), .restart(restart), .track(track), .fine(fine), .p(p), .carry(carry),
    .div_o(div_o)
  );

  // CYCLE LOG
  integer log_file;
  initial log_file = $fopen("loop_log.txt", "w");
  always @(posedge ref_clk) begin
    $fwrite(log_file, "ref %.3f %0d %0d %0d %0d %0d %0d\n", $realtime, word, $countones(fine),
            $countones(track), dtc_code, carry, restart);
    $fflush(log_file);
  end
  always @(posedge div_o)
    $fwrite(log_file, "div %.3f\n", $realtime);

endmodule
