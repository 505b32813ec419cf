`timescale 1ps/1fs
// Reset and direct-mode register writes of the loop benches, on boot clock pulses before the first reference edge.
module controller_boot #(
  parameter real RESET_PS = 100.0,
  parameter real BOOT_PS = 75.0,       // half period of the boot clock
  parameter int  CHANNEL = 0,
  parameter int  K_SEED = 53504,       // 8.8 codes a DCO period
  parameter int  TRIM = 4,
  parameter int  BAND = 16,
  parameter int  TRACK = 8,
  parameter int  FINE = 32,
  parameter int  EXTRA_PULSES = 0      // after the enabling write
) (
  output logic        rst_n,
  output logic        boot_clk,
  output logic [3:0]  address,
  output logic [15:0] write_data,
  output logic        write_enable
);

  // ADDRESSES
  localparam logic [3:0] CTRL_ADDRESS    = 4'h0;
  localparam logic [3:0] CHANNEL_ADDRESS = 4'h1;
  localparam logic [3:0] K_SEED_ADDRESS  = 4'h7;
  localparam logic [3:0] TRIM_ADDRESS    = 4'h9;
  localparam logic [3:0] BAND_ADDRESS    = 4'hA;
  localparam logic [3:0] CODES_ADDRESS   = 4'hB;

  localparam logic [15:0] ENABLE_DIRECT_HOLD = 16'b111;

  task automatic pulse;
    #(BOOT_PS) boot_clk = 1'b1;
    #(BOOT_PS) boot_clk = 1'b0;
  endtask

  // Address and data settle half a boot period before the rising edge that takes them.
  task automatic write(input logic [3:0] to, input logic [15:0] value);
    address      = to;
    write_data   = value;
    write_enable = 1'b1;
    pulse;
    write_enable = 1'b0;
  endtask

  // The reset is asserted after a zero delay, so that every flop already waits on its edge and
  // takes the fall from the unknown start.
  initial begin
    boot_clk     = 1'b0;
    address      = '0;
    write_data   = '0;
    write_enable = 1'b0;
    #0 rst_n     = 1'b0;
    #(RESET_PS) rst_n = 1'b1;

    // reset synchroniser
    repeat (2) pulse;

    // The channel goes in before enable, because a channel write while enabled restarts the
    // acquisition. The gains and the DCO gain seeds keep their reset values.
    write(CHANNEL_ADDRESS, 16'(CHANNEL));
    write(K_SEED_ADDRESS, 16'(K_SEED));
    write(TRIM_ADDRESS, 16'(TRIM));
    write(BAND_ADDRESS, 16'(BAND));
    write(CODES_ADDRESS, {4'd0, 5'(TRACK), 7'(FINE)});
    write(CTRL_ADDRESS, ENABLE_DIRECT_HOLD);
    repeat (EXTRA_PULSES) pulse;
  end

endmodule
