// Mid-riser TDC word from the Vernier thermometer and the PFD sign.
`timescale 1ps/1fs

module tdc_word (
  input  logic [14:0]       q,
  input  logic              sign,
  output logic signed [5:0] word   // -31..31, odd
);

  logic [3:0] count;
  logic [5:0] magnitude;

  // Counting ones rather than finding the first zero tolerates a bubble.
  always_comb begin
    count = '0;
    for (int i = 0; i < 15; i++) count = count + 4'(q[i]);

    magnitude = {1'b0, count, 1'b1};
    word = sign ? signed'(magnitude) : -signed'(magnitude);
  end

endmodule
