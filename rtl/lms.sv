// Sign-sign LMS of the DTC gain, with trim steps when the gain reaches a limit.
`timescale 1ps/1fs

module lms (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              load,          // take the seeds
  input  logic [15:0]       k_seed,        // 8.8 codes a DCO period
  input  logic [2:0]        trim_seed,
  input  logic              run,           // the sequencer lets LMS act
  input  logic              word_valid,
  input  logic signed [5:0] word,
  input  logic [6:0]        residue,       // accumulator value of the code that gave the word
  input  logic [6:0]        fraction,
  input  logic [2:0]        mu,
  output logic [15:0]       k,
  output logic [2:0]        trim,
  output logic              calibration_error
);

  localparam logic [16:0] K_MAX = 17'(255 << 8);   // the code K(1 - r) must fit 8 bits
  localparam logic [16:0] K_MIN = 17'(128 << 8);   // two DCO periods of full scale
  localparam logic [8:0]  FAST_CYCLES = 9'd256;

  // GATES
  // Only in-range words act, so LMS waits for the first in-range capture. Frozen on integer
  // channels and where the regressor (1/2 - r) is zero.
  logic in_range;
  logic acting;

  assign in_range = word_valid && word != 6'sd31 && word != -6'sd31;
  assign acting   = run && in_range && fraction != 7'd0 && residue != 7'd50;

  // STEP
  // K grows when the word and (1/2 - r) share a sign: a short DTC leaves the error
  // positive at small residues and negative at large ones.
  logic [8:0]  fast_count;
  logic [15:0] step;
  logic        up;
  logic [16:0] k_next;

  assign step   = (fast_count < FAST_CYCLES) ? 16'd256 : (16'd256 >> mu);
  assign up     = (word > 0) == (residue < 7'd50);
  assign k_next = up ? 17'(k) + 17'(step) : 17'(k) - 17'(step);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      k                 <= 16'd53504;
      trim              <= 3'd4;
      fast_count        <= '0;
      calibration_error <= 1'b0;
    end else if (load) begin
      k                 <= k_seed;
      trim              <= trim_seed;
      fast_count        <= '0;
      calibration_error <= 1'b0;
    end else begin
      // The ramp current moves about 6.25% a trim step, so K is rescaled by 1/16
      // and the fast window restarts.
      if (acting && !calibration_error) begin
        if (up && k_next > K_MAX) begin
          if (trim == 3'd0) calibration_error <= 1'b1;
          else begin
            trim       <= trim - 3'd1;
            k          <= k - (k >> 4);
            fast_count <= '0;
          end
        end else if (!up && k_next < K_MIN) begin
          if (trim == 3'd7) calibration_error <= 1'b1;
          else begin
            trim       <= trim + 3'd1;
            k          <= k + (k >> 4);
            fast_count <= '0;
          end
        end else begin
          k <= k_next[15:0];
          if (fast_count < FAST_CYCLES) fast_count <= fast_count + 9'd1;
        end
      end
    end
  end

endmodule
