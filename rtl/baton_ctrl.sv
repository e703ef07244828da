// -----------------------------------------------------------------------------
// baton_ctrl.sv  Reference-domain control logic of the PLL
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_ctrl (
  input  logic            clk,
  input  logic            rst,
  input  logic            bb,
  input  logic            manual,
  input  logic [8:0]      preset_band,
  input  logic [9:0]      preset_fine,
  input  logic [1:0]      preset_gear,
  input  logic [4:0]      divide,
  input  logic [5:0]      prop_lsb_q,
  input  logic [2:0][9:0] gear_length,
  output logic [8:0]      band,
  output logic [30:0]     fine_th,
  output logic [31:0]     fine_next,
  output logic [4:0]      fine_lsb,
  output logic [4:0]      fine_lsb_n,
  output logic [4:0]      pgain,
  output logic [3:0]      p,
  output logic            s,
  output logic            div_rst,
  output logic            loss_of_lock,
  output logic [7:0]      lol_count,
  output logic [9:0]      fine_code
);

  // ===========================================================================
  // Constants
  // ===========================================================================

  localparam logic [8:0]  START_BAND     = 9'd256;
  localparam logic [9:0]  START_FINE     = 10'd512;
  localparam logic [4:0]  RESTART_CYCLES = 5'd16;
  localparam logic [7:0]  LOL_RUN        = 8'd128;

  // Gears 3 (lock) down to 0
  localparam logic [19:0] PROP_UNITS     = {5'd1, 5'd2, 5'd8, 5'd31};
  localparam logic [23:0] INTEGRAL_STEP  = {6'd1, 6'd4, 6'd8, 6'd32};

  logic       rst_core;
  logic [1:0] reset_sync;
  logic [4:0] restart_count;
  logic [9:0] fine_d;
  logic       last_bb;
  logic [7:0] run_length;
  logic       lol_armed;
  logic       run_full;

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
  // Divider ratio and restart
  // ===========================================================================

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      p <= 4'd8;
      s <= 1'b0;
    end else begin
      p <= divide[4:1];
      s <= divide[0];
    end
  end

  // Restart and presets
  // The divider stays in restart for 16 cycles, because the DCO needs about
  // 200 ns to settle at new codes (the fine DAC's split node is the slowest).
  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      restart_count <= '0;
      div_rst       <= 1'b1;
      band          <= START_BAND;
    end else if (div_rst) begin
      restart_count <= restart_count + 5'd1;
      div_rst       <= restart_count != RESTART_CYCLES - 5'd1;
      band          <= manual ? preset_band : START_BAND;
    end
  end

  // ===========================================================================
  // Integral path
  // ===========================================================================

  baton_loop_filter #(
    .RESET_FINE    (START_FINE)
  ) loop_filter (
    .clk           (clk),
    .rst           (rst_core),
    .bb            (bb),
    .load          (div_rst),
    .load_fine     (manual ? preset_fine : START_FINE),
    .load_gear     (manual ? preset_gear : 2'd0),
    .hold_gear     (manual),
    .prop_units    (PROP_UNITS),
    .integral_step (INTEGRAL_STEP),
    .gear_length   (gear_length),
    .prop_lsb_q    (prop_lsb_q),
    .pgain         (pgain),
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
  // Loss of lock
  // ===========================================================================

  // Flag only
  assign lol_armed = manual && !div_rst;
  assign run_full  = lol_armed && bb == last_bb && run_length == LOL_RUN - 8'd1;

  always_ff @(posedge clk or posedge rst_core) begin
    if (rst_core) begin
      last_bb      <= 1'b0;
      run_length   <= '0;
      loss_of_lock <= 1'b0;
      lol_count    <= '0;
    end else begin
      last_bb <= bb;

      if (!lol_armed) begin
        run_length <= '0;
      end else if (run_length == '0 || bb != last_bb) begin
        run_length <= 8'd1;
      end else if (run_length != LOL_RUN) begin
        run_length <= run_length + 8'd1;
      end

      if (run_full) begin
        loss_of_lock <= 1'b1;
        if (lol_count != '1) begin
          lol_count <= lol_count + 8'd1;
        end
      end
    end
  end

endmodule
