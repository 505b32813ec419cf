`timescale 1ps/1fs
// Co-simulated digital side of the settling run: controller and behavioural DCO with divider.
module loop_settle (
  input  logic [16:0] din,    // {ref, sign, q[14:0]}
  output logic [12:0] dout    // {div_o, restart, trim[2:0], dtc_code[7:0]}
);

  `include "loop_params.vh"

  logic        ref_clk, boot_clk, controller_clk, sign, rst_n, div_o, carry, restart, locked, loaded;
  logic [14:0] q;
  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [2:0]  trim;
  logic [3:0]  p;
  logic signed [5:0] word;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data, reg_read_data;
  logic        reg_write_enable;

  // The trim pins show the written trim from time zero, as the deck holds it at the operating
  // point, and the controller's own trim once its first restart has fallen.
  assign {ref_clk, sign, q} = din;
  assign dout = {div_o, restart, loaded ? trim : 3'(TRIM), dtc_code};

  initial loaded = 1'b0;
  always @(negedge restart) loaded = 1'b1;

  // BOOT
  // The reset synchroniser and the register writes run on boot pulses before reference edge 1,
  // and the direct mode's start takes reference edges 1 to 4, so restart falls on edge 4.
  controller_boot #(
    .RESET_PS(RESET_PS), .BOOT_PS(BOOT_PS), .CHANNEL(CHANNEL), .K_SEED(K_SEED), .TRIM(TRIM),
    .BAND(COARSE_PRESET), .TRACK(TRACK_PRESET), .FINE(FINE_PRESET), .EXTRA_PULSES(EXTRA_PULSES)
  ) boot (
    .rst_n(rst_n), .boot_clk(boot_clk), .address(reg_address), .write_data(reg_write_data),
    .write_enable(reg_write_enable)
  );

  assign controller_clk = ref_clk | boot_clk;

  orislope_ctrl controller (
    .ref_clk(controller_clk), .rst_n(rst_n), .reg_address(reg_address), .reg_write_data(reg_write_data),
    .reg_write_enable(reg_write_enable), .reg_read_data(reg_read_data), .q(q), .sign(sign),
    .coarse(coarse), .track(track), .fine(fine), .dtc_code(dtc_code), .trim(trim), .p(p), .carry(carry),
    .restart(restart), .word(word), .locked(locked)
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
  integer log_file, gain_file;
  initial log_file = $fopen("loop_log.txt", "w");
  always @(posedge ref_clk) begin
    $fwrite(log_file, "ref %.3f %0d %0d %0d %0d %0d %0d\n", $realtime, word, $countones(fine),
            $countones(track), dtc_code, carry, restart);
    $fflush(log_file);
  end
  always @(posedge div_o)
    $fwrite(log_file, "div %.3f\n", $realtime);

  // GAINS IN USE
  initial gain_file = $fopen("gain_log.txt", "w");
  always @(posedge ref_clk) begin
    $fwrite(gain_file, "ref %.3f %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime, controller.state,
            controller.u_filter.kp, controller.u_filter.ki, controller.fine_per_mhz, controller.fine_per_track,
            controller.k_gain, trim, locked);
    $fflush(gain_file);
  end

endmodule
