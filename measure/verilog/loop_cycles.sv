`timescale 1ps/1fs
// Co-simulated controller of the ten-cycle run, every analog block as transistors.
module loop_cycles (
  input  logic [16:0] din,          // {ref, sign, q[14:0]}
  output logic [7:0]  dout_code,    // dtc_code
  output logic [31:0] dout_fine_high,
  output logic [31:0] dout_fine_low,
  output logic [29:0] dout_control  // {track[15:0], coarse[4:0], trim[2:0], p[3:0], carry, restart}
);

  `include "loop_params.vh"

  logic        ref_clk, boot_clk, controller_clk, sign, rst_n, carry, restart, locked;
  logic [14:0] q;
  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [2:0]  trim;
  logic [3:0]  p;
  logic signed [5:0] word;
  logic        loaded;
  logic [63:0] preset_fine;
  logic [15:0] preset_track;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data, reg_read_data;
  logic        reg_write_enable;

  // OUTPUT PORTS
  // The Icarus shim reads one 32-bit word of a port's value, and a wider port
  // stalls it in an endless loop at the first output change. Every output port
  // is therefore 32 bits or less, in the bridges' order from the most
  // significant bit of the first port.
  assign {ref_clk, sign, q} = din;
  assign dout_code = dtc_code;
  assign {dout_fine_high, dout_fine_low} = loaded ? fine : preset_fine;
  assign dout_control = {loaded ? track : preset_track, loaded ? coarse : 5'(COARSE_PRESET),
                         loaded ? trim : 3'(TRIM), restart ? 4'(START_P) : p, carry, restart};

  // PRESETS FROM THE START
  // The DCO codes and the trim show the presets from time zero, as the bench
  // holds them at the operating point, so no bank switches before the kick
  // starts the DCO. The controller takes the same values through its register
  // port and drives them from two edges after the enabling write, and the
  // outputs follow it once its restart has fallen. While restart is high, p
  // shows START_P: the divider's word register holds it from the operating
  // point and counts START_P + 16 in its second period, which sets the
  // divider's phase in whole DCO periods.
  initial loaded = 1'b0;
  always @(negedge restart) loaded = 1'b1;

  always_comb begin
    for (int i = 0; i < 64; i++) preset_fine[i] = (i < FINE_PRESET);
    for (int i = 0; i < 16; i++) preset_track[i] = (i < TRACK_PRESET);
  end

  // BOOT
  // Boot clock pulses before the first reference edge take the controller
  // through its reset synchroniser and the register writes, and four more take
  // its direct-mode start through restart. The divider starts from its state
  // half a period after a restart, so it and the accumulator both start on
  // reference edge 1.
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

  // CYCLE LOG
  // One line a picosecond after each reference edge, so it holds the codes
  // that edge registered: the fine count on a line is the one set by the
  // word on that line.
  integer log_file, gain_file;
  initial log_file = $fopen("loop_log.txt", "w");
  always @(posedge ref_clk) begin
    #1;
    $fwrite(log_file, "ref %.3f %0d %0d %0d %0d %0d %0d\n", $realtime, word, $countones(fine),
            $countones(track), dtc_code, carry, restart);
    $fflush(log_file);
  end

  // GAINS IN USE
  initial gain_file = $fopen("gain_log.txt", "w");
  always @(posedge ref_clk) begin
    #1;
    $fwrite(gain_file, "ref %.3f %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime, controller.state,
            controller.u_filter.kp, controller.u_filter.ki, controller.fine_per_mhz, controller.fine_per_track,
            controller.k_gain, trim, locked);
    $fflush(gain_file);
  end

endmodule
