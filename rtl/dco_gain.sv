// Measures the fine codes in one tracking unit and in one MHz, in closed loop.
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
  output logic signed [1:0] track_step,      // one cycle
  output logic signed [1:0] fraction_offset,
  output logic [9:0]        fine_per_mhz,    // 6.4
  output logic [9:0]        fine_per_track   // 6.4
);

  // The DCO's mean frequency over a window is the mean of its codes, as long as the phase
  // error is within the TDC's innermost bins at both ends. A tracking step and a 1 MHz
  // step of the channel (one fraction unit of the reference) each move the mean fine code
  // by the figure sought. The loop is given 128 cycles to pull in after each step, which
  // leaves under 0.3 fine codes of mean error from the integral's slow tail.
  localparam logic [7:0] SETTLE = 8'd127;
  localparam logic [7:0] WINDOW = 8'd127;
  localparam logic [9:0] SPAN_MIN = 10'd32;    // 2 fine codes
  localparam logic [9:0] SPAN_MAX = 10'd768;   // 48 fine codes

  typedef enum logic [2:0] {IDLE, BEFORE, TRACK_SETTLE, TRACK_MEAN, OFFSET_SETTLE, OFFSET_MEAN, RESTORE} step_t;

  step_t       step;
  logic [7:0]  count;
  logic [14:0] sum;
  logic [14:0] total;         // the window's sum with this cycle's code
  logic [14:0] sum_before;
  logic [14:0] sum_track;
  logic [9:0]  per_track;
  logic [9:0]  per_track_held;
  logic [9:0]  per_mhz;
  logic        bad;
  logic        high;

  // A full-scale word or a fine bank at its end spoils a mean.
  assign bad   = (word_valid && (word == 6'sd31 || word == -6'sd31)) || fine_count == 7'd0 || fine_count == 7'd64;
  assign total = sum + 15'(fine_count);
  assign high  = total > 15'(32 * 128);

  // Means over 128 cycles, in 6.4
  function automatic logic [9:0] mean_step(input logic [14:0] a, input logic [14:0] b);
    mean_step = 10'(((a > b) ? a - b : b - a) >> 3);
  endfunction

  assign per_track = mean_step(total, sum_before);
  assign per_mhz   = mean_step(total, sum_track);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step            <= IDLE;
      count           <= '0;
      sum             <= '0;
      sum_before      <= '0;
      sum_track       <= '0;
      per_track_held  <= '0;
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
      end else if ((step == BEFORE || step == TRACK_MEAN || step == OFFSET_MEAN) && bad) begin
        step            <= IDLE;
        fraction_offset <= '0;
        abort           <= 1'b1;
      end else if (step != IDLE) begin
        count <= count + 8'd1;

        case (step)
          BEFORE: begin
            sum <= total;
            if (count == WINDOW) begin
              // Step tracking toward the side that brings fine back to the centre.
              sum_before <= total;
              track_step <= high ? 2'sd1 : -2'sd1;
              step       <= TRACK_SETTLE;
              count      <= '0;
            end
          end
          TRACK_SETTLE: if (count == SETTLE) begin
            step  <= TRACK_MEAN;
            count <= '0;
            sum   <= '0;
          end
          TRACK_MEAN: begin
            sum <= total;
            if (count == WINDOW) begin
              if (per_track < SPAN_MIN || per_track > SPAN_MAX) begin
                step  <= IDLE;
                abort <= 1'b1;
              end else begin
                // A higher channel needs a faster DCO, which lowers the fine code.
                sum_track       <= total;
                per_track_held  <= per_track;
                step            <= OFFSET_SETTLE;
                count           <= '0;
                fraction_offset <= high ? ((fraction == 7'd99) ? -2'sd1 : 2'sd1)
                                        : ((fraction == 7'd0) ? 2'sd1 : -2'sd1);
              end
            end
          end
          OFFSET_SETTLE: if (count == SETTLE) begin
            step  <= OFFSET_MEAN;
            count <= '0;
            sum   <= '0;
          end
          OFFSET_MEAN: begin
            sum <= total;
            if (count == WINDOW) begin
              fraction_offset <= '0;
              if (per_mhz < 10'd16 || per_mhz > 10'd1008) begin
                step  <= IDLE;
                abort <= 1'b1;
              end else begin
                fine_per_track <= per_track_held;
                fine_per_mhz   <= per_mhz;
                step           <= RESTORE;
                count          <= '0;
              end
            end
          end
          RESTORE: if (count == SETTLE) begin
            step <= IDLE;
            done <= 1'b1;
          end
          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
