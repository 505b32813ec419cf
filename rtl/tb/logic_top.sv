// Top of the logic bench: the controller with its reference clock and one observation vector.
`timescale 1ps/1fs

module logic_top (
  input  logic         rst_n,
  input  logic [3:0]   reg_address,
  input  logic [15:0]  reg_write_data,
  input  logic         reg_write_enable,
  input  logic [15:0]  tdc,              // {sign, q}
  output logic [15:0]  reg_read_data,
  output logic [129:0] observed
);

  // 100 MHz reference, both edges used by the controller
  logic ref_clk = 1'b0;

  always #5000 ref_clk = ~ref_clk;

  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [2:0]  trim;
  logic [3:0]  p;
  logic        carry;
  logic        restart;
  logic signed [5:0] word;
  logic        locked;

  orislope_ctrl dut (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .reg_address      (reg_address),
    .reg_write_data   (reg_write_data),
    .reg_write_enable (reg_write_enable),
    .reg_read_data    (reg_read_data),
    .q                (tdc[14:0]),
    .sign             (tdc[15]),
    .coarse           (coarse),
    .track            (track),
    .fine             (fine),
    .dtc_code         (dtc_code),
    .trim             (trim),
    .p                (p),
    .carry            (carry),
    .restart          (restart),
    .word             (word),
    .locked           (locked)
  );

  // One read a cycle for the bench: the outputs, with the state, K and the error flags from inside.
  assign observed = {dut.calibration_error, dut.range_error, dut.k_gain, dut.state, locked, restart, carry,
                     p, trim, dtc_code, coarse, track, fine, word};

endmodule
