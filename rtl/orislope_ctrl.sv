// Reference-rate controller of the PLL: sequencer, band search, PI filter, LMS and registers.
`timescale 1ps/1fs

module orislope_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,

  // REGISTER PORT
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write_enable,
  output logic [15:0] reg_read_data,

  // TDC
  input  logic [14:0] q,
  input  logic        sign,

  // DCO, DTC AND DIVIDER
  output logic [4:0]  coarse,
  output logic [15:0] track,
  output logic [63:0] fine,
  output logic [7:0]  dtc_code,
  output logic [2:0]  trim,
  output logic [3:0]  p,
  output logic        carry,
  output logic        restart,

  // OBSERVATION
  output logic signed [5:0] word,
  output logic        locked
);

  // RESET
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic        enable, direct, lms_hold, channel_written;
  logic [6:0]  channel;
  logic [5:0]  kp_acquire, ki_acquire, kp_lock, ki_lock;
  logic [2:0]  mu;
  logic [15:0] k_seed, k_gain;
  logic [2:0]  trim_seed;
  logic [4:0]  band_seed, track_seed, track_count;
  logic [6:0]  fine_seed, fine_count;
  logic [9:0]  fine_per_mhz_seed, fine_per_track_seed, fine_per_mhz, fine_per_track;
  logic [2:0]  state;
  logic        range_error, calibration_error;
  logic [4:0]  band;

  registers u_registers (
    .clk                 (ref_clk),
    .reset_n             (reset_n),
    .address             (reg_address),
    .write_data          (reg_write_data),
    .write_enable        (reg_write_enable),
    .read_data           (reg_read_data),
    .enable              (enable),
    .direct              (direct),
    .lms_hold            (lms_hold),
    .channel_written     (channel_written),
    .channel             (channel),
    .kp_acquire          (kp_acquire),
    .ki_acquire          (ki_acquire),
    .kp_lock             (kp_lock),
    .ki_lock             (ki_lock),
    .mu                  (mu),
    .k_seed              (k_seed),
    .trim_seed           (trim_seed),
    .band_seed           (band_seed),
    .track_seed          (track_seed),
    .fine_seed           (fine_seed),
    .fine_per_mhz_seed   (fine_per_mhz_seed),
    .fine_per_track_seed (fine_per_track_seed),
    .k                   (k_gain),
    .trim                (trim),
    .band                (coarse),
    .track_count         (track_count),
    .fine_count          (fine_count),
    .fine_per_mhz        (fine_per_mhz),
    .fine_per_track      (fine_per_track),
    .state               (state),
    .locked              (locked),
    .range_error         (range_error),
    .calibration_error   (calibration_error)
  );

  // SEQUENCER
  logic search_busy, search_done, search_range_error, search_restart, search_start, search_codes;
  logic settled, lost, track_end, gain_done, gain_abort, gain_start, gain_stop, gain_measuring;
  logic restart_request, realigning, slipping, seeds_load, k_load, start_from_seeds, pi_hold, lock_gains, lms_run, lock_clear;

  sequencer u_sequencer (
    .clk                (ref_clk),
    .reset_n            (reset_n),
    .enable             (enable),
    .direct             (direct),
    .lms_hold           (lms_hold),
    .channel_written    (channel_written),
    .search_busy        (search_busy),
    .search_done        (search_done),
    .search_range_error (search_range_error),
    .search_restart     (search_restart),
    .settled            (settled),
    .lost               (lost),
    .slipping           (slipping),
    .track_end          (track_end),
    .gain_done          (gain_done),
    .gain_abort         (gain_abort),
    .calibration_error  (calibration_error),
    .state              (state),
    .restart_request    (restart_request),
    .realigning         (realigning),
    .seeds_load         (seeds_load),
    .k_load             (k_load),
    .search_start       (search_start),
    .search_codes       (search_codes),
    .start_from_seeds   (start_from_seeds),
    .pi_hold            (pi_hold),
    .lock_gains         (lock_gains),
    .lms_run            (lms_run),
    .lock_clear         (lock_clear),
    .gain_start         (gain_start),
    .gain_stop          (gain_stop),
    .locked             (locked),
    .range_error        (range_error)
  );

  // RESTART
  // Registered, so the divider, the TDC's PFD, the accumulator and the filter's load all see one edge.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) restart <= 1'b1;
    else restart <= restart_request;
  end

  // BAND SEARCH
  logic [4:0] search_coarse, search_track;

  band_search u_search (
    .clk             (ref_clk),
    .reset_n         (reset_n),
    .start           (search_start),
    .word            (word),
    .coarse          (search_coarse),
    .track_preset    (search_track),
    .restart_request (search_restart),
    .busy            (search_busy),
    .done            (search_done),
    .range_error     (search_range_error)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) band <= 5'd16;
    else if (seeds_load && direct) band <= band_seed;
    else if (search_done) band <= search_coarse;
  end

  assign coarse = search_codes ? search_coarse : band;

  // CHANNEL PLAN
  // Taken only during restart, so the divider never sees its base change mid-run.
  logic [3:0] plan_p;
  logic [6:0] plan_fraction;
  logic [3:0] p_base;
  logic [6:0] fraction;
  logic [6:0] fraction_used;
  logic signed [2:0] fraction_offset;

  channel_plan u_plan (
    .channel  (channel),
    .p        (plan_p),
    .fraction (plan_fraction)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      p_base   <= 4'd7;
      fraction <= '0;
    end else if (restart) begin
      p_base   <= plan_p;
      fraction <= plan_fraction;
    end
  end

  // START PHASE
  // The divider counts its first three periods after a release without carries, and the release
  // edge fires code 0 where the codes after it hold a whole period at r = 0, so a restart from a
  // zero accumulator lands 1 + 3 * fraction / 100 DCO periods early and band search reads a
  // biased sign. The accumulator therefore starts from the residue of 1 + 3 * fraction / 100
  // periods, and each whole period adds one to p at one of the first div_o edges, where the
  // divider takes p for its third period on. p is launched on the falling edges, half a period
  // away from the release and from every div_o edge. The direct mode takes no start phase: it
  // starts from codes that were written for a known phase, as the loop benches write them.
  logic [8:0] start_phase;     // 100 + 3 * fraction, in hundredths of a DCO period
  logic [1:0] start_periods;   // 1..3
  logic [6:0] start_residue;
  logic       restart_before;
  logic [1:0] periods_left;

  assign start_phase   = 9'd100 + 9'(plan_fraction) * 9'd3;
  assign start_periods = direct ? 2'd0
                       : (start_phase >= 9'd300) ? 2'd3 : (start_phase >= 9'd200) ? 2'd2 : 2'd1;
  assign start_residue = direct ? 7'd0 : 7'(start_phase - 9'(start_periods) * 9'd100);

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      p              <= 4'd7;
      restart_before <= 1'b1;
      periods_left   <= '0;
    end else begin
      restart_before <= restart;
      if (restart) periods_left <= '0;
      else if (restart_before) periods_left <= start_periods;
      else if (periods_left != 2'd0) periods_left <= periods_left - 2'd1;
      p <= (!restart && !restart_before && periods_left != 2'd0) ? p_base + 4'd1 : p_base;
    end
  end

  // The gain measurement moves the channel by one or two fraction units, 1 MHz each.
  assign fraction_used = 7'(signed'({1'b0, fraction}) + 8'(fraction_offset));

  // ACCUMULATOR AND DTC CODE
  logic [6:0] acc;
  logic       carry_step;
  logic [7:0] code_next;

  accumulator u_acc (
    .clk      (ref_clk),
    .reset_n  (reset_n),
    .clear    (restart),
    .start    (start_residue),
    .fraction (fraction_used),
    .acc      (acc),
    .carry    (carry_step)
  );

  // The divider registers carry on div_o and forms p + carry on the next div_o,
  // and its cells count that word one period later still. The code of a step is
  // therefore registered three edges after the step, from a residue held twice.
  logic [6:0] acc_held, acc_held_twice;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      acc_held       <= '0;
      acc_held_twice <= '0;
    end else if (restart) begin
      acc_held       <= '0;
      acc_held_twice <= '0;
    end else begin
      acc_held       <= acc;
      acc_held_twice <= acc_held;
    end
  end

  dtc_encoder u_encoder (
    .k_gain (k_gain),
    .acc    (acc_held_twice),
    .code   (code_next)
  );

  // The code is registered on the rising edge and retimed on the falling edge, because the
  // DTC's code latches close on the rising edge: a code that changed on that edge reached the
  // latches while they closed, and up to 19 ps of the next code's delay leaked into the edge
  // (doc/notes.rst, Controller). The retiming keeps the latency: the DTC fires the code on the
  // rising edge after the one that registered it. During restart the code is zero, so the
  // divider is released by a reference edge at code 0.
  logic [7:0] code_registered;
  logic [6:0] residue_registered, residue_fired;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      code_registered    <= '0;
      residue_registered <= '0;
    end else begin
      code_registered    <= restart ? 8'd0 : code_next;
      residue_registered <= restart ? 7'd0 : acc_held_twice;
    end
  end

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      dtc_code      <= '0;
      residue_fired <= '0;
    end else begin
      dtc_code      <= code_registered;
      residue_fired <= residue_registered;
    end
  end

  // FALLING EDGE CAPTURE
  logic signed [5:0] word_next;
  logic [6:0]        word_residue;
  logic              word_valid;

  tdc_word u_word (
    .q    (q),
    .sign (sign),
    .word (word_next)
  );

  // q settles by ref + 2 ns at slow, so it is captured on the falling edge.
  // After a restart the divider's first div_o edge meets the second capture, and
  // the start phase is complete only after the third (see START PHASE), so the
  // first six captures are ignored, four in the direct mode. The residue kept
  // with a word is the one of the code that made its comparison.
  logic [2:0] ignored;
  logic [2:0] ignored_start;

  assign ignored_start = direct ? 3'd4 : 3'd6;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      carry        <= 1'b0;
      word         <= '0;
      word_residue <= '0;
      word_valid   <= 1'b0;
      ignored      <= 3'd6;
    end else begin
      carry        <= carry_step;
      word_residue <= residue_fired;
      if (restart) ignored <= ignored_start;
      else if (ignored != 3'd0) ignored <= ignored - 3'd1;
      word_valid <= !(restart || ignored != 3'd0);
      word       <= (restart || ignored != 3'd0) ? '0 : word_next;
    end
  end

  // LOOP FILTER
  logic [4:0]        track_start;
  logic [6:0]        fine_start;
  logic signed [1:0] track_step;

  always_comb begin
    if (search_codes) begin
      track_start = search_track;
      fine_start  = 7'd32;
    end else if (start_from_seeds) begin
      track_start = track_seed;
      fine_start  = fine_seed;
    end else begin
      track_start = 5'd8;
      fine_start  = 7'd32;
    end
  end

  pi_filter u_filter (
    .clk            (ref_clk),
    .reset_n        (reset_n),
    .load           (restart && !realigning),
    .hold           (pi_hold || realigning),
    .handover_hold  (gain_measuring),
    .track_step     (track_step),
    .word           (word),
    .kp             (lock_gains ? kp_lock : kp_acquire),
    .ki             (lock_gains ? ki_lock : ki_acquire),
    .fine_per_mhz   (fine_per_mhz),
    .fine_per_track (fine_per_track),
    .track_start    (track_start),
    .fine_start     (fine_start),
    .track          (track),
    .fine           (fine),
    .track_count    (track_count),
    .fine_count     (fine_count),
    .track_end      (track_end)
  );

  // DTC GAIN
  lms u_lms (
    .clk               (ref_clk),
    .reset_n           (reset_n),
    .load              (k_load),
    .k_seed            (k_seed),
    .scale_seed        (!direct),
    .channel           (channel),
    .trim_seed         (trim_seed),
    .run               (lms_run),
    .locked            (lock_gains),
    .word_valid        (word_valid),
    .word              (word),
    .residue           (word_residue),
    .fraction          (fraction),
    .mu                (mu),
    .k                 (k_gain),
    .trim              (trim),
    .calibration_error (calibration_error)
  );

  // DCO GAIN
  dco_gain u_dco_gain (
    .clk                 (ref_clk),
    .reset_n             (reset_n),
    .load                (seeds_load),
    .fine_per_mhz_seed   (fine_per_mhz_seed),
    .fine_per_track_seed (fine_per_track_seed),
    .start               (gain_start),
    .stop                (gain_stop),
    .fine_count          (fine_count),
    .fraction            (fraction),
    .word_valid          (word_valid),
    .word                (word),
    .done                (gain_done),
    .abort               (gain_abort),
    .measuring           (gain_measuring),
    .track_step          (track_step),
    .fraction_offset     (fraction_offset),
    .fine_per_mhz        (fine_per_mhz),
    .fine_per_track      (fine_per_track)
  );

  // LOCK DETECTION
  lock_detect u_lock (
    .clk        (ref_clk),
    .reset_n    (reset_n),
    .clear      (lock_clear || restart),
    .word_valid (word_valid),
    .word       (word),
    .settled    (settled),
    .lost       (lost),
    .slipping   (slipping)
  );

endmodule
