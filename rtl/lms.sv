// Sign-sign LMS of the DTC gain in gears, with trim steps when the gain leaves its range.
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
  input  logic              locked,        // fine steps at 2^-mu codes alone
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

  // K is kept inside 136 to 248 codes by the trim, so a K that settles near a limit is
  // trimmed during acquisition and not later in lock, where a trim step moves the phase.
  localparam logic [16:0] K_HIGH = 17'(248 << 8);
  localparam logic [16:0] K_LOW  = 17'(136 << 8);

  // SEED
  // K is a DCO period in codes, so it falls with the channel's frequency: K(f) = K(2.44 GHz)
  // * 2440 / (2380 + channel), taken as K - K (channel - 60) / 2440 with 1/2440 as 27 / 2^16.
  logic signed [31:0] seed_shift;
  logic [15:0]        seed;

  assign seed_shift = (signed'(32'(k_seed)) * (signed'(32'(channel)) - 32'sd60) * 32'sd27) >>> 16;
  assign seed       = scale_seed ? 16'(signed'(32'(k_seed)) - seed_shift) : k_seed;

  // EVENTS
  // A K error e moves the time error by -e times the residue's change, so the error jumps where
  // the run of equal residue steps breaks (a wrap of the accumulator), while a frequency error,
  // which moves the error by the same amount every cycle, does not. The coarse step and the
  // vote of the slow fractions are taken only at these events. Full-scale words are clipped and
  // never used.
  logic signed [5:0] word_1, word_2;
  logic [6:0]        residue_1, residue_2;
  logic              usable, usable_1, usable_2;
  logic signed [7:0] residue_step, residue_step_1;
  logic              event_seen;
  logic              residue_rises;  // the residue's second difference is positive

  assign usable         = word_valid && word != 6'sd31 && word != -6'sd31;
  assign residue_step   = 8'(residue) - 8'(residue_1);
  assign residue_step_1 = 8'(residue_1) - 8'(residue_2);
  assign event_seen     = run && fraction != 7'd0 && residue_step != residue_step_1;
  assign residue_rises  = residue_step > residue_step_1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word_1    <= '0;
      word_2    <= '0;
      residue_1 <= '0;
      residue_2 <= '0;
      usable_1  <= 1'b0;
      usable_2  <= 1'b0;
    end else begin
      word_1    <= word;
      word_2    <= word_1;
      residue_1 <= residue;
      residue_2 <= residue_1;
      usable_1  <= usable;
      usable_2  <= usable_1;
    end
  end

  // JUMP BY SECOND DIFFERENCE
  // The second difference of the word over the event, in half TDC steps.
  logic signed [7:0] curvature;
  logic [6:0]        magnitude;
  logic              curvature_usable;

  assign curvature        = 8'(word) - 8'(2 * 8'(word_1)) + 8'(word_2);
  assign magnitude        = curvature < 0 ? 7'(-curvature) : 7'(curvature);
  assign curvature_usable = event_seen && usable && usable_1 && usable_2 && curvature != 8'sd0;

  // JUMP BY WINDOWS
  // On fractions within 6 of an integer the wraps lie 16 cycles or more apart, and in lock the
  // loop sits for tens of cycles on one side of the sign's threshold before and after each,
  // so the second difference of three words follows the dither more than a jump under one step.
  // There the jump is read as the sum of the 8 words after the wrap less the sum of the 8
  // before, which a period-2 dither leaves alone, and the vote is cast 8 cycles late.
  localparam int WINDOW = 8;

  logic signed [5:0] words [2*WINDOW];       // words[0] is the newest
  logic [2*WINDOW-1:0] usable_history;
  logic signed [8:0] recent_sum, older_sum;
  logic signed [9:0] window_jump;
  logic              slow_fraction;
  logic              wrap_seen;              // the big residue step of an isolated wrap
  logic [3:0]        wrap_age;               // cycles since that wrap, judged at WINDOW
  logic              wrap_pending;
  logic              wrap_rises;
  logic              window_usable;

  assign slow_fraction = fraction <= 7'd6 || fraction >= 7'd94;
  assign wrap_seen     = event_seen && (residue_step > 8'sd49 || residue_step < -8'sd49);
  assign window_jump   = 10'(recent_sum) - 10'(older_sum);
  assign window_usable = wrap_pending && wrap_age == 4'(WINDOW) && run && &usable_history
                      && window_jump != 10'sd0;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int i = 0; i < 2 * WINDOW; i++) words[i] <= '0;
      usable_history <= '0;
      recent_sum     <= '0;
      older_sum      <= '0;
      wrap_pending   <= 1'b0;
      wrap_age       <= '0;
      wrap_rises     <= 1'b0;
    end else begin
      words[0] <= usable ? word : '0;
      for (int i = 1; i < 2 * WINDOW; i++) words[i] <= words[i-1];
      usable_history <= {usable_history[2*WINDOW-2:0], usable};
      recent_sum     <= recent_sum + 9'(usable ? word : 6'sd0) - 9'(words[WINDOW-1]);
      older_sum      <= older_sum + 9'(words[WINDOW-1]) - 9'(words[2*WINDOW-1]);

      if (slow_fraction && wrap_seen) begin
        wrap_pending <= 1'b1;
        wrap_age     <= '0;
        wrap_rises   <= residue_rises;
      end else if (wrap_pending) begin
        if (wrap_age == 4'(WINDOW)) wrap_pending <= 1'b0;
        wrap_age <= wrap_age + 4'd1;
      end
    end
  end

  // VOTE
  // K grows when the word jumps against the residue's jump: a short DTC leaves the error
  // positive at small residues and negative at large ones. On the other fractions the residue
  // moves by a large step every few cycles, and every change of the word votes against the
  // change of the residue.
  localparam logic [6:0]  COARSE_MIN = 7'd8;       // four TDC steps, above any dither
  localparam logic [16:0] COARSE_GAIN = 17'd384;   // 1.5 codes a half step of jump
  localparam logic [16:0] COARSE_MAX = 17'd8192;   // 32 codes
  localparam logic [16:0] PRESSURE_TRIM = 17'd1024; // 4 codes
  localparam logic [2:0]  HOLDOFF = 3'd5;

  logic       coarse;
  logic       fine;
  logic       acting;
  logic       up;
  logic [2:0] holdoff;
  logic signed [6:0] word_change;
  logic              change_usable;

  assign word_change   = 7'(word) - 7'(word_1);
  assign change_usable = run && fraction != 7'd0 && usable && usable_1 && word_change != 7'sd0;

  assign coarse = curvature_usable && magnitude >= COARSE_MIN;
  assign fine   = slow_fraction ? window_usable : change_usable;
  assign acting = (coarse || fine) && holdoff == 3'd0 && !calibration_error;

  always_comb begin
    if (coarse) up = (curvature > 0) != residue_rises;
    else if (slow_fraction) up = (window_jump > 0) != wrap_rises;
    else up = (word_change > 0) == (residue_step < 0);
  end

  // STEP
  // A jump of four TDC steps or more takes a coarse step of 1.5 codes a half step of jump,
  // about half the K error at every corner (a half step is 2.9 to 3.4 codes of K), and the next
  // events are held off until the new K has reached all three words. Smaller jumps take the
  // fine gear, which starts at 2 codes, halves at each reversal down to 2^-mu codes and doubles
  // after three steps the same way, so one vote that noise turned round does not leave a far K
  // to crawl. In lock every fine step is 2^-mu codes, because the doubling there let K wander by
  // a code or more on the votes of the bang-bang dither.
  logic [3:0]  gear;             // fine step 2^(1 - gear) codes
  logic [1:0]  same;             // fine steps in a row the same way
  logic        up_before;        // direction of the last fine step
  logic [16:0] coarse_step;
  logic [16:0] step;
  logic [16:0] k_next;
  logic [16:0] excess;           // past the trim's soft limit, 8.8
  logic [16:0] pressure;         // codes pushed past a soft limit, net of moves back, 8.8
  logic [16:0] pressure_next;
  logic        past_soft;
  logic [16:0] k_trimmed;

  assign coarse_step   = 17'(magnitude) * COARSE_GAIN;
  assign step          = coarse ? (coarse_step > COARSE_MAX ? COARSE_MAX : coarse_step)
                       : locked ? (17'd256 >> mu) : (17'd512 >> gear);
  assign k_next        = up ? 17'(k) + step : 17'(k) - step;
  assign past_soft     = up ? k_next > K_HIGH : k_next < K_LOW;
  assign excess        = up ? k_next - K_HIGH : K_LOW - k_next;
  assign pressure_next = pressure + excess;
  // the ramp current moves about 6.25% a trim step, so K is rescaled by 1/16 from its aim
  assign k_trimmed     = up ? k_next - (k_next >> 4) : k_next + (k_next >> 4);

  // TRIM STEPS
  // The trim steps once K has been pushed 4 codes past a soft limit, net of its moves back, so
  // the dither of a K that fits just inside does not step it. Up to a hard limit K still moves.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      k                 <= 16'd53504;
      trim              <= 3'd4;
      gear              <= '0;
      same              <= '0;
      up_before         <= 1'b0;
      holdoff           <= '0;
      pressure          <= '0;
      calibration_error <= 1'b0;
    end else if (load) begin
      k                 <= seed;
      trim              <= trim_seed;
      gear              <= '0;
      same              <= '0;
      up_before         <= 1'b0;
      holdoff           <= '0;
      pressure          <= '0;
      calibration_error <= 1'b0;
    end else begin
      if (holdoff != 3'd0) holdoff <= holdoff - 3'd1;

      if (acting) begin
        if (coarse) begin
          holdoff <= HOLDOFF;
          gear    <= '0;
          same    <= '0;
        end else begin
          up_before <= up;
          if (up != up_before) begin
            same <= '0;
            if (gear <= 4'(mu)) gear <= gear + 4'd1;
          end else if (same == 2'd2) begin
            same <= '0;
            if (gear != 4'd0) gear <= gear - 4'd1;
          end else same <= same + 2'd1;
        end

        if (!past_soft) begin
          k        <= k_next[15:0];
          pressure <= (pressure > step) ? pressure - step : '0;
        end else if (pressure_next < PRESSURE_TRIM) begin
          k        <= (k_next > K_MAX) ? K_MAX[15:0] : (k_next < K_MIN) ? K_MIN[15:0] : k_next[15:0];
          pressure <= pressure_next;
        end else if (up ? trim == 3'd0 : trim == 3'd7) begin
          calibration_error <= 1'b1;
        end else begin
          trim     <= up ? trim - 3'd1 : trim + 3'd1;
          k        <= (k_trimmed > K_MAX) ? K_MAX[15:0] : (k_trimmed < K_MIN) ? K_MIN[15:0] : k_trimmed[15:0];
          gear     <= '0;
          same     <= '0;
          pressure <= '0;
        end
      end
    end
  end

endmodule
