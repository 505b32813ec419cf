// Self-checking testbench of the controller loop path in the direct mode.
`timescale 1ps/1fs

module tb_ctrl;

  localparam time PERIOD = 10000;
  localparam time HALF_PERIOD = PERIOD / 2;
  localparam time SETTLE = 500;  // after an edge, before the divider's div_o edge

  // REGISTER ADDRESSES
  localparam logic [3:0] CTRL           = 4'h0;
  localparam logic [3:0] CHANNEL        = 4'h1;
  localparam logic [3:0] KP_ACQUIRE     = 4'h2;
  localparam logic [3:0] KI_ACQUIRE     = 4'h3;
  localparam logic [3:0] K_SEED         = 4'h7;
  localparam logic [3:0] K_GAIN         = 4'h8;
  localparam logic [3:0] TRIM           = 4'h9;
  localparam logic [3:0] BAND           = 4'hA;
  localparam logic [3:0] CODES          = 4'hB;
  localparam logic [3:0] FINE_PER_MHZ   = 4'hC;
  localparam logic [3:0] FINE_PER_TRACK = 4'hD;
  localparam logic [3:0] STATUS         = 4'hE;

  localparam logic [15:0] DIRECT_HELD = 16'd7;  // enable, direct, lms_hold

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        reg_write_enable = 1'b0;
  logic [15:0] reg_read_data;
  logic [14:0] q = '0;
  logic        sign = 1'b0;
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

  orislope_ctrl dut (.*);

  always #(HALF_PERIOD) ref_clk = ~ref_clk;

  // standalone encoder for the exhaustive code check
  logic [15:0] encoder_gain;
  logic [6:0]  encoder_acc;
  logic [7:0]  encoder_code;

  dtc_encoder encoder (
    .k_gain (encoder_gain),
    .acc    (encoder_acc),
    .code   (encoder_code)
  );

  // SETTINGS OF A RUN
  int channel = 0;
  int k_seed = 214 * 256;
  int band = 12;
  int track_start = 8;
  int fine_start = 32;
  int trim_start = 4;
  logic [5:0] kp = {2'd0, 4'd13};
  logic [5:0] ki = {2'd2, 4'd5};
  int fine_per_mhz = 190;    // 6.4
  int fine_per_track = 224;  // 6.4

  // CHECKS
  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  bit watch_unknowns = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Icarus 13 reports a wide concatenation as unknown in $isunknown, so a reduction is used.
  function automatic bit outputs_unknown();
    return (^{reg_read_data, coarse, track, fine, dtc_code, trim, p, carry, restart, word, locked}) === 1'bx;
  endfunction

  // every output known on both phases once reset has been asserted
  always @(ref_clk) begin
    #200;
    if (watch_unknowns && outputs_unknown()) begin
      unknowns++;
      if (unknowns <= 5) $display("FAIL at %0t ps: unknown output %h %b %b %b %b %b %b %b %b %b %b", $time,
                                  reg_read_data, coarse, track, fine, dtc_code, trim, p, carry, restart, word,
                                  locked);
    end
  end

  // REFERENCE ARITHMETIC
  function automatic int expected_code(input int gain, input int acc);
    int code;
    code = (gain * (100 - acc) + 12800) / 25600;
    return (code > 255) ? 255 : code;
  endfunction

  function automatic int ones(input logic [63:0] bits);
    int count = 0;
    for (int i = 0; i < 64; i++) count += bits[i];
    return count;
  endfunction

  function automatic bit is_thermometer(input logic [63:0] bits, input int width);
    int count;
    count = ones(bits);
    for (int i = 0; i < width; i++) if (bits[i] !== (i < count)) return 1'b0;
    for (int i = width; i < 64; i++) if (bits[i] !== 1'b0) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic [14:0] thermometer(input int count);
    logic [14:0] bits = '0;
    for (int i = 0; i < 15; i++) bits[i] = (i < count);
    return bits;
  endfunction

  // PI MODEL
  // In integers of 2^-10 fine codes. A gain is (4 + m) / 4 * 2^(shift - 12) fine codes a word unit
  // at 16 fine codes a MHz, scaled by the fine codes a MHz in use (6.4), and floored as the shift does.
  localparam longint ONE = 1024;

  function automatic longint scaled(input logic [5:0] gain, input int w, input int per_mhz);
    longint product;
    product = longint'(4 + int'(gain[5:4])) * longint'(w) * longint'(per_mhz);
    if (gain[3:0] >= 12) return product <<< (int'(gain[3:0]) - 12);
    return product >>> (12 - int'(gain[3:0]));
  endfunction

  longint model_integral;
  longint model_residue;
  int     model_track;
  int     model_fine;

  task automatic model_step(input int w);
    longint level;
    longint target;
    longint span;
    longint reach;
    span = longint'(fine_per_track) * 64;
    reach = span / 2 + 4 * ONE;
    if (reach > 28 * ONE) reach = 28 * ONE;

    level = model_integral - scaled(ki, w, fine_per_mhz);
    if (level > 32 * ONE + reach) begin
      if (model_track < 16) begin
        model_track++;
        level -= span;
      end
    end else if (level < 32 * ONE - reach) begin
      if (model_track > 0) begin
        model_track--;
        level += span;
      end
    end
    if (level < 0) level = 0;
    if (level > 64 * ONE) level = 64 * ONE;
    model_integral = level;

    // the part of a code below the target's whole codes carries into the next code
    target = level - scaled(kp, w, fine_per_mhz) + model_residue;
    model_residue = ONE / 2;
    if (target < 0) model_fine = 0;
    else if (target >= 64 * ONE) model_fine = 64;
    else begin
      model_fine = int'(target / ONE);
      model_residue = target % ONE;
    end
  endtask

  // REGISTER PORT
  // Written and read on the rising edge; the bench drives the port 1 ns after an edge.
  task automatic reg_write(input logic [3:0] address, input int data);
    @(posedge ref_clk);
    #1000;
    reg_address = address;
    reg_write_data = 16'(data);
    reg_write_enable = 1'b1;
    @(posedge ref_clk);
    #1000;
    reg_write_enable = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output int data);
    @(posedge ref_clk);
    #1000;
    reg_address = address;
    @(posedge ref_clk);
    #1000;
    data = int'(reg_read_data);
  endtask

  // RUN CONTROL
  // Reset, write the settings, enable the direct mode with K and trim held, and return
  // just after the edge on which restart falls.
  task automatic start_run(input bit live_words = 1'b0);
    int edges;
    int value;
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1000;
    check(restart === 1'b1 && carry === 1'b0 && word === 6'sd0 && dtc_code === 8'd0 && locked === 1'b0
          && reg_read_data === 16'd0, "asynchronous reset clears the outputs");
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);

    reg_write(CHANNEL, channel);
    reg_write(K_SEED, k_seed);
    reg_write(BAND, band);
    reg_write(CODES, track_start * 128 + fine_start);
    reg_write(TRIM, trim_start);
    reg_write(KP_ACQUIRE, int'(kp));
    reg_write(KI_ACQUIRE, int'(ki));
    reg_write(FINE_PER_MHZ, fine_per_mhz);
    reg_write(FINE_PER_TRACK, fine_per_track);
    check(restart === 1'b1, "restart held while disabled");

    @(posedge ref_clk);
    #1000;
    reg_address = CTRL;
    reg_write_data = DIRECT_HELD;
    reg_write_enable = 1'b1;
    @(posedge ref_clk);
    #1;
    reg_write_enable = 1'b0;

    edges = 0;
    while (restart === 1'b1) begin
      @(posedge ref_clk);
      edges++;
      #1;
      if (restart === 1'b1) begin
        check(carry === 1'b0, "carry low during restart");
        check(word === 6'sd0, "word held at 0 during restart");
      end
      if (edges > 10) break;
    end
    check(edges == 4, $sformatf("restart falls on the 4th edge after the enable write, got %0d", edges));
    #(SETTLE - 1);
    check(p === expected_p(channel), $sformatf("p %0d at channel %0d", p, channel));
    check(coarse === 5'(band), "coarse at the band register");
    check(ones(64'(track)) == track_start && is_thermometer(64'(track), 16), "track at the written code");
    check(ones(fine) == fine_start && is_thermometer(fine, 64), "fine at the written code");
    check(trim === 3'(trim_start), "trim at the trim register");
    check(dtc_code === 8'd0, "code 0 at the release edge");

    // the four captures of the direct mode's restart read as zero
    if (live_words) begin
      repeat (4) begin
        @(negedge ref_clk);
        #(SETTLE);
        check(word === 6'sd0, "word held at 0 while the divider fills");
      end
      @(negedge ref_clk);
      #(SETTLE);
      check(word !== 6'sd0, "word live on the fifth capture after restart");
    end
  endtask

  function automatic logic [3:0] expected_p(input int ch);
    return 4'(7 + (80 + ch) / 100);
  endfunction

  // Pairing of carry and code over 100 steps against the closed form of step n. The accumulator
  // starts from the residue of 1 + 3 * fraction / 100 DCO periods, and p is one higher for the
  // whole periods, from the second falling edge after restart falls.
  task automatic known_answer(input int ch, input int gain, input int carries_expected);
    int fraction;
    int start;
    int periods;
    int carries = 0;
    int carry_n;
    int acc_n;
    int bad = 0;
    int moved = 0;
    int boosted = 0;
    logic carry_early;
    logic [7:0] code_before;
    channel = ch;
    k_seed = gain;
    fraction = (80 + ch) % 100;
    // the direct mode takes no start phase: no p raised, the accumulator from zero
    periods = 0;
    start = 0;
    start_run();

    // Step 1 happens on the next edge and its carry is seen one edge later. The divider
    // registers that carry on div_o and counts it two periods later, whose edge meets
    // the reference fired with the code registered two edges after the carry is seen. The
    // code that an edge fires is read 1 ns before that edge, where the DTC's latches close.
    @(posedge ref_clk);
    for (int n = 1; n <= 140; n++) begin
      @(posedge ref_clk);
      #(SETTLE);
      sign = 1'(n);  // words of +-1 in turn, a settled bang-bang loop
      carry_early = carry;
      if (n > 1 && dtc_code !== code_before) moved++;
      if (p !== expected_p(ch) + 4'(n <= periods)) begin
        bad++;
        if (bad <= 3) $display("  step %0d: p %0d, expected %0d", n, p, expected_p(ch) + 4'(n <= periods));
      end
      boosted += int'(p !== expected_p(ch));
      if (n <= 100) begin
        carry_n = (start + fraction * n) / 100 - (start + fraction * (n - 1)) / 100;
        if (carry !== 1'(carry_n)) begin
          bad++;
          if (bad <= 3) $display("  step %0d: carry %b, expected %0d", n, carry, carry_n);
        end
        carries += int'(carry);
      end
      #(HALF_PERIOD - SETTLE - 100);
      if (carry !== carry_early) bad++;
      #(HALF_PERIOD + 100 - 1000);
      code_before = dtc_code;  // 1 ns before the rising edge on which the DTC's latches close
      if (n > 2) begin
        acc_n = (start + fraction * (n - 2)) % 100;
        if (code_before !== 8'(expected_code(gain, acc_n))) begin
          bad++;
          if (bad <= 3) $display("  step %0d: code %0d, expected %0d", n - 2, code_before, expected_code(gain, acc_n));
        end
      end
    end
    check(bad == 0, $sformatf("channel %0d K %0d/256: carry and code paired per step", ch, gain));
    check(moved == 0, $sformatf("channel %0d K %0d/256: code held from 1 ns before to 0.5 ns after each rising edge", ch, gain));
    check(carries == carries_expected,
          $sformatf("channel %0d: %0d carries in 100 steps, expected %0d", ch, carries, carries_expected));
    check(boosted == periods, $sformatf("channel %0d: p raised for %0d cycles after restart, expected %0d",
                                        ch, boosted, periods));
  endtask

  // Word captured on the falling edge, q moved late after the rising edge.
  task automatic word_case(input logic [14:0] bits, input bit direction, input int expected, input time lag);
    @(posedge ref_clk);
    #(lag);
    q = bits;
    sign = direction;
    @(negedge ref_clk);
    #(SETTLE);
    check(word === 6'(expected), $sformatf("word %0d for q %b sign %b, expected %0d", word, bits, direction, expected));
  endtask

  // Constant or varying words into the loop filter against the model.
  int fine_trace[0:199];
  int track_trace[0:199];

  task automatic pi_run(input int cycles, input int count, input bit direction, input bit random_words,
                        input int turn_at = 0);
    int w;
    int seed = 7;
    int bad = 0;
    q = thermometer(count);
    sign = direction;
    start_run(1'b1);
    // The filter runs on zero words while the first captures are ignored, and a start outside the
    // handover thresholds hands over there, so the model starts from the filter's own state.
    model_integral = longint'(dut.u_filter.integral);
    model_residue = longint'(dut.u_filter.residue);
    model_track = ones(64'(track));
    model_fine = ones(fine);
    w = direction ? 2 * count + 1 : -(2 * count + 1);
    fine_trace[0] = ones(fine);
    track_trace[0] = ones(64'(track));

    for (int n = 1; n <= cycles; n++) begin
      @(posedge ref_clk);
      #(SETTLE);
      check(word === 6'(w), "word seen by the filter");
      model_step(w);
      fine_trace[n] = ones(fine);
      track_trace[n] = ones(64'(track));
      if (!is_thermometer(fine, 64) || !is_thermometer(64'(track), 16)
          || fine_trace[n] != model_fine || track_trace[n] != model_track) begin
        bad++;
        if (bad <= 3) $display("  cycle %0d: track %0d fine %0d, model %0d and %0d",
                               n, track_trace[n], fine_trace[n], model_track, model_fine);
      end

      // smallest word of the other sign, to show the integral did not wind up
      if (n == turn_at) begin
        #(1000);
        count = 0;
        direction = !direction;
        q = thermometer(count);
        sign = direction;
        w = direction ? 1 : -1;
      end

      if (random_words) begin
        #(1000);
        count = $unsigned($random(seed)) % 16;
        direction = $random(seed) & 1;
        q = thermometer(count);
        sign = direction;
        w = direction ? 2 * count + 1 : -(2 * count + 1);
      end
    end
    check(locked === 1'b0, "no lock claimed on a constant or random word");
    check(bad == 0, $sformatf("filter follows the model over %0d cycles (kp %b ki %b, %0d and %0d /16)",
                              cycles, kp, ki, fine_per_mhz, fine_per_track));
  endtask

  // SEQUENCE
  int gains[17] = '{0, 1, 127, 128, 256, 383, 384, 20480, 52000, 53632, 54784,
                    65151, 65152, 65280, 65407, 65408, 65535};
  int counts[4] = '{0, 1, 7, 15};
  int bad;
  int saturated = 0;
  int value;

  initial begin
    $timeformat(-12, 0, "", 0);
    #100;
    rst_n = 1'b0;
    #1;
    check(!outputs_unknown(), "outputs known on reset before any clock edge");
    watch_unknowns = 1'b1;

    // channel 1 pairing, then the integer ends and other fractions
    known_answer(1, 214 * 256, 81);
    known_answer(1, 209 * 256 + 128, 81);
    known_answer(1, 255 * 256 + 192, 81);
    known_answer(0, 214 * 256, 80);
    known_answer(120, 204 * 256, 0);
    known_answer(20, 210 * 256, 0);
    known_answer(119, 204 * 256 + 77, 99);
    known_answer(50, 212 * 256 + 3, 30);
    check(expected_p(0) == 4'd7 && expected_p(19) == 4'd7 && expected_p(20) == 4'd8
          && expected_p(120) == 4'd9, "reference p");

    // K held by lms_hold in the direct mode
    reg_read(K_GAIN, value);
    check(value == 212 * 256 + 3, $sformatf("K held at its seed with lms_hold, read %0d", value));
    reg_read(STATUS, value);
    check(value == 13, $sformatf("status lock with no error after 140 words of +-1 in turn, read %0d", value));

    // code formula over every acc
    begin
      bad = 0;
      foreach (gains[i]) begin
        for (int acc = 0; acc < 100; acc++) begin
          encoder_gain = 16'(gains[i]);
          encoder_acc = 7'(acc);
          #1;
          if (encoder_code !== 8'(expected_code(gains[i], acc))) begin
            bad++;
            if (bad <= 3) $display("  K %0d acc %0d: code %0d expected %0d", gains[i], acc,
                                   encoder_code, expected_code(gains[i], acc));
          end
          if (gains[i] * (100 - acc) + 12800 >= 256 * 25600) saturated++;
        end
      end
      check(bad == 0, "code formula over every acc for 17 gains");
      check(saturated > 0, "code saturation reached");

      bad = 0;
      foreach (gains[i]) if (i < 5) begin
        for (int gain = 0; gain < 65536; gain++) begin
          encoder_gain = 16'(gain);
          encoder_acc = 7'(gains[i] % 100);
          #1;
          if (encoder_code !== 8'(expected_code(gain, gains[i] % 100))) bad++;
        end
      end
      check(bad == 0, "code formula over every gain at five acc values");

      check(expected_code(65535, 0) == 255 && expected_code(256 * 214, 75) == 54
            && expected_code(256 * 214, 76) == 51 && expected_code(128, 0) == 1
            && expected_code(127, 0) == 0, "reference code by hand");
    end

    // TDC word
    channel = 20;
    q = '1;
    sign = 1'b1;
    start_run(1'b1);
    begin
      foreach (counts[i]) begin
        word_case(thermometer(counts[i]), 1'b1, 2 * counts[i] + 1, 100);
        word_case(thermometer(counts[i]), 1'b0, -(2 * counts[i] + 1), 1500);
      end
      word_case(15'b000_0000_1011_1111, 1'b1, 15, 700);
      word_case(15'b000_0000_1011_1111, 1'b0, -15, 700);
      word_case(15'b000_0000_0000_0010, 1'b1, 3, 700);
    end

    // PROPORTIONAL STEP AND INTEGRAL RAMP
    // At 16 fine codes a MHz the gains are kp 2 and ki 1/16 fine codes a word unit, and one
    // tracking unit is 14 fine codes, so the handover thresholds lie 11 codes from the centre.
    channel = 21;
    kp = {2'd0, 4'd13};
    ki = {2'd0, 4'd8};
    fine_per_mhz = 256;
    fine_per_track = 224;
    track_start = 8;
    fine_start = 32;
    pi_run(100, 1, 1'b1, 1'b0);
    check(fine_trace[1] == 26, $sformatf("w = +3 proportional step to 26, got %0d", fine_trace[1]));
    check(fine_trace[40] == 18, $sformatf("w = +3 ramp to 18 after 40 cycles, got %0d", fine_trace[40]));
    check(track_trace[58] == 8 && fine_trace[58] == 15 && track_trace[59] == 7 && fine_trace[59] == 29,
          "w = +3 integral below 21 steps track down at cycle 59 and moves fine up by 14");
    begin
      bad = 0;
      for (int n = 2; n <= 100; n++)
        if (fine_trace[n] + 14 * track_trace[n] - fine_trace[n - 1] - 14 * track_trace[n - 1] > 1
            || fine_trace[n - 1] + 14 * track_trace[n - 1] - fine_trace[n] - 14 * track_trace[n] > 1) bad++;
      check(bad == 0 && (fine_trace[10] + 14 * track_trace[10]) - (fine_trace[50] + 14 * track_trace[50]) == 7,
            "w = +3 bank total at 14 fine codes a unit falls 3/16 of a code a cycle with no jump at the handover");
    end

    pi_run(100, 1, 1'b0, 1'b0);
    check(fine_trace[1] == 38, $sformatf("w = -3 proportional step to 38, got %0d", fine_trace[1]));
    check(fine_trace[40] == 46, $sformatf("w = -3 ramp to 46 after 40 cycles, got %0d", fine_trace[40]));
    check(track_trace[58] == 8 && fine_trace[58] == 49 && track_trace[59] == 9 && fine_trace[59] == 35,
          "w = -3 integral above 43 steps track up at cycle 59 and moves fine down by 14");

    // A measured fine step of 84 kHz (11.9 codes a MHz) scales both gains by 0.74.
    fine_per_mhz = 190;
    pi_run(100, 1, 1'b1, 1'b0);
    check(fine_trace[1] == 27, $sformatf("w = +3 at 11.9 codes a MHz: proportional step to 27, got %0d",
                                         fine_trace[1]));
    fine_per_mhz = 256;

    // tracking ends
    ki = {2'd0, 4'd12};
    track_start = 2;
    pi_run(30, 15, 1'b1, 1'b0, 20);
    check(track_trace[1] == 1 && track_trace[2] == 0 && track_trace[20] == 0 && fine_trace[20] == 0,
          "w = +31 clamps track and fine at 0");
    check(fine_trace[21] == 3, $sformatf("recovery from the low end to 3, got %0d", fine_trace[21]));
    track_start = 14;
    pi_run(30, 15, 1'b0, 1'b0, 20);
    check(track_trace[1] == 15 && track_trace[2] == 16 && track_trace[20] == 16 && fine_trace[20] == 64,
          "w = -31 clamps track at 16 and fine at 64");
    check(fine_trace[21] == 61, $sformatf("recovery from the high end to 61, got %0d", fine_trace[21]));

    // other gains, spans and measured steps with varying words
    kp = {2'd3, 4'd11};
    ki = {2'd2, 4'd6};
    fine_per_mhz = 130;
    fine_per_track = 100;
    track_start = 8;
    fine_start = 20;
    pi_run(199, 3, 1'b1, 1'b1);
    kp = {2'd2, 4'd14};
    ki = {2'd1, 4'd9};
    fine_per_mhz = 700;
    fine_per_track = 760;
    fine_start = 50;
    pi_run(199, 0, 1'b0, 1'b1);

    // out-of-range writes are clamped
    kp = {2'd0, 4'd13};
    ki = {2'd2, 4'd5};
    fine_per_mhz = 190;
    fine_per_track = 224;
    channel = 127;
    band = 5;
    q = '0;
    sign = 1'b1;
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    reg_write(CODES, 31 * 128 + 127);
    reg_write(CHANNEL, channel);
    reg_write(BAND, band);
    reg_write(CTRL, DIRECT_HELD);
    @(negedge restart);
    #(SETTLE);
    check(ones(64'(track)) == 16 && ones(fine) == 64, "codes above range clamp at 16 and 64");
    check(p === 4'd9, "channel above 120 held at 120");
    reg_read(CHANNEL, value);
    check(value == 120, $sformatf("channel reads 120 after a write of 127, read %0d", value));

    watch_unknowns = 1'b0;
    #(PERIOD);
    check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
    $display("outputs unknown after the reset checks: %0d", unknowns);

    if (failed > 0) $fatal(1, "%0d passed, %0d failed", passed, failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
