// -----------------------------------------------------------------------------
// baton_model_bench.sv  Loop model testbench around the control logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_model_bench #(
  parameter int GEAR_LENGTH = 214
);

  localparam real PERIOD_NS = 20.0;

  // ===========================================================================
  // Settings
  // ===========================================================================

  int    ratio       = 16;
  int    manual      = 1;
  int    preset_band = 256;
  int    preset_fine = 512;
  int    preset_gear = 3;
  int    prop_q      = 20;
  int    cycles      = 1000;
  int    shift_cycle = -1;
  int    edges_from  = -1;
  int    edges_count = 0;
  int    lock_tail   = -1;
  real   phase_ps    = 0.0;
  real   shift_ps    = 0.0;
  string log_path    = "";
  string edges_path  = "";

  initial begin
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("manual=%d", manual));
    void'($value$plusargs("band=%d", preset_band));
    void'($value$plusargs("fine=%d", preset_fine));
    void'($value$plusargs("gear=%d", preset_gear));
    void'($value$plusargs("prop_q=%d", prop_q));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("shift_ps=%f", shift_ps));
    void'($value$plusargs("shift_cycle=%d", shift_cycle));
    void'($value$plusargs("log=%s", log_path));
    void'($value$plusargs("edges=%s", edges_path));
    void'($value$plusargs("edges_from=%d", edges_from));
    void'($value$plusargs("edges_cycles=%d", edges_count));
    void'($value$plusargs("lock_tail=%d", lock_tail));
    if (shift_ps < 0 || phase_ps < 0) $fatal(1, "baton_model_bench: reference delays must not be negative");
  end

  // ===========================================================================
  // Reference and reset
  // ===========================================================================

  logic ref_clk = 1'b0;
  logic rst     = 1'b1;
  int   cycle   = 0;

  initial begin
    #(PERIOD_NS / 2 + phase_ps * 1e-3);
    forever begin
      if (cycle == shift_cycle) #(shift_ps * 1e-3);
      ref_clk = 1'b1;
      #(PERIOD_NS / 2) ref_clk = 1'b0;
      #(PERIOD_NS / 2);
      cycle++;
    end
  end

  initial #(2 * PERIOD_NS) rst = 1'b0;

  // ===========================================================================
  // Logic and analog model
  // ===========================================================================

  logic        bb;
  logic        div_clk;
  logic        dco_clk;
  logic        bias_en;
  logic [8:0]  band;
  logic        band_hold;
  logic [30:0] fine_th;
  logic [31:0] fine_next;
  logic [4:0]  fine_lsb;
  logic [4:0]  fine_lsb_n;
  logic [4:0]  pgain;
  logic [3:0]  p;
  logic        s;
  logic        div_rst;
  logic        locked;
  logic        loss_of_lock;
  logic [7:0]  lol_count;
  logic [9:0]  fine_code;
  logic [2:0]  reg_addr  = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_rdata;
  real         phase_error_s;

  baton_ctrl #(
    .GEAR_LENGTH  ({3{GEAR_LENGTH[9:0]}})
  ) ctrl (
    .clk (ref_clk),
    .*
  );

  // Register writes
  // The writes follow the reset synchroniser and sit in the start-up settling
  // time, so the ratio and the manual presets are read before the search or
  // the divider release.
  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  initial begin
    wait (!rst);
    repeat (3) @(posedge ref_clk);
    write_register(3'd1, ratio);
    write_register(3'd4, {22'd0, 2'(preset_gear), 2'd0, 6'(prop_q)});
    if (manual) begin
      write_register(3'd2, preset_band);
      write_register(3'd3, preset_fine);
    end
    write_register(3'd0, {30'd0, manual[0], 1'b1});
  end

  baton_analog_model analog (
    .ref_clk       (ref_clk),
    .bias_en       (bias_en),
    .band          (band),
    .band_hold     (band_hold),
    .fine_th       (fine_th),
    .fine_next     (fine_next),
    .fine_lsb      (fine_lsb),
    .pgain         (pgain),
    .p             (p),
    .s             (s),
    .div_rst       (div_rst),
    .bb            (bb),
    .div_clk       (div_clk),
    .dco_clk       (dco_clk),
    .phase_error_s (phase_error_s)
  );

  // ===========================================================================
  // Records
  // ===========================================================================

  // One line a reference cycle, written half a period after its edge, when
  // the divided edge that pairs with it has come. The mean frequency is that
  // of a switch toggling at the reference rate, which loses one switch kick
  // every two periods.
  int log_file   = 0;
  int edges_file = 0;
  int locked_at  = -1;

  initial begin
    #0;
    if (log_path != "") begin
      log_file = $fopen(log_path, "w");
      if (log_file == 0) $fatal(1, "baton_model_bench: cannot write %0s", log_path);
      $fdisplay(log_file, "# cycle error_ps paired bb fine_code pgain band locked loss_of_lock mean_hz");
    end
    if (edges_path != "") begin
      edges_file = $fopen(edges_path, "w");
      if (edges_file == 0) $fatal(1, "baton_model_bench: cannot write %0s", edges_path);
    end
  end

  always @(negedge ref_clk) begin
    if (log_file != 0)
      $fdisplay(log_file, "%0d %.4f %0d %0d %0d %0d %0d %0d %0d %.3f", cycle,
                phase_error_s * 1e12, analog.detector.paired, bb, fine_code, pgain, band, locked,
                loss_of_lock, analog.dco.freq_off_hz + analog.dco.prop_hz / 2
                - analog.dco.switch_kick_s * analog.dco.freq_off_hz / (2e-9 * PERIOD_NS));
    if (locked && locked_at < 0) locked_at = cycle;
    if (cycle + 1 >= cycles || (lock_tail >= 0 && locked_at >= 0 && cycle >= locked_at + lock_tail)) begin
      $display("cycles = %0d", cycle + 1);
      $display("locked_cycle = %0d", locked_at);
      if (log_file != 0) $fclose(log_file);
      if (edges_file != 0) $fclose(edges_file);
      $finish;
    end
  end

  always @(posedge dco_clk)
    if (edges_file != 0 && cycle >= edges_from && cycle < edges_from + edges_count)
      $fdisplay(edges_file, "%.3f", $realtime * 1e3);

endmodule
