// Sign-sign LMS of the DTC gain, with trim steps when the gain reaches a limit.
`timescale 1ps/1fs

module lms (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              load,          // take the seeds
  input  logic [15:0]       k_seed,        // 8.8 codes a DCO period at 2.44 GHz
  input  logic              scale_seed,    // scale the seed to the channel
  input  logic [6:0]        channel,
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
  localparam logic [9:0]  FAST_CYCLES = 10'd512;
  localparam logic [15:0] FAST_STEP   = 16'd64;     // 1/4 code

  // SEED
  // K is a DCO period in codes, so it falls with the channel's frequency: K(f) = K(2.44 GHz)
  // * 2440 / (2380 + channel), taken as K - K (channel - 60) / 2440 with 1/2440 as 27 / 2^16.
  logic signed [31:0] seed_shift;
  logic [15:0]        seed;

  assign seed_shift = (signed'(32'(k_seed)) * (signed'(32'(channel)) - 32'sd60) * 32'sd27) >>> 16;
  assign seed       = scale_seed ? 16'(signed'(32'(k_seed)) - seed_shift) : k_seed;

  // GATES
  // LMS works on the change of the word from one comparison to the next against the change of
  // the residue, the difference form of the sign-sign update on (1/2 - r). A K error e moves
  // the time error by -e times the residue's change, while an error of one sign left over
  // from a pull-in, or parked by the bang-bang loop inside the count-0 bin, does not change
  // and so does not act. On the plain form such an error walked K away through the mean of
  // sign(1/2 - r) over the residues visited (3 of 5 on fraction 80), and on fraction 99,
  // whose residue falls one unit a cycle, by 40 codes. Only pairs of words near lock act
  // (abs(w) <= 7, about 40 ps). Frozen on integer channels, whose residue never changes.
  logic              in_range;
  logic              acting;
  logic signed [5:0] word_before;
  logic [6:0]        residue_before;
  logic              before_in_range;
  logic signed [6:0] word_change;
  logic signed [7:0] residue_change;

  assign word_change    = 7'(word) - 7'(word_before);
  assign residue_change = 8'(residue) - 8'(residue_before);
  assign in_range       = word_valid && word <= 6'sd7 && word >= -6'sd7;
  assign acting         = run && in_range && before_in_range && fraction != 7'd0 && word_change != 7'sd0;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word_before     <= '0;
      residue_before  <= '0;
      before_in_range <= 1'b0;
    end else begin
      word_before     <= word;
      residue_before  <= residue;
      before_in_range <= in_range;
    end
  end

  // STEP
  // K grows when the word rises as the residue falls: a short DTC leaves the error
  // positive at small residues and negative at large ones.
  logic [9:0]  fast_count;
  logic [4:0]  pressure;      // net steps pushed past a limit
  logic [15:0] step;
  logic        up;
  logic [16:0] k_next;
  logic        past_limit;

  assign step       = (fast_count < FAST_CYCLES) ? FAST_STEP : (16'd256 >> mu);
  assign up         = (word_change > 0) == (residue_change < 0);
  assign k_next     = up ? 17'(k) + 17'(step) : 17'(k) - 17'(step);
  assign past_limit = up ? k_next > K_MAX : k_next < K_MIN;

  // TRIM STEPS
  // The trim steps once 16 more steps have pushed past a limit than have moved K, so the
  // dither of a K that fits just inside a limit does not step it. The ramp current moves
  // about 6.25% a trim step, so K is rescaled by 1/16 and the fast window restarts.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      k                 <= 16'd53504;
      trim              <= 3'd4;
      fast_count        <= '0;
      pressure          <= '0;
      calibration_error <= 1'b0;
    end else if (load) begin
      k                 <= seed;
      trim              <= trim_seed;
      fast_count        <= '0;
      pressure          <= '0;
      calibration_error <= 1'b0;
    end else if (acting && !calibration_error) begin
      if (!past_limit) begin
        k <= k_next[15:0];
        if (fast_count < FAST_CYCLES) fast_count <= fast_count + 10'd1;
        if (pressure != 5'd0) pressure <= pressure - 5'd1;
      end else if (pressure != 5'd15) begin
        k        <= up ? K_MAX[15:0] : K_MIN[15:0];
        pressure <= pressure + 5'd1;
      end else if (up ? trim == 3'd0 : trim == 3'd7) begin
        calibration_error <= 1'b1;
      end else begin
        trim       <= up ? trim - 3'd1 : trim + 3'd1;
        k          <= up ? k - (k >> 4) : k + (k >> 4);
        fast_count <= '0;
        pressure   <= '0;
      end
    end
  end

endmodule
