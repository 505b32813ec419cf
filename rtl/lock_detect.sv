// Lock after 128 cycles within the innermost bins with both signs, loss after 8 full-scale words.
`timescale 1ps/1fs

module lock_detect (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              clear,
  input  logic              word_valid,
  input  logic signed [5:0] word,
  output logic              settled,     // 128 cycles in a row with abs(w) <= 1, balanced
  output logic              lost,        // 8 cycles in a row at full scale
  output logic              slipping     // 32 cycles in a row at full scale
);

  // A window longer than the residue's longest period (100 cycles on fractions 1 and 99) holds
  // at least one wrap of the accumulator, where a DTC gain error shows as a jump.
  localparam logic [7:0] LOCK_CYCLES = 8'd128;
  localparam logic [7:0] SIDE_MIN    = 8'd32;   // words of each sign in the run
  localparam logic [5:0] LOSS_CYCLES = 6'd8;
  localparam logic [5:0] SLIP_CYCLES = 6'd32;

  logic [7:0] inner_count;
  logic [7:0] positive_count;
  logic [7:0] positives;
  logic [5:0] full_count;
  logic       inner;
  logic       full;

  // A phase held at one edge of the count-0 bin by a frequency error the integral has not yet
  // taken up reads one sign throughout; a settled bang-bang loop reads both.
  assign inner    = word_valid && (word == 6'sd1 || word == -6'sd1);
  assign full     = word_valid && (word == 6'sd31 || word == -6'sd31);
  assign lost      = full_count >= LOSS_CYCLES;
  assign slipping  = full_count == SLIP_CYCLES;
  assign positives = positive_count + 8'(word > 0);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      inner_count    <= '0;
      positive_count <= '0;
      full_count     <= '0;
      settled        <= 1'b0;
    end else if (clear) begin
      inner_count    <= '0;
      positive_count <= '0;
      full_count     <= '0;
      settled        <= 1'b0;
    end else begin
      if (!inner) begin
        inner_count    <= '0;
        positive_count <= '0;
        settled        <= 1'b0;
      end else if (inner_count == LOCK_CYCLES - 8'd1) begin
        // The run's last word completes a window: judged, then a new window starts.
        settled        <= settled || (positives >= SIDE_MIN && positives <= LOCK_CYCLES - SIDE_MIN);
        inner_count    <= '0;
        positive_count <= '0;
      end else begin
        inner_count    <= inner_count + 8'd1;
        positive_count <= positives;
      end

      if (!full) full_count <= '0;
      else if (!slipping) full_count <= full_count + 6'd1;
    end
  end

endmodule
