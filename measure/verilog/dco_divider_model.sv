`timescale 1ps/1fs
// Behavioural DCO and divider of the settling run: one phase integrator that emits only div_o.
module dco_divider_model #(
  parameter real F_CENTER_GHZ = 2.4,    // at the preset coarse and tracking codes, fine FINE_CENTER
  parameter real FINE_CENTER = 32.0,
  parameter real TRACK_CENTER = 8.0,
  parameter real K_FINE_LOWER_MHZ = -0.05,   // per fine count below FINE_CENTER
  parameter real K_FINE_UPPER_MHZ = -0.05,   // per fine count above it
  parameter real K_TRACK_MHZ = -1.6,    // per tracking count
  parameter real DIV_DELAY_PS = 50.0,   // last counted DCO edge to div_o
  parameter real START_PHASE = 0.0,     // DCO cycles already counted at the releasing reference edge
  parameter real REF_FIRST_PS = 2050.0, // analog crossing of reference edge 1
  parameter real REF_PERIOD_PS = 10000.0
) (
  input  logic        ref_clk,
  input  logic        restart,
  input  logic [15:0] track,
  input  logic [63:0] fine,
  input  logic [3:0]  p,
  input  logic        carry,
  output logic        div_o
);

  real phase;        // DCO cycles since the last divider edge
  real updated_at;   // time of the last phase update, ps
  real cycles_per_ps;
  real wait_ps;
  real released_at;
  integer modulus;
  integer edges;
  logic carry_flop, word_carry;   // the divider's carry flop and the carry bit of its word register
  logic fired;

  function automatic real frequency_ghz(input logic [15:0] t, input logic [63:0] f);
    real fine_offset;
    fine_offset = $countones(f) - FINE_CENTER;
    frequency_ghz = F_CENTER_GHZ
                  + 1e-3 * K_TRACK_MHZ * ($countones(t) - TRACK_CENTER)
                  + 1e-3 * (fine_offset < 0 ? K_FINE_LOWER_MHZ : K_FINE_UPPER_MHZ) * fine_offset;
  endfunction

  initial begin
    div_o = 1'b0;
    edges = 0;

    // released on the first ref edge after restart falls
    wait (restart === 1'b1);
    wait (restart === 1'b0);
    @(posedge ref_clk);

    // The input bridge passes the reference edge on at the first time point after its
    // crossing, up to a time step late, so the phase starts from the analog crossing.
    released_at = REF_FIRST_PS + REF_PERIOD_PS * $floor(($realtime - REF_FIRST_PS) / REF_PERIOD_PS + 0.5);
    cycles_per_ps = 1e-3 * frequency_ghz(track, fine);
    phase = START_PHASE + ($realtime - released_at) * cycles_per_ps;
    updated_at = $realtime;
    carry_flop = 1'b0;
    word_carry = 1'b0;
    modulus = 16 + p;

    forever begin
      fired = 1'b0;
      wait_ps = (modulus - phase) / cycles_per_ps;
      fork
        begin #(wait_ps); fired = 1'b1; end
        @(track or fine);
      join_any
      disable fork;

      phase = phase + ($realtime - updated_at) * cycles_per_ps;
      updated_at = $realtime;
      if (fired) begin
        phase = 0.0;
        edges = edges + 1;
        div_o <= #(DIV_DELAY_PS) 1'b1;
        div_o <= #(DIV_DELAY_PS + 2000.0) 1'b0;

        // carry sampled on one edge sets the period that starts two edges later
        modulus = 16 + p + word_carry;
        word_carry = carry_flop;
        carry_flop = carry;
      end
      cycles_per_ps = 1e-3 * frequency_ghz(track, fine);
    end
  end

endmodule
