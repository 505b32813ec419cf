// Self-checking testbench of the controller loop path.
`timescale 1ps/1fs

module tb_ctrl;

  localparam time PERIOD = 10000;
  localparam time HALF_PERIOD = PERIOD / 2;
  localparam time SETTLE = 500;  // after an edge, before the divider's div_o edge

  localparam logic [5:0] KP_2P5 = {2'd1, 4'd9};   // 5/4 * 2^1
  localparam logic [5:0] KI_1_16 = {2'd0, 4'd4};  // 2^-4

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [6:0]  channel = '0;
  logic [5:0]  kp = KP_2P5;
  logic [5:0]  ki = KI_1_16;
  logic [15:0] k_gain = 16'd54784;
  logic [4:0]  coarse_preset = 5'd12;
  logic [4:0]  track_preset = 5'd8;
  logic [6:0]  fine_preset = 7'd32;
  logic [14:0] q = '0;
  logic        sign = 1'b0;
  logic [4:0]  coarse;
  logic [15:0] track;
  logic [63:0] fine;
  logic [7:0]  dtc_code;
  logic [3:0]  p;
  logic        carry;
  logic        restart;
  logic signed [5:0] word;

  orislope_ctrl dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .channel       (channel),
    .kp            (kp),
    .ki            (ki),
    .k_gain        (k_gain),
    .coarse_preset (coarse_preset),
    .track_preset  (track_preset),
    .fine_preset   (fine_preset),
    .q             (q),
    .sign          (sign),
    .coarse        (coarse),
    .track         (track),
    .fine          (fine),
    .dtc_code      (dtc_code),
    .p             (p),
    .carry         (carry),
    .restart       (restart),
    .word          (word)
  );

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
    return (^{coarse, track, fine, dtc_code, p, carry, restart, word}) === 1'bx;
  endfunction

  // every output known on both phases once reset has been asserted
  always @(ref_clk) begin
    #200;
    if (watch_unknowns && outputs_unknown()) begin
      unknowns++;
      if (unknowns <= 5) $display("FAIL at %0t ps: unknown output %b %b %b %b %b %b %b %b", $time,
                                  coarse, track, fine, dtc_code, p, carry, restart, word);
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

  function automatic real gain_value(input logic [5:0] gain);
    return (4.0 + gain[5:4]) / 4.0 * 2.0 ** (int'(gain[3:0]) - 8);
  endfunction

  // PI model in reals, exact because every value is a short dyadic fraction
  real model_integral;
  int  model_track;
  int  model_fine;

  task automatic model_step(input int w);
    real target;
    model_integral = model_integral - gain_value(ki) * w;
    if (model_integral > 48.0 && model_track < 16) begin
      model_track++;
      model_integral -= 32.0;
    end else if (model_integral < 16.0 && model_track > 0) begin
      model_track--;
      model_integral += 32.0;
    end
    if (model_integral < 0.0) model_integral = 0.0;
    if (model_integral > 64.0) model_integral = 64.0;
    target = $floor(model_integral - gain_value(kp) * w + 0.5);
    model_fine = (target < 0.0) ? 0 : (target > 64.0) ? 64 : int'(target);
  endtask

  // RUN CONTROL
  // Reset, release, and return just after the edge on which restart falls.
  task automatic start_run(input bit live_words = 1'b0);
    int edges;
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1000;
    check(restart === 1'b1 && carry === 1'b0 && word === 6'sd0 && dtc_code === 8'd0,
          "asynchronous reset clears the outputs");
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;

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
    check(edges == 4, $sformatf("restart falls on the 4th edge after release (two after the synchroniser), got %0d", edges));
    #(SETTLE - 1);
    check(p === expected_p(channel), $sformatf("p %0d at channel %0d", p, channel));
    check(coarse === coarse_preset, "coarse at its preset");
    check(ones(64'(track)) == int'(track_preset) && is_thermometer(64'(track), 16), "track at its preset");
    check(ones(fine) == int'(fine_preset) && is_thermometer(fine, 64), "fine at its preset");
    check(dtc_code === 8'(expected_code(int'(k_gain), 0)), "code of acc 0 during restart");

    // the four captures until the divider's carry registers have filled read as zero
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

  function automatic logic [3:0] expected_p(input logic [6:0] ch);
    return 4'(7 + (80 + int'(ch)) / 100);
  endfunction

  // Pairing of carry and code over 100 steps against the closed form of step n.
  task automatic known_answer(input int ch, input int gain, input int carries_expected);
    int fraction;
    int carries = 0;
    int carry_n;
    int acc_n;
    int bad = 0;
    int moved = 0;
    logic carry_early;
    logic [7:0] code_before;
    channel = 7'(ch);
    k_gain = 16'(gain);
    fraction = (80 + ch) % 100;
    start_run();

    // Step 1 happens on the next edge and its carry is seen one edge later. The divider
    // registers that carry on div_o and counts it two periods later, whose edge meets
    // the reference fired with the code registered two edges after the carry is seen. The
    // code that an edge fires is read 1 ns before that edge, where the DTC's latches close.
    @(posedge ref_clk);
    for (int n = 1; n <= 102; n++) begin
      @(posedge ref_clk);
      #(SETTLE);
      carry_early = carry;
      if (n > 1 && dtc_code !== code_before) moved++;
      if (n <= 100) begin
        carry_n = (fraction * n) / 100 - (fraction * (n - 1)) / 100;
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
        acc_n = (fraction * (n - 2)) % 100;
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
    model_integral = real'(fine_preset);
    model_track = int'(track_preset);
    model_fine = int'(fine_preset);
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
    check(bad == 0, $sformatf("filter follows the model over %0d cycles (kp %b ki %b)", cycles, kp, ki));
  endtask

  // SEQUENCE
  int gains[17] = '{0, 1, 127, 128, 256, 383, 384, 20480, 52000, 53632, 54784,
                    65151, 65152, 65280, 65407, 65408, 65535};
  int counts[4] = '{0, 1, 7, 15};
  int bad;
  int saturated = 0;

  initial begin
    $timeformat(-12, 0, "", 0);
    #100;
    rst_n = 1'b0;
    #1;
    check(!outputs_unknown(),
          "outputs known on reset before any clock edge");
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
    check(expected_p(7'd0) == 4'd7 && expected_p(7'd19) == 4'd7 && expected_p(7'd20) == 4'd8
          && expected_p(7'd120) == 4'd9, "reference p");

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
    channel = 7'd20;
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

    // proportional step then integral ramp, both signs
    kp = KP_2P5;
    ki = KI_1_16;
    track_preset = 5'd8;
    fine_preset = 7'd32;
    pi_run(100, 1, 1'b1, 1'b0);
    check(fine_trace[1] == 24, $sformatf("w = +3 proportional step to 24, got %0d", fine_trace[1]));
    check(fine_trace[40] == 17, $sformatf("w = +3 ramp to 17 after 40 cycles, got %0d", fine_trace[40]));
    check(track_trace[85] == 8 && fine_trace[85] == 9 && track_trace[86] == 7 && fine_trace[86] == 40,
          "w = +3 integral overflow steps track down at cycle 86 and recentres fine");
    begin
      bad = 0;
      for (int n = 2; n <= 100; n++) begin
        if (fine_trace[n] + 32 * track_trace[n] > fine_trace[n - 1] + 32 * track_trace[n - 1]) bad++;
        if (fine_trace[n - 1] + 32 * track_trace[n - 1] - fine_trace[n] - 32 * track_trace[n] > 1) bad++;
      end
      check(bad == 0, "w = +3 bank total falls by at most one code a cycle");
    end

    pi_run(100, 1, 1'b0, 1'b0);
    check(fine_trace[1] == 40, $sformatf("w = -3 proportional step to 40, got %0d", fine_trace[1]));
    check(fine_trace[40] == 47, $sformatf("w = -3 ramp to 47 after 40 cycles, got %0d", fine_trace[40]));
    check(track_trace[85] == 8 && fine_trace[85] == 55 && track_trace[86] == 9 && fine_trace[86] == 24,
          "w = -3 integral overflow steps track up at cycle 86 and recentres fine");

    // tracking ends
    ki = {2'd0, 4'd8};
    track_preset = 5'd2;
    pi_run(30, 15, 1'b1, 1'b0, 20);
    check(track_trace[1] == 1 && track_trace[2] == 0 && track_trace[20] == 0 && fine_trace[20] == 0,
          "w = +31 clamps track and fine at 0");
    check(fine_trace[21] == 4, $sformatf("recovery from the low end to 4, got %0d", fine_trace[21]));
    track_preset = 5'd14;
    pi_run(30, 15, 1'b0, 1'b0, 20);
    check(track_trace[1] == 15 && track_trace[2] == 16 && track_trace[20] == 16 && fine_trace[20] == 64,
          "w = -31 clamps track at 16 and fine at 64");
    check(fine_trace[21] == 61, $sformatf("recovery from the high end to 61, got %0d", fine_trace[21]));

    // other gains with varying words
    kp = {2'd3, 4'd7};
    ki = {2'd2, 4'd2};
    track_preset = 5'd8;
    fine_preset = 7'd20;
    pi_run(199, 3, 1'b1, 1'b1);
    kp = {2'd2, 4'd10};
    ki = {2'd1, 4'd5};
    fine_preset = 7'd50;
    pi_run(199, 0, 1'b0, 1'b1);

    // out-of-range presets are clamped
    kp = KP_2P5;
    ki = KI_1_16;
    track_preset = 5'd31;
    fine_preset = 7'd127;
    channel = 7'd5;
    q = '0;
    sign = 1'b1;
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    @(negedge restart);
    #(SETTLE);
    check(ones(64'(track)) == 16 && ones(fine) == 64, "presets above range clamp at 16 and 64");

    watch_unknowns = 1'b0;
    #(PERIOD);
    check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
    $display("outputs unknown after the reset checks: %0d", unknowns);

    if (failed > 0) $fatal(1, "%0d passed, %0d failed", passed, failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
