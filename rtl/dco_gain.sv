// Measures the fine codes in one MHz and in one tracking unit, in closed loop.
`timescale 1ps/1fs

module dco_gain (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              load,            // take the seeds
  input  logic [9:0]        fine_per_mhz_seed,
  input  logic [9:0]        fine_per_track_seed,
  input  logic              start,
  input  logic              stop,            // the sequencer left the measurement
  input  logic [6:0]        fine_count,
  input  logic [6:0]        fraction,
  input  logic              word_valid,
  input  logic signed [5:0] word,
  output logic              done,            // one cycle, new figures taken
  output logic              abort,           // one cycle, figures kept
  output logic              measuring,       // handover held
  output logic signed [1:0] track_step,      // one cycle
  output logic signed [2:0] fraction_offset,
  output logic [9:0]        fine_per_mhz,    // 6.4
  output logic [9:0]        fine_per_track   // 6.4
);

  // The DCO's mean frequency over a window is the mean of its codes, as long as the phase
  // error is within the TDC's innermost bins at both ends. A tracking step together with a
  // 1 MHz step of the channel (one fraction unit of the reference) the same way in frequency
  // moves the mean fine code by fine_per_track - fine_per_mhz, which stays inside the fine bank
  // even where one tracking unit alone would not (39.6 fine codes at a 30 kHz fine step). It is
  // taken away from the centre, so that a 1 MHz step of the channel alone then fits the other
  // way and gives fine_per_mhz. Each step is given 128 cycles to pull in, and the phase drift
  // left over each mean is taken out (PHASE DRIFT).
  localparam logic [7:0] SETTLE = 8'd127;
  localparam logic [7:0] WINDOW = 8'd127;
  localparam logic signed [16:0] SPAN_MIN = 17'sd32;    // 2 fine codes
  localparam logic signed [16:0] SPAN_MAX = 17'sd896;   // 56 fine codes, a handover still clears the thresholds
  localparam logic signed [16:0] MHZ_MIN  = 17'sd16;    // 1 fine code
  localparam logic signed [16:0] MHZ_MAX  = 17'sd1008;  // 63 fine codes

  typedef enum logic [2:0] {IDLE, BEFORE, BOTH_SETTLE, BOTH_MEAN, MHZ_SETTLE, MHZ_MEAN, RESTORE} step_t;

  step_t              step;
  logic [7:0]         count;
  logic [14:0]        sum;
  logic [14:0]        total;       // the window's sum with this cycle's code
  logic [14:0]        sum_before;
  logic [14:0]        sum_both;
  logic signed [16:0] per_mhz_raw; // 6.4, before the phase drift is taken out
  logic signed [16:0] per_mhz;
  logic signed [16:0] difference;  // fine_per_track - fine_per_mhz, 6.4
  logic signed [6:0]  word_first;  // word at the start of a mean
  logic signed [6:0]  drift_before;
  logic signed [6:0]  drift_both;
  logic signed [6:0]  drift_mhz;
  logic signed [19:0] per_word;    // sum units a word unit of drift
  logic signed [19:0] target_before;
  logic signed [19:0] target_both;
  logic signed [19:0] target_mhz;
  logic signed [1:0]  both;        // tracking step, with the channel one unit the other way
  logic signed [1:0]  both_next;
  logic signed [1:0]  channel;     // channel step after it, +1 raises the channel
  logic signed [1:0]  channel_next;
  logic               bad;
  logic               high;

  // A full-scale word or a fine bank at its end spoils a mean.
  assign bad       = (word_valid && (word == 6'sd31 || word == -6'sd31)) || fine_count == 7'd0 || fine_count == 7'd64;
  assign measuring = step != IDLE && step != RESTORE;
  assign total     = sum + 15'(fine_count);
  assign high      = total > 15'(32 * 128);

  // Mean fine code moved by a step, over 128 cycles, in 6.4
  function automatic logic signed [16:0] moved(input logic [14:0] first, input logic [14:0] second,
                                               input logic signed [1:0] sense);
    logic signed [16:0] change;
    change = (signed'(17'(first)) - signed'(17'(second))) >>> 3;
    moved  = (sense < 0) ? -change : change;
  endfunction

  // A fraction offset must keep the fraction within 0..99.
  function automatic logic fits(input logic [6:0] base, input logic signed [2:0] offset);
    logic signed [8:0] moved_fraction;
    moved_fraction = signed'(9'(base)) + 9'(offset);
    fits = moved_fraction >= 0 && moved_fraction <= 9'sd99;
  endfunction

  // Tracking up lowers the fine code by fine_per_track, the channel down raises it by
  // fine_per_mhz. The pair goes up from a fine code below the centre and down from one above.
  assign both_next    = (high ? fits(fraction, 3'sd1) : !fits(fraction, -3'sd1)) ? -2'sd1 : 2'sd1;
  assign channel_next = (high ? fits(fraction, 3'(-both) + 3'sd1) : !fits(fraction, 3'(-both) - 3'sd1))
                      ? 2'sd1 : -2'sd1;
  // PHASE DRIFT
  // A mean over a window whose phase error moved is off the code of the target frequency by the
  // drift: a word unit (half a TDC step, about 6 ps) over 128 cycles is 11.4 kHz at 2.44 GHz, or
  // 1.46 fine_per_mhz in units of the window's sum. The drift is scaled with the uncorrected
  // figure, which is close enough for a correction of a tenth.
  function automatic logic signed [19:0] target(input logic [14:0] window, input logic signed [6:0] drift,
                                                input logic signed [19:0] scale);
    target = signed'(20'(window)) - 20'(drift) * scale;
  endfunction

  assign drift_mhz     = 7'(word) - word_first;
  assign per_mhz_raw   = moved(sum_both, total, channel);
  assign per_word      = (20'(per_mhz_raw) * 20'sd3) >>> 5;
  assign target_before = target(sum_before, drift_before, per_word);
  assign target_both   = target(sum_both, drift_both, per_word);
  assign target_mhz    = target(total, drift_mhz, per_word);
  assign per_mhz       = 17'(((channel < 0) ? target_mhz - target_both : target_both - target_mhz) >>> 3);
  assign difference    = 17'(((both < 0) ? target_both - target_before : target_before - target_both) >>> 3);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step            <= IDLE;
      count           <= '0;
      sum             <= '0;
      sum_before      <= '0;
      sum_both        <= '0;
      word_first      <= '0;
      drift_before    <= '0;
      drift_both      <= '0;
      both            <= 2'sd1;
      channel         <= 2'sd1;
      done            <= 1'b0;
      abort           <= 1'b0;
      track_step      <= '0;
      fraction_offset <= '0;
      fine_per_mhz    <= 10'd190;
      fine_per_track  <= 10'd224;
    end else begin
      done       <= 1'b0;
      abort      <= 1'b0;
      track_step <= '0;

      if (load) begin
        step            <= IDLE;
        fraction_offset <= '0;
        fine_per_mhz    <= fine_per_mhz_seed;
        fine_per_track  <= fine_per_track_seed;
      end else if (stop) begin
        step            <= IDLE;
        fraction_offset <= '0;
      end else if (start) begin
        step  <= BEFORE;
        count <= '0;
        sum   <= '0;
      end else if ((step == BEFORE || step == BOTH_MEAN || step == MHZ_MEAN) && bad) begin
        step            <= IDLE;
        fraction_offset <= '0;
        abort           <= 1'b1;
      end else if (step != IDLE) begin
        count <= count + 8'd1;

        case (step)
          BEFORE: begin
            sum <= total;
            if (count == 8'd0) word_first <= 7'(word);
            if (count == WINDOW) begin
              sum_before      <= total;
              drift_before    <= 7'(word) - word_first;
              both            <= both_next;
              track_step      <= both_next;
              fraction_offset <= 3'(-both_next);
              step            <= BOTH_SETTLE;
              count           <= '0;
            end
          end
          BOTH_SETTLE: if (count == SETTLE) begin
            step  <= BOTH_MEAN;
            count <= '0;
            sum   <= '0;
          end
          BOTH_MEAN: begin
            sum <= total;
            if (count == 8'd0) word_first <= 7'(word);
            if (count == WINDOW) begin
              sum_both        <= total;
              drift_both      <= 7'(word) - word_first;
              channel         <= channel_next;
              fraction_offset <= 3'(-both) + 3'(channel_next);
              step            <= MHZ_SETTLE;
              count           <= '0;
            end
          end
          MHZ_SETTLE: if (count == SETTLE) begin
            step  <= MHZ_MEAN;
            count <= '0;
            sum   <= '0;
          end
          MHZ_MEAN: begin
            sum <= total;
            if (count == 8'd0) word_first <= 7'(word);
            if (count == WINDOW) begin
              fraction_offset <= '0;
              if (per_mhz < MHZ_MIN || per_mhz > MHZ_MAX
                  || difference + per_mhz < SPAN_MIN || difference + per_mhz > SPAN_MAX) begin
                step  <= IDLE;
                abort <= 1'b1;
              end else begin
                fine_per_mhz   <= 10'(per_mhz);
                fine_per_track <= 10'(difference + per_mhz);
                step           <= RESTORE;
                count          <= '0;
              end
            end
          end
          // The restore is left twice the settling time, so the step back has settled before the
          // sequencer judges lock again.
          RESTORE: if (count == 8'd255) begin
            step <= IDLE;
            done <= 1'b1;
          end
          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
