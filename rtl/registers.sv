// Register file on a synchronous port at the reference clock.
`timescale 1ps/1fs

module registers (
  input  logic        clk,
  input  logic        reset_n,

  // PORT
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,

  // CONTROL
  output logic        enable,
  output logic        direct,           // start from the written codes, no search
  output logic        lms_hold,
  output logic        channel_written,  // one cycle, on a channel write while enabled
  output logic [6:0]  channel,
  output logic [5:0]  kp_acquire,
  output logic [5:0]  ki_acquire,
  output logic [5:0]  kp_lock,
  output logic [5:0]  ki_lock,
  output logic [2:0]  mu,
  output logic [15:0] k_seed,
  output logic [2:0]  trim_seed,
  output logic [4:0]  band_seed,
  output logic [4:0]  track_seed,
  output logic [6:0]  fine_seed,
  output logic [9:0]  fine_per_mhz_seed,
  output logic [9:0]  fine_per_track_seed,

  // READ BACK
  input  logic [15:0] k,
  input  logic [2:0]  trim,
  input  logic [4:0]  band,
  input  logic [4:0]  track_count,
  input  logic [6:0]  fine_count,
  input  logic [9:0]  fine_per_mhz,
  input  logic [9:0]  fine_per_track,
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        range_error,
  input  logic        calibration_error
);

  // ADDRESSES
  localparam logic [3:0] CTRL           = 4'h0;
  localparam logic [3:0] CHANNEL        = 4'h1;
  localparam logic [3:0] KP_ACQUIRE     = 4'h2;
  localparam logic [3:0] KI_ACQUIRE     = 4'h3;
  localparam logic [3:0] KP_LOCK        = 4'h4;
  localparam logic [3:0] KI_LOCK        = 4'h5;
  localparam logic [3:0] MU             = 4'h6;
  localparam logic [3:0] K_SEED         = 4'h7;
  localparam logic [3:0] K_GAIN         = 4'h8;
  localparam logic [3:0] TRIM           = 4'h9;
  localparam logic [3:0] BAND           = 4'hA;
  localparam logic [3:0] CODES          = 4'hB;
  localparam logic [3:0] FINE_PER_MHZ   = 4'hC;
  localparam logic [3:0] FINE_PER_TRACK = 4'hD;
  localparam logic [3:0] STATUS         = 4'hE;

  // RESET VALUES
  // Gains are in fine codes per word unit at 16 fine codes a MHz, as (4 + mantissa) / 4 * 2^(shift - 12).
  localparam logic [5:0]  KP_ACQUIRE_RESET = {2'd0, 4'd13};  // 2, a 125 kHz step per word unit
  localparam logic [5:0]  KI_ACQUIRE_RESET = {2'd2, 4'd5};   // 3/256
  localparam logic [5:0]  KP_LOCK_RESET    = {2'd2, 4'd10};  // 3/8
  localparam logic [5:0]  KI_LOCK_RESET    = {2'd2, 4'd3};   // 3/1024
  localparam logic [2:0]  MU_RESET         = 3'd4;           // 1/16 code
  localparam logic [15:0] K_SEED_RESET     = 16'd53504;      // 209 codes, 500 ps full scale at 2.44 GHz
  localparam logic [2:0]  TRIM_RESET       = 3'd4;
  localparam logic [9:0]  FINE_PER_MHZ_RESET   = 10'd190;    // 11.9, an 84 kHz fine step
  localparam logic [9:0]  FINE_PER_TRACK_RESET = 10'd224;    // 14.0, a 1.18 MHz tracking step

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable              <= 1'b0;
      direct              <= 1'b0;
      lms_hold            <= 1'b0;
      channel             <= '0;
      kp_acquire          <= KP_ACQUIRE_RESET;
      ki_acquire          <= KI_ACQUIRE_RESET;
      kp_lock             <= KP_LOCK_RESET;
      ki_lock             <= KI_LOCK_RESET;
      mu                  <= MU_RESET;
      k_seed              <= K_SEED_RESET;
      trim_seed           <= TRIM_RESET;
      band_seed           <= 5'd16;
      track_seed          <= 5'd8;
      fine_seed           <= 7'd32;
      fine_per_mhz_seed   <= FINE_PER_MHZ_RESET;
      fine_per_track_seed <= FINE_PER_TRACK_RESET;
    end else if (write_enable) begin
      case (address)
        CTRL:           {lms_hold, direct, enable} <= write_data[2:0];
        CHANNEL:        channel <= (write_data[6:0] > 7'd120) ? 7'd120 : write_data[6:0];
        KP_ACQUIRE:     kp_acquire <= write_data[5:0];
        KI_ACQUIRE:     ki_acquire <= write_data[5:0];
        KP_LOCK:        kp_lock <= write_data[5:0];
        KI_LOCK:        ki_lock <= write_data[5:0];
        MU:             mu <= write_data[2:0];
        K_SEED:         k_seed <= write_data;
        TRIM:           trim_seed <= write_data[2:0];
        BAND:           band_seed <= write_data[4:0];
        CODES:          {track_seed, fine_seed} <= {(write_data[11:7] > 5'd16) ? 5'd16 : write_data[11:7],
                                                    (write_data[6:0] > 7'd64) ? 7'd64 : write_data[6:0]};
        FINE_PER_MHZ:   fine_per_mhz_seed <= write_data[9:0];
        FINE_PER_TRACK: fine_per_track_seed <= write_data[9:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) channel_written <= 1'b0;
    else channel_written <= write_enable && address == CHANNEL && enable;
  end

  // READ
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) read_data <= '0;
    else begin
      case (address)
        CTRL:           read_data <= {13'd0, lms_hold, direct, enable};
        CHANNEL:        read_data <= {9'd0, channel};
        KP_ACQUIRE:     read_data <= {10'd0, kp_acquire};
        KI_ACQUIRE:     read_data <= {10'd0, ki_acquire};
        KP_LOCK:        read_data <= {10'd0, kp_lock};
        KI_LOCK:        read_data <= {10'd0, ki_lock};
        MU:             read_data <= {13'd0, mu};
        K_SEED:         read_data <= k_seed;
        K_GAIN:         read_data <= k;
        TRIM:           read_data <= {13'd0, trim};
        BAND:           read_data <= {11'd0, band};
        CODES:          read_data <= {4'd0, track_count, fine_count};
        FINE_PER_MHZ:   read_data <= {6'd0, fine_per_mhz};
        FINE_PER_TRACK: read_data <= {6'd0, fine_per_track};
        STATUS:         read_data <= {10'd0, calibration_error, range_error, locked, state};
        default:        read_data <= '0;
      endcase
    end
  end

endmodule
