// Lock after 64 cycles within the innermost bins, loss after 8 full-scale words.
`timescale 1ps/1fs

module lock_detect (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              clear,
  input  logic              word_valid,
  input  logic signed [5:0] word,
  output logic              settled,     // 64 cycles in a row with abs(w) <= 1
  output logic              lost         // 8 cycles in a row at full scale
);

  localparam logic [6:0] LOCK_CYCLES = 7'd64;
  localparam logic [3:0] LOSS_CYCLES = 4'd8;

  logic [6:0] inner_count;
  logic [3:0] full_count;
  logic       inner;
  logic       full;

  assign inner   = word_valid && (word == 6'sd1 || word == -6'sd1);
  assign full    = word_valid && (word == 6'sd31 || word == -6'sd31);
  assign settled = inner_count == LOCK_CYCLES;
  assign lost    = full_count == LOSS_CYCLES;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      inner_count <= '0;
      full_count  <= '0;
    end else if (clear) begin
      inner_count <= '0;
      full_count  <= '0;
    end else begin
      if (!inner) inner_count <= '0;
      else if (!settled) inner_count <= inner_count + 7'd1;

      if (!full) full_count <= '0;
      else if (!lost) full_count <= full_count + 4'd1;
    end
  end

endmodule
