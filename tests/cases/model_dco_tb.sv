// -----------------------------------------------------------------------------
// model_dco_tb.sv  Known-answer bench of the DCO and detector models
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_dco_tb;

  // ===========================================================================
  // Settings
  // ===========================================================================

  int  band_code   = 376;
  int  fine_code   = 512;
  int  units       = 0;
  int  switch_on   = 0;
  int  window_ns   = 1000;
  int  cells_extra = 0;
  int  loop        = 0;
  int  cycles      = 40;
  int  moved_fine  = -1;
  int  moved_bb    = -1;
  int  move_ns     = 0;
  int  probe_ns    = 0;
  int  toggle_ns   = 0;
  int  moved_band  = -1;
  int  hold        = 1;
  int  hold_fall   = -1;
  int  hold_rise   = -1;
  int  start_ns    = 100;

  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("fine=%d", fine_code));
    void'($value$plusargs("pgain=%d", units));
    void'($value$plusargs("bb=%d", switch_on));
    void'($value$plusargs("window_ns=%d", window_ns));
    void'($value$plusargs("extra_cell=%d", cells_extra));
    void'($value$plusargs("loop=%d", loop));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("moved_fine=%d", moved_fine));
    void'($value$plusargs("moved_bb=%d", moved_bb));
    void'($value$plusargs("toggle_ns=%d", toggle_ns));
    void'($value$plusargs("move_ns=%d", move_ns));
    void'($value$plusargs("probe_ns=%d", probe_ns));
    void'($value$plusargs("moved_band=%d", moved_band));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("hold_fall_ns=%d", hold_fall));
    void'($value$plusargs("hold_rise_ns=%d", hold_rise));
    void'($value$plusargs("start_ns=%d", start_ns));
  end

  // fine code, band or bb moved once, for the hand-over and switch kicks and the band line
  initial begin
    #0;
    if (moved_fine >= 0) #(move_ns) fine_code = moved_fine;
  end

  initial begin
    #0;
    if (moved_band >= 0) #(move_ns) band_code = moved_band;
  end

  // band_hold falls and rises once, for the release step
  initial begin
    #0;
    if (hold_fall >= 0) #(hold_fall) hold = 0;
  end

  initial begin
    #0;
    if (hold_rise >= 0) #(hold_rise) hold = 1;
  end

  initial begin
    #0;
    if (moved_bb >= 0) #(move_ns) switch_on = moved_bb;
  end

  // bb toggling from 50 ns on, for the mean of the switch
  initial begin
    #0;
    if (toggle_ns > 0) begin
      #50;
      forever #(toggle_ns) switch_on = 1 - switch_on;
    end
  end

  // ===========================================================================
  // Lines as the fine encoder drives them
  // ===========================================================================

  logic [8:0]  band;
  logic        band_hold;
  logic [30:0] fine_th;
  logic [31:0] fine_next;
  logic [4:0]  fine_lsb;
  logic [4:0]  pgain;
  logic        bb_forced;

  always_comb begin
    band = band_code[8:0];
    band_hold = hold[0];
    for (int i = 0; i < 31; i++) fine_th[i] = i < fine_code / 32 || i == cells_extra - 1;
    for (int i = 0; i < 32; i++) fine_next[i] = i == fine_code / 32;
    fine_lsb  = fine_code[4:0];
    pgain     = units[4:0];
    bb_forced = switch_on[0];
  end

  // ===========================================================================
  // Open loop: edge count of a free-running DCO
  // ===========================================================================

  logic dco_clk;

  baton_dco_model dco (
    .bias_en   (1'b1),
    .band      (band),
    .band_hold (band_hold),
    .fine_th   (fine_th),
    .fine_next (fine_next),
    .fine_lsb  (fine_lsb),
    .pgain     (pgain),
    .bb        (bb_forced),
    .dco_clk   (dco_clk)
  );

  int  rises = 0;
  real first_ns = -1.0;
  real last_ns;

  bit probed = 0;

  always @(posedge dco_clk) begin
    if (probe_ns > 0 && !probed && $realtime >= probe_ns) begin
      $display("edge_ps = %.3f", $realtime * 1e3);
      probed = 1;
    end
    if ($realtime >= start_ns && $realtime < start_ns + window_ns) begin
      if (first_ns < 0) first_ns = $realtime;
      last_ns = $realtime;
      rises++;
    end
  end

  // ===========================================================================
  // Closed loop: the proportional path alone
  // ===========================================================================

  logic ref_clk = 1'b0;
  logic div_rst = 1'b1;
  logic bb;
  logic div_clk;
  logic loop_clk;
  real  phase_error_s;

  always #10 ref_clk = ~ref_clk;

  baton_analog_model analog (
    .ref_clk       (ref_clk),
    .bias_en       (1'b1),
    .band          (band),
    .band_hold     (band_hold),
    .fine_th       (fine_th),
    .fine_next     (fine_next),
    .fine_lsb      (fine_lsb),
    .pgain         (pgain),
    .p             (4'd4),
    .s             (1'b0),
    .div_rst       (div_rst),
    .bb            (bb),
    .div_clk       (div_clk),
    .dco_clk       (loop_clk),
    .phase_error_s (phase_error_s)
  );

  int cycle = 0;

  always @(posedge ref_clk) begin
    cycle++;
    if (cycle == 4) div_rst <= 1'b0;
  end

  always @(negedge ref_clk)
    if (loop && analog.detector.paired) $display("error %0d %.3f %0d", cycle, phase_error_s * 1e12, bb);

  initial begin
    #(start_ns + 100.0 + window_ns);
    if (!loop) begin
      $display("rises = %0d", rises);
      $display("frequency_hz = %.6f", (rises - 1) / (last_ns - first_ns) * 1e9);
      $finish;
    end
    wait (cycle == cycles);
    #15 $finish;
  end

endmodule
