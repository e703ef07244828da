// -----------------------------------------------------------------------------
// baton_ctrl.sv  Reference-domain control logic of the PLL
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_ctrl #(
  parameter logic [29:0] GEAR_LENGTH   = {10'd214, 10'd214, 10'd214},
  parameter logic [5:0]  SETTLE_CYCLES = 6'd32,
  parameter logic [8:0]  START_BAND    = 9'd256,
  parameter logic [9:0]  START_FINE    = 10'd512,
  parameter logic [4:0]  PRESET_CYCLES = 5'd16
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        bb,
  input  logic        div_clk,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  output logic [31:0] reg_rdata,
  output logic        bias_en,
  output logic [8:0]  band,
  output logic        band_hold,
  output logic [30:0] fine_th,
  output logic [31:0] fine_next,
  output logic [4:0]  fine_lsb,
  output logic [4:0]  fine_lsb_n,
  output logic [4:0]  pgain,
  output logic [3:0]  p,
  output logic        s,
  output logic        div_rst,
  output logic        locked,
  output logic        loss_of_lock,
  output logic [7:0]  lol_count,
  output logic [9:0]  fine_code
);

  // ===========================================================================
  // Constants
  // ===========================================================================

  localparam logic [4:0]  START_DIVIDE    = 5'd16;
  localparam logic [5:0]  START_PROP_LSB  = 6'd20;
  localparam logic [1:0]  LOCK_GEAR       = 2'd3;

  // RATIO returns the band to START_BAND with the band line's bypass closed.
  // Eight cycles put the first count 11 cycles (220 ns) after the return, so
  // even a return from twice the frequency leaves under a quarter count for
  // a closed time constant up to 75 ns, against the line's 50 ns.
  localparam logic [5:0]  RATIO_CYCLES    = 6'd8;
  localparam logic [5:0]  RESTART_CYCLES  = 6'd16;
  localparam logic [9:0]  TIMEOUT_LAST    = 10'd1023;
  localparam logic [3:0]  ATTEMPTS        = 4'd3;

  // Gears 3 (lock) down to 0
  localparam logic [19:0] PROP_UNITS     = {5'd1, 5'd2, 5'd8, 5'd31};
  localparam logic [23:0] INTEGRAL_STEP  = {6'd1, 6'd2, 6'd8, 6'd32};

  // Register addresses
  localparam logic [2:0]  CTRL           = 3'd0;
  localparam logic [2:0]  DIVIDE         = 3'd1;
  localparam logic [2:0]  BAND           = 3'd2;
  localparam logic [2:0]  FINE           = 3'd3;
  localparam logic [2:0]  GAINS          = 3'd4;
  localparam logic [2:0]  STATUS         = 3'd5;

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    SETTLE  = 3'd1,
    RATIO   = 3'd2,
    SEARCH  = 3'd3,
    RESTART = 3'd4,
    TRACK   = 3'd5,
    FAILED  = 3'd6
  } state_t;

  logic        rst_core;
  logic [1:0]  reset_sync;

  logic        enable;
  logic        manual;
  logic [4:0]  divide;
  logic [8:0]  preset_band;
  logic [9:0]  preset_fine;
  logic [5:0]  prop_lsb_q;
  logic [1:0]  preset_gear;
  logic        refused;
  logic [4:0]  preset_age;
  logic        write_ctrl;
  logic        write_divide;
  logic        divide_valid;
  logic        restart;

  state_t      state;
  state_t      state_next;
  logic [5:0]  state_cycles;
  logic [9:0]  timeout;
  logic [3:0]  attempts;
  logic [3:0]  attempts_next;
  logic        calibration_failed;
  logic        manual_mode;
  logic        use_presets;
  logic        retune;

  logic [11:0] edges;
  logic [8:0]  search_code;
  logic        search_done;
  logic        search_failed;
  logic        filter_load;
  logic [1:0]  gear;
  logic [9:0]  fine_d;
  logic        track;
  logic        lost;
  logic        restart_hold;

  logic [11:0] edge_reference;
  logic [11:0] lead;
  logic [1:0]  guard_delay;
  logic        guard;
  logic        ahead;
  logic        behind;
  logic        false_late;
  logic        suspect;
  logic        counting;
  logic        count_mode;
  logic        decision;
  logic        prop_mute;
  logic [4:0]  filter_pgain;

  // ===========================================================================
  // Reset synchroniser
  // ===========================================================================

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      reset_sync <= 2'b11;
    end else begin
      reset_sync <= {reset_sync[0], 1'b0};
    end
  end

  assign rst_core = reset_sync[1];

  // ===========================================================================
  // Registers
  // ===========================================================================

  assign write_ctrl   = reg_write && reg_addr == CTRL;
  assign write_divide = reg_write && reg_addr == DIVIDE;
  assign divide_valid = reg_wdata >= 32'd8 && reg_wdata <= 32'd16;
  assign restart      = write_ctrl && reg_wdata[2];

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      enable      <= 1'b1;
      manual      <= 1'b0;
      divide      <= START_DIVIDE;
      preset_band <= START_BAND;
      preset_fine <= START_FINE;
      prop_lsb_q  <= START_PROP_LSB;
      preset_gear <= LOCK_GEAR;
      refused     <= 1'b0;
      preset_age  <= '0;
    end else begin
      if (write_ctrl) begin
        enable <= reg_wdata[0];
        manual <= reg_wdata[1];
      end

      // A refused ratio leaves DIVIDE as it was
      if (write_divide) begin
        refused <= !divide_valid;
        if (divide_valid) begin
          divide <= reg_wdata[4:0];
        end
      end

      if (reg_write && reg_addr == BAND) begin
        preset_band <= reg_wdata[8:0];
      end
      if (reg_write && reg_addr == FINE) begin
        preset_fine <= reg_wdata[9:0];
      end
      if (reg_write && reg_addr == GAINS) begin
        prop_lsb_q  <= reg_wdata[5:0];
        preset_gear <= reg_wdata[9:8];
      end

      // Cycles since the last preset write
      if (reg_write && reg_addr != DIVIDE && reg_addr != STATUS) begin
        preset_age <= '0;
      end else if (preset_age != PRESET_CYCLES) begin
        preset_age <= preset_age + 5'd1;
      end
    end
  end

  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {30'd0, manual, enable};
      DIVIDE:  reg_rdata = {27'd0, divide};
      BAND:    reg_rdata = {23'd0, band};
      FINE:    reg_rdata = {22'd0, fine_code};
      GAINS:   reg_rdata = {22'd0, preset_gear, 2'd0, prop_lsb_q};
      STATUS:  reg_rdata = {7'd0, state, gear, attempts, lol_count, 3'd0, loss_of_lock,
                            refused, calibration_failed, state == RATIO || state == SEARCH,
                            locked};
      default: reg_rdata = '0;
    endcase
  end

  // ===========================================================================
  // Sequencer
  // ===========================================================================

  // A ratio written in automatic mode starts a new search, except before the
  // first one, which reads DIVIDE anyway.
  assign retune = write_divide && divide_valid && !manual_mode
               && state != OFF && state != SETTLE;

  always_comb begin
    state_next    = state;
    attempts_next = attempts;

    case (state)
      OFF: begin
        state_next = SETTLE;
      end
      SETTLE: begin
        if (state_cycles >= SETTLE_CYCLES - 6'd1) begin
          if (!manual) begin
            state_next    = SEARCH;
            attempts_next = 4'd1;
          end else if (preset_age == PRESET_CYCLES) begin
            state_next = TRACK;
          end
        end
      end
      RATIO: begin
        if (state_cycles == RATIO_CYCLES - 6'd1) begin
          state_next = SEARCH;
        end
      end
      SEARCH: begin
        if (search_done && search_failed) begin
          state_next = FAILED;
        end else if (search_done) begin
          state_next = RESTART;
        end
      end
      RESTART: begin
        if (state_cycles == RESTART_CYCLES - 6'd1) begin
          state_next = TRACK;
        end
      end
      TRACK: begin
        if (!manual_mode && lost) begin
          state_next    = RATIO;
          attempts_next = 4'd1;
        end else if (!manual_mode && timeout == TIMEOUT_LAST) begin
          if (attempts < ATTEMPTS) begin
            state_next    = RATIO;
            attempts_next = attempts + 4'd1;
          end else begin
            state_next = FAILED;
          end
        end
      end
      default: begin
      end
    endcase

    if (retune) begin
      state_next    = RATIO;
      attempts_next = 4'd1;
    end
    if (restart) begin
      state_next = SETTLE;
    end
    if (!enable) begin
      state_next = OFF;
    end
  end

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      state              <= SETTLE;
      state_cycles       <= '0;
      timeout            <= '0;
      attempts           <= '0;
      calibration_failed <= 1'b0;
      manual_mode        <= 1'b0;
    end else begin
      state    <= state_next;
      attempts <= attempts_next;

      if (state_next != state || restart || retune) begin
        state_cycles <= '0;
      end else if (state_cycles != '1) begin
        state_cycles <= state_cycles + 6'd1;
      end

      if (state == TRACK && !manual_mode && gear == LOCK_GEAR && !locked && state_next == TRACK) begin
        timeout <= timeout + 10'd1;
      end else begin
        timeout <= '0;
      end

      if (state_next == SETTLE || state_next == OFF || retune) begin
        calibration_failed <= 1'b0;
      end else if (state_next == FAILED && state != FAILED) begin
        calibration_failed <= 1'b1;
      end

      if (state == SETTLE) begin
        manual_mode <= manual;
      end
    end
  end

  // ===========================================================================
  // Band, ratio and restart
  // ===========================================================================

  assign use_presets = state == SETTLE ? manual : manual_mode;

  // In manual mode the divider is released at least 16 cycles after the last
  // preset write.
  //
  // band_hold closes the band line's bypass, and falls with restart_hold when
  // the loop is released. The band moves only while band_hold is already high,
  // so on entry into OFF, SETTLE or RATIO it moves one cycle after the bypass
  // has closed.
  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      bias_en      <= 1'b0;
      restart_hold <= 1'b1;
      band_hold    <= 1'b1;
      band         <= START_BAND;
      p            <= START_DIVIDE[4:1];
      s            <= START_DIVIDE[0];
    end else begin
      bias_en      <= state_next != OFF;
      restart_hold <= state == OFF || state == SETTLE || state == RATIO || state == RESTART;
      band_hold    <= state != TRACK && state != FAILED;

      if (band_hold) begin
        case (state)
          OFF, RATIO:      band <= START_BAND;
          SETTLE:          band <= use_presets ? preset_band : START_BAND;
          SEARCH, RESTART: band <= search_code;
          default:         band <= band;
        endcase
      end

      // A new ratio reaches the divider only while it is held in restart
      if (state == OFF || state == SETTLE || state == RATIO) begin
        p <= divide[4:1];
        s <= divide[0];
      end
    end
  end

  // Divider release on the falling reference edge
  // The divider's first edge comes 4 DCO cycles after its release, half a
  // reference period at N = 8. Releasing half a period after the rising edge
  // starts acquisition within a quarter period of zero phase at every N, so
  // gear 0 does not slip at N = 8. div_rst is a half-cycle path.
  always_ff @(negedge clk or posedge rst_core) begin
    if (rst_core) begin
      div_rst <= 1'b1;
    end else begin
      div_rst <= restart_hold;
    end
  end

  // ===========================================================================
  // Divided-edge count and band search
  // ===========================================================================

  baton_edge_counter edge_counter (
    .div_clk (div_clk),
    .clk     (clk),
    .rst     (rst_core),
    .edges   (edges)
  );

  baton_band_search band_search (
    .clk     (clk),
    .rst     (rst_core),
    .start   (state_next == SEARCH && state != SEARCH),
    .enable  (state == SEARCH || state_next == SEARCH),
    .edges   (edges),
    .code    (search_code),
    .done    (search_done),
    .failed  (search_failed)
  );

  // ===========================================================================
  // Acquisition guard
  // ===========================================================================

  // The divided clock is high for only N - 6 DCO periods, so in gear 0 a phase
  // more than that high time early reads as late on bb, and at N = 8 to 10 the
  // integral ran to the fine rail. The divided-edge count against a reference
  // count gives the phase's sign over a whole cycle. Once bb disagrees with it
  // for two cycles, the count decides the integral for the rest of gear 0, and
  // the switch is held off while bb disagrees, because bb drives it directly.
  // lead is 0 when the cycle's divided edge came before its reference edge and
  // -1 when after it. A whole cycle slipped moves the reference by a cycle.
  assign lead       = edges - edge_reference;
  assign guard      = guard_delay == 2'd3 && !manual_mode && gear == 2'd0;
  assign ahead      = guard && $signed(lead) > 12'sd0;
  assign behind     = guard && $signed(lead) < -12'sd1;
  assign false_late = guard && bb && lead == 12'd0;
  assign count_mode = guard && (counting || ahead || behind || (false_late && suspect));
  assign decision   = count_mode ? lead[11] : bb;
  assign pgain      = prop_mute ? 5'd0 : filter_pgain;

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      edge_reference <= '0;
      guard_delay    <= '0;
      suspect        <= 1'b0;
      counting       <= 1'b0;
      prop_mute      <= 1'b0;
    end else begin
      if (!track) begin
        edge_reference <= edges - 12'd1;
      end else if (ahead) begin
        edge_reference <= edge_reference + 12'd2;
      end else if (!behind) begin
        edge_reference <= edge_reference + 12'd1;
      end

      // The count shows the first divided edge three cycles after the release
      if (!track) begin
        guard_delay <= '0;
      end else if (guard_delay != 2'd3) begin
        guard_delay <= guard_delay + 2'd1;
      end

      suspect   <= false_late;
      counting  <= count_mode;
      prop_mute <= count_mode && bb != lead[11];
    end
  end

  // ===========================================================================
  // Integral path
  // ===========================================================================

  assign filter_load = restart_hold || (state != TRACK && state != FAILED);

  baton_loop_filter #(
    .RESET_FINE    (START_FINE)
  ) loop_filter (
    .clk           (clk),
    .rst           (rst_core),
    .bb            (decision),
    .load          (filter_load),
    .freeze        (state == FAILED),
    .prop_enable   (state == RESTART || state == TRACK || (state == SETTLE && manual)),
    .load_fine     (use_presets ? preset_fine : START_FINE),
    .load_gear     (use_presets ? preset_gear : 2'd0),
    .hold_gear     (manual_mode),
    .prop_units    (PROP_UNITS),
    .integral_step (INTEGRAL_STEP),
    .gear_length   (GEAR_LENGTH),
    .prop_lsb_q    (prop_lsb_q),
    .pgain         (filter_pgain),
    .gear          (gear),
    .fine          (fine_code),
    .fine_d        (fine_d)
  );

  baton_fine_encoder #(
    .RESET_CODE    (START_FINE)
  ) fine_encoder (
    .clk           (clk),
    .rst           (rst_core),
    .code          (fine_d),
    .fine_th       (fine_th),
    .fine_next     (fine_next),
    .fine_lsb      (fine_lsb),
    .fine_lsb_n    (fine_lsb_n)
  );

  // ===========================================================================
  // Lock detection
  // ===========================================================================

  assign track = state == TRACK && !restart_hold;

  baton_lock_detector lock_detector (
    .clk          (clk),
    .rst          (rst_core),
    .track        (track),
    .may_lock     (manual_mode || gear == LOCK_GEAR),
    .watch        (manual_mode),
    .clear        (restart),
    .bb           (bb),
    .edges        (edges),
    .fine_code    (fine_code),
    .locked       (locked),
    .lost         (lost),
    .loss_of_lock (loss_of_lock),
    .lol_count    (lol_count)
  );

endmodule
