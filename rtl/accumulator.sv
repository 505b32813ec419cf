// Modulo-100 accumulator of the channel fraction.
`timescale 1ps/1fs

module accumulator (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clear,     // restart: load the start residue
  input  logic [6:0] start,     // 0..99
  input  logic [6:0] fraction,  // 0..99
  output logic [6:0] acc,       // 0..99
  output logic       carry
);

  logic [7:0] sum;

  assign sum = {1'b0, acc} + {1'b0, fraction};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acc   <= '0;
      carry <= 1'b0;
    end else if (clear) begin
      acc   <= start;
      carry <= 1'b0;
    end else if (sum >= 8'd100) begin
      acc   <= 7'(sum - 8'd100);
      carry <= 1'b1;
    end else begin
      acc   <= sum[6:0];
      carry <= 1'b0;
    end
  end

endmodule
