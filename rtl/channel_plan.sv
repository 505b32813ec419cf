// Divider base modulus and accumulator fraction of a channel.
`timescale 1ps/1fs

module channel_plan (
  input  logic [6:0] channel,
  output logic [3:0] p,
  output logic [6:0] fraction
);

  logic [6:0] held;    // channels above 120 are held at 120
  logic [7:0] offset;  // 80 + channel, so N = 23 + offset / 100

  assign held   = (channel > 7'd120) ? 7'd120 : channel;
  assign offset = 8'd80 + {1'b0, held};

  assign p        = (offset >= 8'd200) ? 4'd9 : (offset >= 8'd100) ? 4'd8 : 4'd7;
  assign fraction = (offset >= 8'd200) ? 7'(offset - 8'd200)
                  : (offset >= 8'd100) ? 7'(offset - 8'd100)
                  : 7'(offset);

endmodule
