// Proportional-integral loop filter onto the tracking and fine banks.
`timescale 1ps/1fs

module pi_filter (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              load,            // take the start codes
  input  logic              hold,            // codes held, no update
  input  logic              handover_hold,   // tracking held, integral clamped to the fine range
  input  logic signed [1:0] track_step,      // forced tracking step, integral kept
  input  logic signed [5:0] word,
  input  logic [5:0]        kp,              // {mantissa, shift}
  input  logic [5:0]        ki,
  input  logic [9:0]        fine_per_mhz,    // 6.4, normalises the gains
  input  logic [9:0]        fine_per_track,  // 6.4, the handover span
  input  logic [4:0]        track_start,
  input  logic [6:0]        fine_start,
  output logic [15:0]       track,           // thermometer
  output logic [63:0]       fine,            // thermometer
  output logic [4:0]        track_count,
  output logic [6:0]        fine_count,
  output logic              track_end        // tracking at a limit with the integral past its threshold
);

  localparam int FRAC = 10;       // fractional bits of the integral, in fine codes
  localparam int W    = 34;

  localparam logic signed [W-1:0] ONE    = W'(1) <<< FRAC;
  localparam logic signed [W-1:0] HALF   = ONE >>> 1;
  localparam logic signed [W-1:0] CENTRE = 32 * ONE;
  localparam logic signed [W-1:0] FULL   = 64 * ONE;
  localparam logic signed [W-1:0] MARGIN = 4 * ONE;
  localparam logic signed [W-1:0] REACH  = 28 * ONE;   // threshold at most 28 codes from the centre

  // GAIN
  // (4 + mantissa) / 4 * 2^(shift - 12) * fine_per_mhz / 16 * word fine codes, in units of 2^-FRAC
  function automatic logic signed [W-1:0] scaled(input logic [5:0] gain, input logic signed [5:0] value,
                                                 input logic [9:0] per_mhz);
    logic signed [W-1:0] product;
    product = W'(signed'({2'b01, gain[5:4]})) * W'(value) * W'(signed'({1'b0, per_mhz}));
    if (gain[3:0] >= 4'd12) scaled = product <<< (gain[3:0] - 4'd12);
    else scaled = product >>> (4'd12 - gain[3:0]);
  endfunction

  // HANDOVER
  // The span is the measured number of fine codes in one tracking unit, so a handover
  // keeps the frequency. The thresholds sit half a span plus a margin from the centre.
  logic signed [W-1:0] span;
  logic signed [W-1:0] reach;
  logic signed [W-1:0] high;
  logic signed [W-1:0] low;

  assign span  = W'({1'b0, fine_per_track}) <<< (FRAC - 4);
  assign reach = ((span >>> 1) + MARGIN > REACH) ? REACH : (span >>> 1) + MARGIN;
  assign high  = CENTRE + reach;
  assign low   = CENTRE - reach;

  // STATE
  logic [16:0]     integral;  // 0..64 fine codes
  logic [FRAC-1:0] residue;   // part of a code left from the last target

  // NEXT STATE
  logic signed [W-1:0] level;
  logic signed [W-1:0] target;
  logic [4:0]          track_next;
  logic [6:0]          fine_next;
  logic [FRAC-1:0]     residue_next;
  logic                at_end;

  always_comb begin
    level      = W'(integral) - scaled(ki, word, fine_per_mhz);
    track_next = track_count;
    at_end     = 1'b0;

    if (track_step == 2'sd1 && track_count < 5'd16) track_next = track_count + 5'd1;
    else if (track_step == -2'sd1 && track_count > 5'd0) track_next = track_count - 5'd1;
    else if (!handover_hold && level > high) begin
      if (track_count < 5'd16) begin
        track_next = track_count + 5'd1;
        level      = level - span;
      end else at_end = 1'b1;
    end else if (!handover_hold && level < low) begin
      if (track_count > 5'd0) begin
        track_next = track_count - 5'd1;
        level      = level + span;
      end else at_end = 1'b1;
    end

    // Clamp the integral to the fine range, so it cannot wind up while tracking sits at an end.
    if (level < 0) level = '0;
    if (level > FULL) level = FULL;

    // The part of the target below one code is carried into the next cycle's code rather than
    // rounded away, so a proportional kick under half a code still moves the mean frequency. In
    // lock the words are +-1 and kp moves less than a code: rounded, the bang-bang loop acted only
    // at the edges of the TDC's count-0 bin.
    target = level - scaled(kp, word, fine_per_mhz) + W'(residue);
    residue_next = HALF[FRAC-1:0];
    if (target < 0) fine_next = 7'd0;
    else if (target >= FULL) fine_next = 7'd64;
    else begin
      fine_next    = 7'(target >>> FRAC);
      residue_next = target[FRAC-1:0];
    end
  end

  // The banks take registered thermometers, so no decode glitch reaches a switch.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integral    <= 17'(32) << FRAC;
      residue     <= HALF[FRAC-1:0];
      track_count <= 5'd8;
      fine_count  <= 7'd32;
      track_end   <= 1'b0;
      track       <= 16'h00ff;
      fine        <= 64'h0000_0000_ffff_ffff;
    end else if (load) begin
      integral    <= 17'(fine_start) << FRAC;
      residue     <= HALF[FRAC-1:0];
      track_count <= track_start;
      fine_count  <= fine_start;
      track_end   <= 1'b0;
      for (int i = 0; i < 16; i++) track[i] <= (5'(i) < track_start);
      for (int i = 0; i < 64; i++) fine[i] <= (7'(i) < fine_start);
    end else if (!hold) begin
      integral    <= level[16:0];
      residue     <= residue_next;
      track_count <= track_next;
      fine_count  <= fine_next;
      track_end   <= at_end;
      for (int i = 0; i < 16; i++) track[i] <= (5'(i) < track_next);
      for (int i = 0; i < 64; i++) fine[i] <= (7'(i) < fine_next);
    end
  end

endmodule
