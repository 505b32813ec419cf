// Binary search of the coarse band on the PFD sign, with a check of the end bands.
`timescale 1ps/1fs

module band_search (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic signed [5:0] word,
  output logic [4:0]        coarse,
  output logic [4:0]        track_preset,
  output logic              restart_request,
  output logic              busy,
  output logic              done,          // one cycle
  output logic              range_error
);

  localparam int RESTART_CYCLES = 2;
  localparam logic [4:0] TRACK_SEARCH = 5'd4;   // four units toward high frequency

  typedef enum logic [1:0] {IDLE, TRIAL, CHECK} phase_t;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [8:0] count;
  logic [8:0] wait_cycles;
  logic       fast;        // div_o ahead of ref_d at the end of the wait
  logic [4:0] kept;

  // WAITS
  // 32 cycles a step, 64 for the last two, and 256 at the end band's tracking extreme,
  // where a target 1 MHz away must still turn the sign past one DCO period of start offset.
  always_comb begin
    if (phase == CHECK) wait_cycles = 9'(RESTART_CYCLES + 256);
    else if (bit_index <= 3'd1) wait_cycles = 9'(RESTART_CYCLES + 64);
    else wait_cycles = 9'(RESTART_CYCLES + 32);
  end

  assign fast            = word < 0;
  assign kept            = fast ? coarse : coarse & ~(5'd1 << bit_index);
  assign restart_request = phase != IDLE && count < 9'(RESTART_CYCLES);
  assign busy            = phase != IDLE;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase        <= IDLE;
      bit_index    <= 3'd4;
      count        <= '0;
      coarse       <= 5'd16;
      track_preset <= TRACK_SEARCH;
      done         <= 1'b0;
      range_error  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase        <= TRIAL;
        bit_index    <= 3'd4;
        count        <= '0;
        coarse       <= 5'd16;
        track_preset <= TRACK_SEARCH;
        range_error  <= 1'b0;
      end else if (phase != IDLE) begin
        count <= count + 9'd1;

        if (count == wait_cycles) begin
          count <= '0;

          if (phase == CHECK) begin
            // A band 0 still slow at its highest frequency, or a band 31 still fast at its lowest
            range_error <= (coarse == 5'd0) ? !fast : fast;
            phase       <= IDLE;
            done        <= 1'b1;
          end else if (bit_index != 3'd0) begin
            coarse    <= kept | (5'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
          end else if (kept == 5'd0 || kept == 5'd31) begin
            coarse       <= kept;
            track_preset <= (kept == 5'd0) ? 5'd0 : 5'd16;
            phase        <= CHECK;
          end else begin
            coarse <= kept;
            phase  <= IDLE;
            done   <= 1'b1;
          end
        end
      end
    end
  end

endmodule
