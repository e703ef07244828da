// -----------------------------------------------------------------------------
// tb_baton_ctrl.sv  Self-checking testbench of the reference-domain logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_baton_ctrl;

  // ===========================================================================
  // Settings
  // ===========================================================================

  localparam real         PERIOD        = 20.0;
  localparam logic [19:0] PROP_UNITS    = {5'd1, 5'd2, 5'd8, 5'd31};
  localparam logic [23:0] INTEGRAL_STEP = {6'd1, 6'd4, 6'd8, 6'd32};
  localparam int          FULL          = 4095;

  // Register addresses
  localparam logic [2:0]  CTRL          = 3'd0;
  localparam logic [2:0]  DIVIDE        = 3'd1;
  localparam logic [2:0]  BAND          = 3'd2;
  localparam logic [2:0]  FINE          = 3'd3;
  localparam logic [2:0]  GAINS         = 3'd4;
  localparam logic [2:0]  STATUS        = 3'd5;

  // Sequencer states and lengths
  localparam int          OFF           = 0;
  localparam int          SETTLE        = 1;
  localparam int          RATIO         = 2;
  localparam int          SEARCH        = 3;
  localparam int          TRACK         = 5;
  localparam int          FAILED        = 6;
  localparam int          SETTLE_LENGTH = 32;
  localparam int          RATIO_LENGTH  = 8;
  localparam int          GEAR_CYCLES   = 214;

  int passed = 0;
  int failed = 0;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // ===========================================================================
  // Fine encoder
  // ===========================================================================

  logic        encoder_rst;
  logic [9:0]  encoder_code;
  logic [30:0] encoder_th;
  logic [31:0] encoder_next;
  logic [4:0]  encoder_lsb;
  logic [4:0]  encoder_lsb_n;

  baton_fine_encoder encoder (
    .clk        (clk),
    .rst        (encoder_rst),
    .code       (encoder_code),
    .fine_th    (encoder_th),
    .fine_next  (encoder_next),
    .fine_lsb   (encoder_lsb),
    .fine_lsb_n (encoder_lsb_n)
  );

  // ===========================================================================
  // Loop filter
  // ===========================================================================

  logic            filter_rst;
  logic            filter_bb;
  logic            filter_load;
  logic            filter_freeze;
  logic [9:0]      filter_load_fine;
  logic [1:0]      filter_load_gear;
  logic            filter_hold;
  logic [2:0][9:0] filter_length;
  logic [5:0]      filter_lsb_q;
  logic [4:0]      filter_pgain;
  logic [1:0]      filter_gear;
  logic [9:0]      filter_fine;
  logic [9:0]      filter_fine_d;

  baton_loop_filter filter (
    .clk           (clk),
    .rst           (filter_rst),
    .bb            (filter_bb),
    .load          (filter_load),
    .freeze        (filter_freeze),
    .prop_enable   (1'b1),
    .load_fine     (filter_load_fine),
    .load_gear     (filter_load_gear),
    .hold_gear     (filter_hold),
    .prop_units    (PROP_UNITS),
    .integral_step (INTEGRAL_STEP),
    .gear_length   (filter_length),
    .prop_lsb_q    (filter_lsb_q),
    .pgain         (filter_pgain),
    .gear          (filter_gear),
    .fine          (filter_fine),
    .fine_d        (filter_fine_d)
  );

  // ===========================================================================
  // Control top
  // ===========================================================================

  logic        rst;
  logic        bb;
  logic        div_clk;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_write;
  logic [31:0] reg_rdata;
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

  baton_ctrl ctrl (.*);

  // Divider release off a falling reference edge
  realtime last_edge;
  int      releases_off_edge = 0;

  always @(negedge clk) last_edge = $realtime;
  always @(negedge div_rst) begin
    if ($realtime != last_edge) releases_off_edge++;
  end

  // Divided clock
  // A fixed period, or with linear_dco set a DCO whose divided clock reaches
  // 50 MHz between bands 209 and 210. It stops low while the divider is held.
  real div_period = 20.0;
  bit  linear_dco = 1'b0;

  always @(band or linear_dco) begin
    if (linear_dco) div_period = 20.0 * 309.5 / (real'(band) + 100.0);
  end

  initial begin
    div_clk = 1'b0;
    forever begin
      if (div_rst !== 1'b0) begin
        div_clk = 1'b0;
        @(negedge div_rst);
        #3;
      end
      div_clk = 1'b1;
      #(div_period / 2);
      div_clk = 1'b0;
      #(div_period / 2);
    end
  end

  // ===========================================================================
  // Bias, band hold and sequencer monitor
  // ===========================================================================

  // Sampled half a nanosecond after each reference edge, before the inputs
  // move. bias_en is low in reset, in the first cycle after the synchroniser
  // and in OFF. band_hold is high in reset and one cycle after each state
  // other than TRACK and FAILED, like restart_hold.
  int      bias_errors   = 0;
  int      bias_falls    = 0;
  int      bias_high     = 0;
  int      core_cycles   = 0;
  int      since_reset   = 0;
  int      bias_rise_at  = 0;
  int      ratio_length  = 0;
  int      ratio_runs    = 0;
  int      ratio_wrong   = 0;
  int      last_ratio    = 0;
  int      searches      = 0;
  int      search_lead   = 0;
  int      hold_errors   = 0;
  int      band_moves    = 0;
  int      moves_open    = 0;
  int      hold_falls    = 0;
  int      falls_wrong   = 0;
  int      fall_gear     = 0;
  int      releases      = 0;
  int      release_wrong = 0;
  realtime hold_fell_at  = 0;
  int      last_state    = SETTLE;
  logic    last_hold     = 1'b1;
  logic    last_restart  = 1'b1;
  logic    last_core_rst = 1'b1;
  logic    last_bias     = 1'b0;
  logic [8:0] last_band  = 9'd256;
  bit      monitoring    = 1'b0;

  function automatic bit holding(input int state);
    return state != TRACK && state != FAILED;
  endfunction

  always @(posedge clk) begin
    #0.5;
    if (monitoring) begin
      if (ctrl.rst_core) begin
        core_cycles = 0;
      end else if (!last_core_rst) begin
        core_cycles++;
      end
      if (bias_en !== (!ctrl.rst_core && core_cycles > 0 && int'(ctrl.state) != OFF)) bias_errors++;
      if (band_hold !== (ctrl.rst_core || holding(last_state))) hold_errors++;

      // Edges since rst fell, and the one where bias_en first rose
      if (rst) begin
        since_reset  = 0;
        bias_rise_at = 0;
      end else begin
        since_reset++;
        if (bias_en === 1'b1 && bias_rise_at == 0) bias_rise_at = since_reset;
      end

      if (bias_en === 1'b1) begin
        bias_high++;
      end else begin
        if (last_bias === 1'b1) bias_falls++;
        bias_high = 0;
      end

      if (int'(ctrl.state) == RATIO) begin
        ratio_length++;
      end else if (ratio_length != 0) begin
        ratio_runs++;
        if (ratio_length != RATIO_LENGTH) ratio_wrong++;
        last_ratio   = ratio_length;
        ratio_length = 0;
      end

      // bias_high already counts the first cycle of the search
      if (int'(ctrl.state) == SEARCH && last_state != SEARCH) begin
        searches++;
        search_lead = bias_high - 1;
      end

      // Band moves with the bypass closed on both sides of the edge. An
      // asynchronous reset is left out.
      if (band !== last_band && !ctrl.rst_core) begin
        band_moves++;
        if (band_hold !== 1'b1 || last_hold !== 1'b1) moves_open++;
      end

      // band_hold falls with restart_hold into TRACK, or one cycle into FAILED
      if (last_hold === 1'b1 && band_hold === 1'b0) begin
        hold_falls++;
        hold_fell_at = $realtime - 0.5;
        fall_gear    = int'(ctrl.gear);
        if (!(int'(ctrl.state) == TRACK && last_restart === 1'b1 && ctrl.restart_hold === 1'b0
              && div_rst === 1'b1 && !ctrl.filter_load)
            && !(int'(ctrl.state) == FAILED && int'(ctrl.state_cycles) == 1)) begin
          falls_wrong++;
        end
      end

      last_state    = int'(ctrl.state);
      last_hold     = band_hold;
      last_restart  = ctrl.restart_hold;
      last_core_rst = ctrl.rst_core;
      last_bias     = bias_en;
      last_band     = band;
    end
  end

  // Every release into TRACK comes half a cycle after band_hold fell
  always @(negedge div_rst) begin
    #0.1;
    if (monitoring && int'(ctrl.state) == TRACK) begin
      releases++;
      if (band_hold !== 1'b0 || $realtime - 0.1 - hold_fell_at != PERIOD / 2) release_wrong++;
    end
  end

  task automatic clear_runs();
    bias_falls  = 0;
    ratio_runs  = 0;
    ratio_wrong = 0;
    searches    = 0;
    hold_falls  = 0;
    releases    = 0;
  endtask

  // ===========================================================================
  // Helpers
  // ===========================================================================

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL  %s  (t = %0t)", what, $time);
    end
  endtask

  // Inputs change 1 ns after the reference edge, like the detector's retimed bit
  task automatic tick(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  // Reduction XOR is X when any bit is X or Z
  function automatic bit known(input logic [255:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic check_known(input string when);
    check(known({encoder_th, encoder_next, encoder_lsb, encoder_lsb_n}),
          {"encoder outputs known ", when});
    check(known({filter_pgain, filter_fine, filter_fine_d}),
          {"filter outputs known ", when});
    check(known({reg_rdata, bias_en, band, band_hold, fine_th, fine_next, fine_lsb, fine_lsb_n, pgain,
                 p, s, div_rst, locked, loss_of_lock, lol_count, fine_code}),
          {"ctrl outputs known ", when});
  endtask

  // Quarter-LSB value of the filter's accumulator
  function automatic int quarters();
    return int'(filter.accumulator);
  endfunction

  task automatic filter_preset(input int fine, input int gear, input bit hold);
    filter_load      = 1'b1;
    filter_load_fine = 10'(fine);
    filter_load_gear = 2'(gear);
    filter_hold      = hold;
    tick();
    filter_load = 1'b0;
  endtask

  task automatic filter_run(input bit decision, input int cycles);
    filter_bb = decision;
    tick(cycles);
  endtask

  // Alternating decisions, the first one up
  task automatic filter_alternate(input int cycles);
    for (int i = 0; i < cycles; i++) begin
      filter_bb = (i % 2 == 0);
      tick();
    end
  endtask

  task automatic ctrl_run(input bit decision, input int cycles);
    bb = decision;
    tick(cycles);
  endtask

  task automatic write(input logic [2:0] address, input logic [31:0] data);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    tick();
    reg_write = 1'b0;
    reg_addr  = STATUS;
    #0.01;
  endtask

  // The address rests on STATUS, so reg_rdata reads STATUS between accesses
  logic [31:0] regs [6];

  task automatic read_all();
    for (int i = 0; i < 6; i++) begin
      reg_addr = 3'(i);
      #0.01;
      regs[i] = reg_rdata;
    end
    reg_addr = STATUS;
    #0.01;
  endtask

  // Modelled DAC current in LSB, from the pins
  function automatic int pin_current();
    return 32 * $countones(fine_th) + int'(fine_lsb);
  endfunction

  // ===========================================================================
  // Tests
  // ===========================================================================

  logic [31:0] refused_values [5] = '{32'd0, 32'd7, 32'd17, 32'd31, 32'd264};

  logic [23:0] held;

  int errors [6];
  int previous;
  int split;
  int start;
  int edges;

  initial begin

    // Reset, asserted after time zero to avoid a start-up race
    encoder_rst      = 1'b0;
    encoder_code     = '0;
    filter_rst       = 1'b0;
    filter_bb        = 1'b0;
    filter_load      = 1'b0;
    filter_freeze    = 1'b0;
    filter_load_fine = '0;
    filter_load_gear = '0;
    filter_hold      = 1'b1;
    filter_length    = {10'd300, 10'd300, 10'd300};
    filter_lsb_q     = 6'd20;
    rst              = 1'b0;
    bb               = 1'b0;
    reg_addr         = 3'd5;
    reg_wdata        = '0;
    reg_write        = 1'b0;
    #1;
    encoder_rst = 1'b1;
    filter_rst  = 1'b1;
    rst         = 1'b1;

    #1;
    check_known("during reset, before any edge");
    check(encoder_th == 31'h0000_ffff && encoder_next == 32'h0001_0000
          && encoder_lsb == 5'd0 && encoder_lsb_n == 5'd31, "encoder reset code 512");
    check(div_rst && band_hold && band == 9'd256 && fine_code == 10'd512 && pgain == 5'd0,
          "ctrl reset state");
    tick(3);
    check_known("after three edges in reset");

    encoder_rst = 1'b0;
    filter_rst  = 1'b0;
    rst         = 1'b0;
    tick();
    check_known("one edge after release");
    tick(10);
    check_known("ten edges after release");

    // Encoder, every code
    foreach (errors[i]) errors[i] = 0;
    previous = -1;
    for (int code = 0; code < 1024; code++) begin
      encoder_code = 10'(code);
      tick();
      split = code >> 5;
      if ($countones(encoder_th) != split)                          errors[0]++;
      if (encoder_th != 31'((32'd1 << split) - 32'd1))              errors[1]++;
      if (!$onehot(encoder_next) || !encoder_next[split])           errors[2]++;
      if ((encoder_th & encoder_next[30:0]) != '0)                 errors[3]++;
      if (encoder_lsb != 5'(code) || encoder_lsb_n != ~5'(code))   errors[4]++;
      if (32 * $countones(encoder_th) + int'(encoder_lsb) != code
          || 32 * $countones(encoder_th) + int'(encoder_lsb) != previous + 1)
                                                                   errors[5]++;
      previous = 32 * $countones(encoder_th) + int'(encoder_lsb);
    end
    check(errors[0] == 0, "encoder cells on = F >> 5, all codes");
    check(errors[1] == 0, "encoder cells on form a thermometer, all codes");
    check(errors[2] == 0, "encoder split cell one-hot at F >> 5, all codes");
    check(errors[3] == 0, "encoder split cell is not also on, all codes");
    check(errors[4] == 0, "encoder LSB lines true and complement, all codes");
    check(errors[5] == 0, "encoder modelled current equals F and rises by one, all codes");

    // Filter step sizes and proportional units per gear
    for (int gear = 0; gear < 4; gear++) begin
      filter_preset(512, gear, 1'b1);
      check(quarters() == 2048, $sformatf("gear %0d preset 512.00", gear));
      check(filter_pgain == PROP_UNITS[5 * gear +: 5], $sformatf("gear %0d pgain", gear));
      filter_run(1'b1, 4);
      check(quarters() == 2048 + 4 * int'(INTEGRAL_STEP[6 * gear +: 6]),
            $sformatf("gear %0d four steps up", gear));
      filter_run(1'b0, 8);
      check(quarters() == 2048 - 4 * int'(INTEGRAL_STEP[6 * gear +: 6]),
            $sformatf("gear %0d eight steps down", gear));
    end
    filter_preset(512, 3, 1'b1);
    filter_run(1'b1, 3);
    check(filter_fine == 10'd512, "lock gear, three quarter steps stay at 512");
    filter_run(1'b1, 1);
    check(filter_fine == 10'd513, "lock gear, fourth quarter step reaches 513");

    // Filter saturation
    filter_preset(1020, 0, 1'b1);
    filter_run(1'b1, 1);
    check(quarters() == FULL, "top rail reached from 1020 in gear 0");
    filter_run(1'b1, 5);
    check(quarters() == FULL && filter_fine == 10'd1023, "top rail holds, no wrap");
    filter_run(1'b0, 1);
    check(quarters() == FULL - 32, "one step down from the top rail");
    filter_preset(1023, 3, 1'b1);
    filter_run(1'b1, 5);
    check(quarters() == FULL, "top rail in the lock gear");
    filter_preset(3, 0, 1'b1);
    filter_run(1'b0, 1);
    check(quarters() == 0, "bottom rail reached from 3 in gear 0");
    filter_run(1'b0, 5);
    check(quarters() == 0 && filter_fine == 10'd0, "bottom rail holds, no wrap");
    filter_run(1'b1, 1);
    check(quarters() == 32 && filter_fine == 10'd8, "one step up from the bottom rail");
    filter_preset(0, 3, 1'b1);
    filter_run(1'b0, 5);
    check(quarters() == 0, "bottom rail in the lock gear");

    // Gear progression and compensation, 5.00 LSB per unit
    filter_length = {10'd14, 10'd12, 10'd10};
    filter_lsb_q  = 6'd20;
    filter_preset(512, 0, 1'b0);
    filter_alternate(9);
    check(filter_pgain == 5'd31 && quarters() == 2048 + 32, "gear 0 for nine cycles");
    filter_bb = 1'b0;
    tick();
    check(filter_pgain == 5'd8, "gear 1 after ten cycles");
    check(quarters() == 2048 + 230, "gear 0 to 1 raises the integral by 230 quarters");
    filter_alternate(11);
    check(filter_pgain == 5'd8, "gear 1 for eleven cycles");
    filter_bb = 1'b0;
    tick();
    check(filter_pgain == 5'd2, "gear 2 after twelve cycles");
    check(quarters() == 2278 + 60, "gear 1 to 2 raises the integral by 60 quarters");
    filter_alternate(13);
    check(filter_pgain == 5'd2, "gear 2 for thirteen cycles");
    filter_bb = 1'b0;
    tick();
    check(filter_pgain == 5'd1, "lock gear after fourteen cycles");
    check(quarters() == 2338 + 10, "gear 2 to 3 raises the integral by 10 quarters");
    filter_alternate(1000);
    check(filter_pgain == 5'd1 && quarters() == 2348, "lock gear holds");

    // Gear compensation, 5.25 LSB per unit (odd products round down)
    filter_lsb_q = 6'd21;
    filter_preset(512, 0, 1'b0);
    filter_alternate(10);
    check(quarters() == 2048 + 241, "gear 0 to 1 at 21 quarters per unit");
    filter_alternate(12);
    check(quarters() == 2289 + 63, "gear 1 to 2 at 21 quarters per unit");
    filter_alternate(14);
    check(quarters() == 2352 + 10, "gear 2 to 3 at 21 quarters per unit");

    // Held gear
    filter_preset(512, 1, 1'b1);
    filter_alternate(1000);
    check(filter_pgain == 5'd8 && quarters() == 2048, "held gear 1 for 1000 cycles");

    // Control, asynchronous reset assertion
    monitoring = 1'b1;
    rst = 1'b1;
    #1;
    check(div_rst && fine_code == 10'd512 && band == 9'd256 && !loss_of_lock && !locked
          && !bias_en && band_hold, "reset asserts without a clock edge");
    check_known("after asynchronous reset");
    tick(2);
    rst = 1'b0;
    tick(2);
    write(GAINS, 32'h0000_0314);
    write(BAND, 32'd346);
    write(FINE, 32'd700);
    write(DIVIDE, 32'd13);
    write(CTRL, 32'd3);
    edges = 7;
    errors[0] = 0;
    while (div_rst && edges < 60) begin
      held = {band, fine_code, pgain};
      if (!band_hold) errors[0]++;
      tick();
      edges++;
    end
    check(edges >= 34 && edges <= 40, $sformatf("divider held in restart for %0d edges", edges));
    check(releases_off_edge == 0, "div_rst is released on a falling reference edge");
    check(bias_en, "bias enabled");
    check(bias_rise_at == 3, $sformatf("bias_en rises %0d edges after rst falls, on the first edge of SETTLE",
                                        bias_rise_at));
    // band_hold falls on the rising edge before the release, so the last sample reads it low
    check(errors[0] == 1 && !band_hold && hold_falls == 1 && releases == 1 && fall_gear == 3,
          "band_hold high from reset, falls half a cycle before the manual release in the lock gear");
    check_known("after the restart");

    // Control, manual presets
    check(held == {9'd346, 10'd700, 5'd1}, "manual presets band, fine code and gear at the release");
    check(band == 9'd346 && pgain == 5'd1, "band and gear kept after the release");
    check(p == 4'd6 && s == 1'b1, "divide 13 gives P 6, S 1");
    check(pin_current() == int'(fine_code), "pins follow the fine code");
    read_all();
    check(regs[BAND] == 32'd346 && regs[FINE] == 32'(fine_code), "band and fine code read back");
    check(regs[GAINS] == 32'h0000_0314 && regs[DIVIDE] == 32'd13 && regs[CTRL] == 32'd3,
          "GAINS, DIVIDE and CTRL read back");

    // Manual ratio change at the next restart
    write(DIVIDE, 32'd10);
    tick(40);
    check(p == 4'd6 && s == 1'b1 && !div_rst && reg_rdata == 32'h0170_0000,
          "manual DIVIDE write waits for a restart");
    errors[0] = 0;
    errors[1] = 0;
    for (int n = 8; n <= 16; n++) begin
      write(DIVIDE, 32'(n));
      write(CTRL, 32'd7);
      edges = 0;
      while (!div_rst && edges < 4) begin
        tick();
        edges++;
      end
      while (div_rst && edges < 80) begin
        held = {band, fine_code, pgain};
        tick();
        edges++;
      end
      if (int'(p) != n / 2 || int'(s) != n % 2) errors[0]++;
      if (held != {9'd346, 10'd700, 5'd1}) errors[1]++;
    end
    check(errors[0] == 0, "P = N / 2 and S = N mod 2 for N = 8 to 16 after restarts");
    check(errors[1] == 0, "manual restarts keep the presets");

    // Manual release in each preset gear
    for (int gear = 0; gear < 4; gear++) begin
      clear_runs();
      errors[0] = 0;
      errors[1] = 0;
      write(GAINS, {22'd0, 2'(gear), 8'h14});
      write(CTRL, 32'd7);
      edges = 0;
      while (!div_rst && edges < 4) begin
        tick();
        edges++;
      end
      while (div_rst && edges < 80) begin
        if (!band_hold) errors[0]++;
        tick();
        edges++;
      end
      for (int i = 0; i < 100; i++) begin
        if (band_hold || band != 9'd346) errors[1]++;
        ctrl_run(i % 2 == 0, 1);
      end
      check(errors[0] == 1 && hold_falls == 1 && releases == 1 && release_wrong == 0
            && fall_gear == gear && pgain == PROP_UNITS[5 * gear +: 5],
            $sformatf("manual gear %0d: band_hold high in restart, falls half a cycle before the release",
                      gear));
      check(errors[1] == 0, $sformatf("manual gear %0d: band_hold low and band held after the release", gear));
    end
    write(GAINS, 32'h0000_0314);
    write(CTRL, 32'd7);
    wait (div_rst == 1'b1);
    wait (div_rst == 1'b0);
    #1;

    // Refused ratios
    errors[0] = 0;
    foreach (refused_values[i]) begin
      write(DIVIDE, refused_values[i]);
      read_all();
      if (regs[DIVIDE] != 32'd16 || (regs[STATUS] & 32'h8) == 0) errors[0]++;
    end
    check(errors[0] == 0, "DIVIDE of 0, 7, 17, 31 and 264 refused and flagged");
    write(DIVIDE, 32'd16);
    check((reg_rdata & 32'h8) == 0, "an accepted DIVIDE clears the refused flag");

    // Integral direction and pin latency
    start = int'(fine_code);
    ctrl_run(1'b1, 8);
    check(int'(fine_code) == start + 2, "bb = 1 raises the fine code, 8 quarter steps");
    check(pin_current() == int'(fine_code), "pins follow the fine code after steps up");
    ctrl_run(1'b0, 16);
    check(int'(fine_code) == start - 2, "bb = 0 lowers the fine code");
    check(pin_current() == int'(fine_code), "pins follow the fine code after steps down");

    // Manual lock declaration
    for (int i = 0; i < 200; i++) ctrl_run(i % 2 == 0, 1);
    check(locked && (reg_rdata & 32'h1) == 1, "manual mode declares lock on a 20 ns divided clock");

    // Loss of lock, runs of 127 and 128
    for (int i = 0; i < 10; i++) ctrl_run(i % 2 == 0, 1);
    ctrl_run(1'b1, 127);
    ctrl_run(1'b0, 1);
    ctrl_run(1'b1, 1);
    check(!loss_of_lock && lol_count == 8'd0, "run of 127 is not loss of lock");
    ctrl_run(1'b0, 127);
    check(!loss_of_lock && lol_count == 8'd0, "127 decisions into a run");
    ctrl_run(1'b0, 1);
    check(loss_of_lock && lol_count == 8'd1 && !locked, "128th equal decision flags loss of lock");
    ctrl_run(1'b0, 300);
    check(lol_count == 8'd1, "a long run counts once");
    ctrl_run(1'b1, 128);
    check(lol_count == 8'd2, "next run of 128 counts again");
    for (int i = 0; i < 200; i++) ctrl_run(i % 2 == 0, 1);
    check(loss_of_lock && lol_count == 8'd2, "flag is sticky");
    check(div_rst == 1'b0 && band == 9'd346 && pgain == 5'd1,
          "loss of lock is not acted on in manual mode");
    check(reg_rdata == {7'd0, 3'd5, 2'd3, 4'd0, 8'd2, 3'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1},
          "STATUS locked again with two losses counted");
    for (int i = 0; i < 300; i++) ctrl_run(i % 2 == 0, 128);
    check(lol_count == 8'hff, "loss-of-lock count saturates at 255");

    // Loss of lock on a 512-cycle count, manual
    write(CTRL, 32'd7);
    wait (div_rst == 1'b0);
    #1;
    for (int i = 0; i < 400; i++) ctrl_run(i % 2 == 0, 1);
    check(locked && lol_count == 8'd0, "restart clears the count, lock declared again");
    div_period = 19.8;
    for (int i = 0; i < 1400 && !loss_of_lock; i++) ctrl_run(i % 2 == 0, 1);
    check(loss_of_lock && lol_count == 8'd1 && !locked, "a 1% fast divided clock is loss of lock");
    div_period = 20.0;

    // Search with a count on target at every step
    clear_runs();
    write(CTRL, 32'd5);
    tick(40);
    check((reg_rdata & 32'h2) != 0 && band == 9'd256 && pgain == 5'd0,
          "automatic restart searches from band 256 without proportional current");
    edges = 40;
    while ((reg_rdata & 32'h2) != 0 && edges < 3000) begin
      ctrl_run(edges % 2 == 0, 1);
      edges++;
    end
    check(edges >= 32 + 10 * 136 && edges <= 32 + 10 * 136 + 4,
          $sformatf("search ends after %0d cycles, ten steps", edges));
    check(band == 9'd0 && (reg_rdata & 32'h4) == 0,
          "a count of 128 at every step ends at code 0, counted and accepted");
    check(bias_falls == 0 && band_hold, "CTRL.restart keeps bias_en high and band_hold high through the search");

    // Automatic gears at the default length
    wait (div_rst == 1'b1);
    wait (div_rst == 1'b0);
    #1;
    check(band == 9'd0 && fine_code == 10'd512 && pgain == 5'd31,
          "automatic gear 0 at the searched band and fine 512");
    check(!band_hold && hold_falls == 1 && fall_gear == 0 && releases == 1 && release_wrong == 0,
          "band_hold falls on the first cycle of gear 0, half a cycle before the release");
    edges = 0;
    while (pgain == 5'd31 && edges < 2000) begin
      ctrl_run(edges % 2 == 0, 1);
      edges++;
    end
    check(edges == GEAR_CYCLES, $sformatf("gear 0 lasts %0d cycles", edges));
    check(fine_code == 10'd569, "gear 0 to 1 compensation in the top level");
    edges = 0;
    while (pgain == 5'd8 && edges < 2000) begin
      ctrl_run(edges % 2 == 0, 1);
      edges++;
    end
    check(edges == GEAR_CYCLES, $sformatf("gear 1 lasts %0d cycles", edges));
    edges = 0;
    while (pgain == 5'd2 && edges < 2000) begin
      ctrl_run(edges % 2 == 0, 1);
      edges++;
    end
    check(edges == GEAR_CYCLES && pgain == 5'd1, $sformatf("gear 2 lasts %0d cycles", edges));
    edges = 0;
    while (!locked && edges < 2000) begin
      ctrl_run(edges % 2 == 0, 1);
      edges++;
    end
    check(locked && edges <= 32, $sformatf("automatic lock declared %0d cycles into the lock gear", edges));
    check(!loss_of_lock, "no loss-of-lock flag in automatic mode");
    check(!band_hold && band == 9'd0, "band_hold low and band held through the gears");

    // Automatic DIVIDE write restarts at the search
    clear_runs();
    write(DIVIDE, 32'd9);
    check(int'(ctrl.state) == RATIO && !band_hold && band == 9'd0,
          "DIVIDE write enters RATIO with band_hold still low and the band held");
    tick();
    check(band_hold && band == 9'd0, "band_hold rises one cycle into RATIO, before the band moves");
    tick();
    check(!locked && (reg_rdata & 32'h2) != 0 && div_rst && band == 9'd256,
          "automatic DIVIDE write restarts the search from band 256");
    check(bias_en, "automatic DIVIDE write keeps bias_en high");
    tick(4);
    check(p == 4'd4 && s == 1'b1, "new ratio reaches the divider during the search restart");

    // Search on a linear DCO
    linear_dco = 1'b1;
    write(DIVIDE, 32'd16);
    for (int i = 0; i < 1300 && (reg_rdata & 32'h2) != 0; i++) ctrl_run(i % 2 == 0, 1);
    check(band >= 9'd206 && band <= 9'd210, $sformatf("linear DCO search ends at band %0d", band));
    check(ratio_runs == 1 && last_ratio == 7 + RATIO_LENGTH && searches == 1,
          $sformatf("a DIVIDE write 7 cycles into RATIO starts its count again, %0d cycles in all", last_ratio));
    check(bias_falls == 0 && band_hold, "bias_en and band_hold high through both writes and the search");
    linear_dco = 1'b0;

    // Calibration failure at both ends
    clear_runs();
    div_period = 40.0;
    write(DIVIDE, 32'd16);
    for (int i = 0; i < 1500 && (reg_rdata & 32'h2) != 0; i++) ctrl_run(i % 2 == 0, 1);
    tick(2000);
    check(band == 9'd511 && (reg_rdata & 32'h7) == 32'h4, "slow DCO fails at code 511, never locks");
    check(!band_hold && hold_falls == 1 && falls_wrong == 0 && releases == 0,
          "band_hold falls on entry into FAILED, with no release");
    div_period = 10.0;
    write(DIVIDE, 32'd16);
    for (int i = 0; i < 1500 && (reg_rdata & 32'h2) != 0; i++) ctrl_run(i % 2 == 0, 1);
    tick(2000);
    check(band == 9'd0 && (reg_rdata & 32'h7) == 32'h4, "fast DCO fails at code 0, never locks");
    div_period = 20.0 * 128.0 / 130.5;
    write(DIVIDE, 32'd16);
    for (int i = 0; i < 1500 && (reg_rdata & 32'h2) != 0; i++) ctrl_run(i % 2 == 0, 1);
    check(band == 9'd0 && (reg_rdata & 32'h4) == 0, "a count of 130 or 131 at code 0 is within 3 and accepted");
    div_period = 20.0;
    check(ratio_runs == 3 && ratio_wrong == 0,
          $sformatf("RATIO lasts %0d cycles in %0d of 3 DIVIDE writes", RATIO_LENGTH, ratio_runs - ratio_wrong));
    check(bias_falls == 0 && searches == 3, "bias_en stays high through three DIVIDE writes and searches");

    // Timeout and three searches
    clear_runs();
    write(CTRL, 32'd5);
    errors[0] = 0;
    errors[1] = 0;
    edges = 0;
    while ((reg_rdata & 32'h4) == 0 && edges < 20000) begin
      ctrl_run(1'b1, 1);
      edges++;
      if (locked) errors[0]++;
    end
    check((reg_rdata & 32'h000f_0007) == 32'h0003_0004 && errors[0] == 0,
          "stuck decision: three searches, calibration failure, never locked");
    // A count of 128 at every step ends each search at code 0, in ten steps
    check(edges >= SETTLE_LENGTH + 2 * RATIO_LENGTH + 3 * (10 * 136 + 16 + 3 * GEAR_CYCLES + 1024)
          && edges <= SETTLE_LENGTH + 2 * RATIO_LENGTH + 3 * (10 * 136 + 16 + 3 * GEAR_CYCLES + 1024) + 20,
          $sformatf("calibration failure after %0d cycles", edges));
    check(ratio_runs == 2 && ratio_wrong == 0, "each timeout retry waits 8 cycles in RATIO");
    check(bias_falls == 0 && searches == 3, "bias_en stays high through CTRL.restart and each retry");
    check(hold_falls == 3 && releases == 3 && release_wrong == 0 && !band_hold,
          "band_hold falls at each of three releases and stays low into FAILED");
    start = int'(fine_code);
    ctrl_run(1'b0, 500);
    check(int'(fine_code) == start && pgain == 5'd0 && (reg_rdata & 32'h4) != 0 && !band_hold,
          "calibration failure holds its state with band_hold low");

    // Disable and enable again
    write(CTRL, 32'd0);
    tick(10);
    check(int'(ctrl.state) == OFF && !bias_en && div_rst && band_hold && band == 9'd256,
          "CTRL.enable = 0 holds OFF with bias_en low, band_hold high and band 256");
    clear_runs();
    write(CTRL, 32'd1);
    edges = 0;
    while (searches == 0 && edges < 100) begin
      tick();
      edges++;
    end
    check(searches == 1 && search_lead == SETTLE_LENGTH,
          $sformatf("after OFF the search starts %0d cycles after bias_en rises", search_lead));
    check(bias_errors == 0,
          $sformatf("bias_en low in reset, the cycle after it and OFF, high otherwise, %0d cycles wrong",
                    bias_errors));
    check(hold_errors == 0,
          $sformatf("band_hold high one cycle after every state but TRACK and FAILED, %0d cycles wrong",
                    hold_errors));
    check(moves_open == 0 && band_moves > 20,
          $sformatf("%0d of %0d band changes with band_hold low on either side", moves_open, band_moves));
    check(falls_wrong == 0, "every fall of band_hold with restart_hold into TRACK or on entry into FAILED");
    check_known("at the end");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic testbench failed");
    $finish(0);
  end

endmodule
