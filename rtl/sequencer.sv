// Start-up sequencer: bias wait, band search, acquire, DCO gain measurement and lock.
`timescale 1ps/1fs

module sequencer (
  input  logic       clk,
  input  logic       reset_n,

  // REGISTERS
  input  logic       enable,
  input  logic       direct,
  input  logic       lms_hold,
  input  logic       channel_written,

  // UNITS
  input  logic       search_busy,
  input  logic       search_done,
  input  logic       search_range_error,
  input  logic       search_restart,
  input  logic       settled,
  input  logic       lost,
  input  logic       slipping,
  input  logic       track_end,
  input  logic       gain_done,
  input  logic       gain_abort,
  input  logic       calibration_error,

  // CONTROL
  output logic [2:0] state,
  output logic       restart_request,
  output logic       realigning,        // a restart that keeps the bank codes
  output logic       seeds_load,        // take the seed registers
  output logic       k_load,            // take the DTC gain and trim seeds, for a new channel
  output logic       search_start,
  output logic       search_codes,      // the search drives the bank codes
  output logic       start_from_seeds,  // the acquisition starts from the written codes
  output logic       pi_hold,
  output logic       lock_gains,
  output logic       lms_run,
  output logic       lock_clear,
  output logic       gain_start,
  output logic       gain_stop,
  output logic       locked,
  output logic       range_error
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] MEASURE = 3'd4;
  localparam logic [2:0] LOCK    = 3'd5;
  localparam logic [2:0] PARKED  = 3'd6;

  // The bias settles within 0.84 us at every corner.
  localparam logic [10:0] BIAS_CYCLES    = 11'd128;
  localparam logic [10:0] ACQUIRE_CYCLES = 11'd1500;  // above the slowest acquisition of the cycle model
  localparam logic [1:0]  RESTART_CYCLES = 2'd2;
  localparam logic [1:0]  GAIN_TRIES     = 2'd2;

  logic [10:0] timer;
  logic [1:0]  restart_count;
  logic [1:0]  gain_aborts;
  logic        measured;
  logic        rerun;          // loss of lock, time-out or channel write
  logic        from_seeds;

  assign rerun = channel_written
              || (state == ACQUIRE && !direct && timer == ACQUIRE_CYCLES)
              || (state == LOCK && (lost || track_end));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      timer         <= '0;
      restart_count <= '0;
      realigning    <= 1'b0;
      gain_aborts   <= '0;
      measured      <= 1'b0;
      from_seeds    <= 1'b0;
      range_error   <= 1'b0;
      seeds_load    <= 1'b0;
      k_load        <= 1'b0;
      search_start  <= 1'b0;
      gain_start    <= 1'b0;
      lock_clear    <= 1'b0;
    end else begin
      seeds_load   <= 1'b0;
      k_load       <= 1'b0;
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      lock_clear   <= 1'b0;
      timer        <= timer + 11'd1;
      if (restart_count != 2'd0) restart_count <= restart_count - 2'd1;
      if (restart_count == 2'd0) realigning <= 1'b0;

      if (!enable) begin
        state       <= IDLE;
        range_error <= 1'b0;
      end else if (calibration_error && state != PARKED) begin
        state <= PARKED;
      end else if (state != IDLE && state != BIAS && rerun) begin
        // In the start-from-codes mode no search runs: the acquisition restarts from the codes.
        range_error <= 1'b0;
        lock_clear  <= 1'b1;
        timer       <= '0;
        k_load      <= channel_written;
        if (direct) begin
          state         <= ACQUIRE;
          restart_count <= RESTART_CYCLES;
        end else begin
          state        <= SEARCH;
          search_start <= 1'b1;
        end
      end else begin
        case (state)
          IDLE: begin
            seeds_load  <= 1'b1;
            k_load      <= 1'b1;
            measured    <= direct;
            from_seeds  <= direct;
            gain_aborts <= '0;
            timer       <= '0;
            if (direct) begin
              state         <= ACQUIRE;
              restart_count <= RESTART_CYCLES;
              lock_clear    <= 1'b1;
            end else state <= BIAS;
          end
          BIAS: if (timer == BIAS_CYCLES) begin
            state        <= SEARCH;
            search_start <= 1'b1;
          end
          SEARCH: if (search_done) begin
            if (search_range_error) begin
              state       <= PARKED;
              range_error <= 1'b1;
            end else begin
              state         <= ACQUIRE;
              restart_count <= RESTART_CYCLES;
              lock_clear    <= 1'b1;
              timer         <= '0;
              from_seeds    <= 1'b0;
            end
          end
          // A phase error past the TDC's range is left to grow for 32 cycles at most: the divider is
          // realigned with the codes kept, so the integral never winds up on nanoseconds of phase
          // that it must then unwind by overshooting the frequency.
          ACQUIRE: if (slipping && restart_count == 2'd0) begin
            restart_count <= RESTART_CYCLES;
            realigning    <= 1'b1;
          end else if (settled && restart_count == 2'd0) begin
            lock_clear <= 1'b1;
            if (measured) state <= LOCK;
            else begin
              state      <= MEASURE;
              gain_start <= 1'b1;
            end
          end
          MEASURE: if (gain_done || gain_abort) begin
            // After two spoilt measurements the seeds stand, so a noisy loop still locks.
            state      <= ACQUIRE;
            lock_clear <= 1'b1;
            timer      <= '0;
            if (gain_done || gain_aborts == GAIN_TRIES - 2'd1) measured <= 1'b1;
            if (gain_abort) gain_aborts <= gain_aborts + 2'd1;
          end
          LOCK: ;
          PARKED: ;
          default: state <= IDLE;
        endcase
      end
    end
  end

  // OUTPUTS
  assign restart_request  = state == IDLE || state == BIAS || state == PARKED || restart_count != 2'd0
                         || (state == SEARCH && (search_restart || !search_busy));
  assign search_codes     = state == SEARCH || state == BIAS;
  assign start_from_seeds = from_seeds;
  assign pi_hold          = state != ACQUIRE && state != MEASURE && state != LOCK;
  assign lock_gains       = state == LOCK;
  assign lms_run          = (state == ACQUIRE || state == MEASURE || state == LOCK) && !lms_hold && restart_count == 2'd0;
  assign gain_stop        = state != MEASURE;
  assign locked           = state == LOCK;

endmodule
