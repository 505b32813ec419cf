// DTC code round(K * (100 - acc) / 100) for a gain K in 8.8, saturated at 255.
`timescale 1ps/1fs

module dtc_encoder (
  input  logic [15:0] k_gain,
  input  logic [6:0]  acc,     // 0..99
  output logic [7:0]  code
);

  logic [6:0]  complement;  // 100 - acc
  logic [23:0] scaled;      // 256 * 100 * code, plus half a code
  logic [15:0] hundreds;    // below 25651
  logic [31:0] product;
  logic [8:0]  quotient;

  assign complement = 7'd100 - acc;
  assign scaled     = 24'(k_gain) * 24'(complement) + 24'd12800;
  assign hundreds   = 16'(scaled >> 8);

  // Divide by 100 as a multiply by 5243 / 2^19, exact for every dividend below 2^15.
  assign product  = 32'(hundreds) * 32'd5243;
  assign quotient = 9'(product >> 19);

  assign code = (quotient > 9'd255) ? 8'd255 : 8'(quotient);

endmodule
