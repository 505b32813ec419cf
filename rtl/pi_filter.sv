// Proportional-integral loop filter onto the tracking and fine banks.
`timescale 1ps/1fs

module pi_filter (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              load,          // take the presets
  input  logic signed [5:0] word,
  input  logic [5:0]        kp,            // {mantissa, shift}
  input  logic [5:0]        ki,
  input  logic [4:0]        track_preset,
  input  logic [6:0]        fine_preset,
  output logic [15:0]       track,         // thermometer
  output logic [63:0]       fine           // thermometer
);

  localparam int FRAC = 10;       // fractional bits of the integral, in fine codes
  localparam int W    = 28;       // holds 7 * 31 * 2^15 with sign

  localparam logic signed [W-1:0] ONE     = W'(1) <<< FRAC;
  localparam logic signed [W-1:0] HALF    = ONE >>> 1;
  localparam logic signed [W-1:0] LOW     = 16 * ONE;
  localparam logic signed [W-1:0] HIGH    = 48 * ONE;
  localparam logic signed [W-1:0] SPAN    = 32 * ONE;   // one tracking unit
  localparam logic signed [W-1:0] FULL    = 64 * ONE;

  // GAIN
  // (4 + mantissa) / 4 * 2^(shift - 8) * word, in units of 2^-FRAC
  function automatic logic signed [W-1:0] scaled(input logic [5:0] gain, input logic signed [5:0] value);
    logic signed [W-1:0] factor;
    logic signed [W-1:0] product;
    factor  = W'(signed'({2'b01, gain[5:4]}));
    product = factor * W'(value);
    scaled = product <<< gain[3:0];
  endfunction

  // STATE
  logic [16:0] integral;      // 0..64 fine codes
  logic [4:0]  track_count;   // 0..16

  // NEXT STATE
  logic signed [W-1:0] integral_step;
  logic signed [W-1:0] proportional_step;
  logic signed [W-1:0] level;
  logic signed [W-1:0] target;
  logic [4:0]          track_next;
  logic [6:0]          fine_next;
  logic [4:0]          track_start;
  logic [6:0]          fine_start;

  assign integral_step     = scaled(ki, word);
  assign proportional_step = scaled(kp, word);

  always_comb begin
    level      = W'(integral) - integral_step;
    track_next = track_count;

    if (level > HIGH && track_count < 5'd16) begin
      track_next = track_count + 5'd1;
      level      = level - SPAN;
    end else if (level < LOW && track_count > 5'd0) begin
      track_next = track_count - 5'd1;
      level      = level + SPAN;
    end

    // Clamp the integral to the fine range, so it cannot wind up while tracking sits at an end.
    if (level < 0) level = '0;
    if (level > FULL) level = FULL;

    target = level - proportional_step + HALF;
    if (target < 0) fine_next = 7'd0;
    else if (target >= FULL) fine_next = 7'd64;
    else fine_next = 7'(target >>> FRAC);
  end

  // PRESETS
  assign track_start = (track_preset > 5'd16) ? 5'd16 : track_preset;
  assign fine_start  = (fine_preset > 7'd64) ? 7'd64 : fine_preset;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integral    <= '0;
      track_count <= '0;
      track       <= '0;
      fine        <= '0;
    end else if (load) begin
      integral    <= 17'(fine_start) << FRAC;
      track_count <= track_start;
      for (int i = 0; i < 16; i++) track[i] <= (5'(i) < track_start);
      for (int i = 0; i < 64; i++) fine[i] <= (7'(i) < fine_start);
    end else begin
      integral    <= level[16:0];
      track_count <= track_next;
      for (int i = 0; i < 16; i++) track[i] <= (5'(i) < track_next);
      for (int i = 0; i < 64; i++) fine[i] <= (7'(i) < fine_next);
    end
  end

endmodule
