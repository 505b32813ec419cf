`timescale 1ps/1fs
// Co-simulated controller of the ten-cycle run, every analog block as transistors.
module loop_cycles (
  input  logic [16:0] din,          // {ref, sign, q[14:0]}
  output logic [7:0]  dout_code,    // dtc_code
  output logic [31:0] dout_fine_high,
  output logic [31:0] dout_fine_low,
  output logic [26:0] dout_control  // {track[15:0], coarse[4:0], p[3:0], carry, restart}
);

  `include "loop_params.vh"

  logic        ref_clk, boot_clk, controller_clk, sign, rst_n, carry, restart;
  logic [14:0] q;
  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [3:0]  p;
  logic signed [5:0] word;
  logic        loaded;
  logic [63:0] preset_fine;
  logic [15:0] preset_track;

  // OUTPUT PORTS
  // The Icarus shim reads one 32-bit word of a port's value, and a wider port
  // stalls it in an endless loop at the first output change. Every output port
  // is therefore 32 bits or less, in the bridges' order from the most
  // significant bit of the first port.
  assign {ref_clk, sign, q} = din;
  assign dout_code = dtc_code;
  assign {dout_fine_high, dout_fine_low} = loaded ? fine : preset_fine;
  assign dout_control = {loaded ? track : preset_track, loaded ? coarse : 5'(COARSE_PRESET),
                         restart ? 4'(START_P) : p, carry, restart};

  // PRESETS FROM THE START
  // The DCO codes show the presets from time zero, as the bench holds them at
  // the operating point, so no bank switches before the kick starts the DCO.
  // The controller loads the same presets before reference edge 1. While
  // restart is high, p shows START_P: the divider's word register holds it
  // from the operating point and counts START_P + 16 in its second period,
  // which sets the divider's phase in whole DCO periods.
  assign loaded = controller.restart_wait;

  always_comb begin
    for (int i = 0; i < 64; i++) preset_fine[i] = (i < FINE_PRESET);
    for (int i = 0; i < 16; i++) preset_track[i] = (i < TRACK_PRESET);
  end

  // BOOT
  // Four clock pulses before the first reference edge take the controller
  // through its reset synchroniser, load the presets and drop restart. The
  // divider starts from its state half a period after a restart, so it and
  // the accumulator both start on reference edge 1.
  initial begin
    rst_n = 1'b0;
    boot_clk = 1'b0;
    #(RESET_PS) rst_n = 1'b1;
    repeat (BOOT_PULSES) begin
      #(BOOT_PS) boot_clk = 1'b1;
      #(BOOT_PS) boot_clk = 1'b0;
    end
  end

  assign controller_clk = ref_clk | boot_clk;

  orislope_ctrl controller (
    .ref_clk(controller_clk), .rst_n(rst_n), .channel(7'(CHANNEL)), .kp(6'(KP)), .ki(6'(KI)),
    .k_gain(16'(K_GAIN)), .coarse_preset(5'(COARSE_PRESET)), .track_preset(5'(TRACK_PRESET)),
    .fine_preset(7'(FINE_PRESET)), .q(q), .sign(sign), .coarse(coarse), .track(track), .fine(fine),
    .dtc_code(dtc_code), .p(p), .carry(carry), .restart(restart), .word(word)
  );

  // CYCLE LOG
  // One line a picosecond after each reference edge, so it holds the codes
  // that edge registered: the fine count on a line is the one set by the
  // word on that line.
  integer log_file;
  initial log_file = $fopen("loop_log.txt", "w");
  always @(posedge ref_clk) begin
    #1;
    $fwrite(log_file, "ref %.3f %0d %0d %0d %0d %0d %0d\n", $realtime, word, $countones(fine),
            $countones(track), dtc_code, carry, restart);
    $fflush(log_file);
  end

endmodule
