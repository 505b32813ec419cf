// Reset test of the controller, counting output bits that are ever unknown or undriven.
`timescale 1ps/1fs

module reset_case #(
  parameter string NAME = "driven",
  parameter bit    UNKNOWN_INPUTS = 1'b0
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic inputs_known,
  input  logic sample,
  input  logic report,
  input  logic [3:0]  script_address,
  input  logic [15:0] script_data,
  input  logic        script_write
);

  // DUT
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data;
  logic        reg_write_enable;
  logic [15:0] reg_read_data;
  logic [14:0] q;
  logic        sign;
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

  // A port of the controller without a signal of its name here stops the compile.
  orislope_ctrl dut (.*);

  // INPUTS
  // The register writes of the bench's script, with a word of +5 from the TDC.
  logic held_unknown;

  assign held_unknown     = UNKNOWN_INPUTS && !inputs_known;
  assign reg_address      = held_unknown ? 'x : script_address;
  assign reg_write_data   = held_unknown ? 'x : script_data;
  assign reg_write_enable = held_unknown ? 1'bx : script_write;
  assign q                = held_unknown ? 'x : 15'b000_0000_0000_0011;
  assign sign             = held_unknown ? 1'bx : 1'b1;

  // UNKNOWN BITS
  logic [15:0] reg_read_data_seen = '0;
  logic [4:0]  coarse_seen        = '0;
  logic [15:0] track_seen         = '0;
  logic [63:0] fine_seen          = '0;
  logic [7:0]  dtc_code_seen      = '0;
  logic [2:0]  trim_seen          = '0;
  logic [3:0]  p_seen             = '0;
  logic        carry_seen         = '0;
  logic        restart_seen       = '0;
  logic [5:0]  word_seen          = '0;
  logic        locked_seen        = '0;

  // Bits are tested one at a time, because Icarus 13 calls a wide concatenation unknown in $isunknown.
  function automatic logic [127:0] unknown_mask(input logic [127:0] value);
    logic [127:0] mask = '0;
    for (int i = 0; i < 128; i++) mask[i] = (value[i] !== 1'b0 && value[i] !== 1'b1);
    return mask;
  endfunction

  always @(posedge sample) begin
    reg_read_data_seen |= unknown_mask(128'(reg_read_data));
    coarse_seen   |= unknown_mask(128'(coarse));
    track_seen    |= unknown_mask(128'(track));
    fine_seen     |= unknown_mask(128'(fine));
    dtc_code_seen |= unknown_mask(128'(dtc_code));
    trim_seen     |= unknown_mask(128'(trim));
    p_seen        |= unknown_mask(128'(p));
    carry_seen    |= unknown_mask(128'(carry));
    restart_seen  |= unknown_mask(128'(restart));
    word_seen     |= unknown_mask(128'(word));
    locked_seen   |= unknown_mask(128'(locked));
  end

  function automatic int ones(input logic [127:0] bits);
    int count = 0;
    for (int i = 0; i < 128; i++) count += int'(bits[i] === 1'b1);
    return count;
  endfunction

  int unknown_bits;

  task automatic show(input string port, input int width, input int count);
    $display("case %s port %s width %0d unknown %0d", NAME, port, width, count);
    unknown_bits += count;
  endtask

  always @(posedge report) begin
    unknown_bits = 0;
    show("reg_read_data", $bits(reg_read_data), ones(128'(reg_read_data_seen)));
    show("coarse", $bits(coarse), ones(128'(coarse_seen)));
    show("track", $bits(track), ones(128'(track_seen)));
    show("fine", $bits(fine), ones(128'(fine_seen)));
    show("dtc_code", $bits(dtc_code), ones(128'(dtc_code_seen)));
    show("trim", $bits(trim), ones(128'(trim_seen)));
    show("p", $bits(p), ones(128'(p_seen)));
    show("carry", $bits(carry), ones(128'(carry_seen)));
    show("restart", $bits(restart), ones(128'(restart_seen)));
    show("word", $bits(word), ones(128'(word_seen)));
    show("locked", $bits(locked), ones(128'(locked_seen)));
  end

endmodule

module tb_reset;

  localparam time PERIOD = 10000;
  localparam time SAMPLE_STEP = 500;
  localparam int RESET_CYCLES = 4;
  localparam int AFTER_CYCLES = 24;   // the word goes live about twelve cycles after release

  logic ref_clk = 1'b0;
  logic rst_n;
  logic inputs_known = 1'b0;
  logic sample = 1'b0;
  logic watching = 1'b0;
  logic report = 1'b0;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // SCRIPT
  // Channel 21, then the direct mode, then reads of every address in turn. The writes wait
  // for the synchroniser to release the register file.
  logic [3:0]  script_address = 4'h1;
  logic [15:0] script_data = 16'd21;
  logic        script_write = 1'b1;
  int          script_step = 0;

  always @(negedge ref_clk) begin
    if (inputs_known) begin
      script_step++;
      script_write   = script_step <= 4;
      script_address = (script_step <= 3) ? 4'h1 : 4'(script_step - 4);
      script_data    = (script_step <= 3) ? 16'd21 : 16'd3;
    end
  end

  reset_case #(.NAME("driven"), .UNKNOWN_INPUTS(1'b0)) driven (.*);
  reset_case #(.NAME("unknown"), .UNKNOWN_INPUTS(1'b1)) unknown (.*);

  // SAMPLING
  // Samples fall a quarter of a step after the clock edges, so each one sees settled outputs.
  int samples = 0;

  initial begin
    #(SAMPLE_STEP / 4);
    forever begin
      if (watching) begin
        samples++;
        sample = 1'b1;
        #1 sample = 1'b0;
        #(SAMPLE_STEP - 1);
      end else begin
        #(SAMPLE_STEP);
      end
    end
  end

  // SEQUENCE
  // Reset is asserted from power-up, before any clock edge, and the window runs from its
  // assertion to AFTER_CYCLES reference cycles after its release. In the unknown case the
  // register port comes from a host reset by the same rst_n and q from the TDC, which restart
  // clears, so they are driven at the first falling edge after release. The controller first
  // takes them on the third rising edge after release, once the synchroniser lets reset go.
  time window_start;

  initial begin
    $timeformat(-12, 0, "", 0);
    #10;
    rst_n = 1'b0;
    #10 watching = 1'b1;
    window_start = $time;

    repeat (RESET_CYCLES) @(posedge ref_clk);
    #1000 rst_n = 1'b1;

    @(negedge ref_clk);
    inputs_known = 1'b1;

    repeat (AFTER_CYCLES) @(posedge ref_clk);
    watching = 1'b0;

    report = 1'b1;
    #1;
    $display("window %0t ps to %0t ps, samples %0d", window_start, $time - 1, samples);
    $display("reset_unknowns = %0d", driven.unknown_bits + unknown.unknown_bits);
    $finish(0);
  end

endmodule
