// -----------------------------------------------------------------------------
// tb_baton_logic.sv  Self-checking logic bench around the loop model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_baton_logic;

  // ===========================================================================
  // Settings
  // ===========================================================================

  localparam real         PERIOD        = 20.0;
  localparam real         LOCK_LIMIT_US = 50.0;
  localparam logic [2:0]  CTRL          = 3'd0;
  localparam logic [2:0]  DIVIDE        = 3'd1;
  localparam logic [2:0]  BAND          = 3'd2;
  localparam logic [2:0]  FINE          = 3'd3;
  localparam logic [2:0]  GAINS         = 3'd4;
  localparam logic [2:0]  STATUS        = 3'd5;
  localparam logic [31:0] LOCKED        = 32'h1;
  localparam logic [31:0] SEARCHING     = 32'h2;
  localparam logic [31:0] FAILED        = 32'h4;
  localparam logic [31:0] REFUSED       = 32'h8;

  logic [31:0] refused_values [2] = '{32'd7, 32'd17};
  int          end_codes [2]      = '{0, 511};

  string name = "";
  int    checks_failed = 0;
  string misses = "";
  string notes = "";

  // ===========================================================================
  // Reference, logic and model
  // ===========================================================================

  logic        clk = 1'b0;
  logic        rst;
  logic        bb;
  logic        model_bb;
  logic        stuck = 1'b0;
  logic        div_clk;
  logic        dco_clk;
  logic [2:0]  reg_addr  = STATUS;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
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
  real         phase_error_s;

  always #(PERIOD / 2) clk = ~clk;

  // A stuck detector, for the timeout case
  assign bb = stuck ? 1'b1 : model_bb;

  baton_ctrl ctrl (.*);

  baton_analog_model analog (
    .ref_clk       (clk),
    .bias_en       (bias_en),
    .band          (band),
    .fine_th       (fine_th),
    .fine_next     (fine_next),
    .fine_lsb      (fine_lsb),
    .pgain         (pgain),
    .p             (p),
    .s             (s),
    .div_rst       (div_rst),
    .bb            (model_bb),
    .div_clk       (div_clk),
    .dco_clk       (dco_clk),
    .phase_error_s (phase_error_s)
  );

  // ===========================================================================
  // Monitors
  // ===========================================================================

  int      div_edges = 0;
  int      dco_edges = 0;
  int      lock_events = 0;
  int      search_starts = 0;
  realtime released_at;
  realtime locked_at;

  realtime dco_edge_at;

  always @(posedge div_clk) div_edges++;

  always @(posedge dco_clk) begin
    dco_edges++;
    dco_edge_at = $realtime;
  end

  always @(posedge locked) begin
    lock_events++;
    locked_at = $realtime;
  end

  always @(posedge clk) begin
    if (ctrl.state == ctrl.RATIO && ctrl.state_next == ctrl.SEARCH
        || ctrl.state == ctrl.SETTLE && ctrl.state_next == ctrl.SEARCH) begin
      search_starts++;
    end
  end

  // Band hold, sampled half a nanosecond after each reference edge. band_hold
  // is high in reset and one cycle after every state but TRACK and FAILED,
  // and the band moves only with band_hold high on both sides of its edge.
  int         hold_errors   = 0;
  int         band_moves    = 0;
  int         moves_open    = 0;
  int         hold_falls    = 0;
  int         falls_wrong   = 0;
  int         fall_gear     = -1;
  int         releases      = 0;
  int         release_wrong = 0;
  realtime    hold_fell_at  = 0;
  logic       last_hold     = 1'b1;
  logic [8:0] last_band     = 9'd256;
  logic       last_restart  = 1'b1;
  bit         last_holding  = 1'b1;

  always @(posedge clk) begin
    #0.5;
    if (rst !== 1'bx) begin
      if (band_hold !== (ctrl.rst_core || last_holding)) hold_errors++;

      if (band !== last_band && !ctrl.rst_core) begin
        band_moves++;
        if (band_hold !== 1'b1 || last_hold !== 1'b1) moves_open++;
      end

      if (last_hold === 1'b1 && band_hold === 1'b0) begin
        hold_falls++;
        hold_fell_at = $realtime - 0.5;
        fall_gear    = int'(ctrl.gear);
        if (!(ctrl.state == ctrl.TRACK && last_restart === 1'b1 && ctrl.restart_hold === 1'b0 && div_rst)
            && !(ctrl.state == ctrl.FAILED && ctrl.state_cycles == 6'd1)) begin
          falls_wrong++;
        end
      end

      last_holding = ctrl.state != ctrl.TRACK && ctrl.state != ctrl.FAILED;
      last_hold    = band_hold;
      last_band    = band;
      last_restart = ctrl.restart_hold;
    end
  end

  // Every release into TRACK comes half a cycle after band_hold fell
  always @(negedge div_rst) begin
    #0.1;
    if (ctrl.state == ctrl.TRACK) begin
      releases++;
      if (band_hold !== 1'b0 || $realtime - 0.1 - hold_fell_at != PERIOD / 2) release_wrong++;
    end
  end

  // ===========================================================================
  // Helpers
  // ===========================================================================

  task check(input bit condition, input string what);
    if (!condition) begin
      checks_failed++;
      if (misses != "") misses = {misses, "; "};
      misses = {misses, what};
    end
  endtask

  task note(input string text);
    if (notes != "") notes = {notes, ", "};
    notes = {notes, text};
  endtask

  // Inputs change 1 ns after the reference edge
  task tick(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  // The address rests on STATUS between accesses
  task write(input logic [2:0] address, input logic [31:0] data);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    tick();
    reg_write = 1'b0;
    reg_addr  = STATUS;
    #0.01;
  endtask

  task read(input logic [2:0] address, output logic [31:0] data);
    reg_addr = address;
    #0.01;
    data     = reg_rdata;
    reg_addr = STATUS;
    #0.01;
  endtask

  // Band hold over the whole case
  task hold_summary();
    check(hold_errors == 0, $sformatf("band_hold off its state in %0d cycles", hold_errors));
    check(band_moves > 0 && moves_open == 0,
          $sformatf("%0d of %0d band changes with band_hold low", moves_open, band_moves));
    check(falls_wrong == 0, $sformatf("%0d falls of band_hold away from a release or FAILED", falls_wrong));
    check(release_wrong == 0,
          $sformatf("%0d of %0d releases not half a cycle after band_hold fell", release_wrong, releases));
  endtask

  function automatic real since_us(input realtime from);
    return ($realtime - from) / 1000.0;
  endfunction

  // Reset from power-up and released on cycle 2. The register port leaves
  // reset two edges later, and the ratio is written in the start-up settling.
  task start_up(input int ratio);
    logic [31:0] value;
    rst = 1'b1;
    tick(2);
    rst = 1'b0;
    released_at = $realtime;
    tick(2);
    if (ratio != 16) write(DIVIDE, 32'(ratio));
    read(DIVIDE, value);
    check(value == 32'(ratio), $sformatf("DIVIDE reads %0d", value));
  endtask

  // Cycles until locked, or -1
  task wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit) begin
      tick();
      cycles++;
    end
    if (!locked) cycles = -1;
  endtask

  // Until the divider leaves restart
  task wait_release(input int limit);
    int cycles;
    cycles = 0;
    while (!div_rst && cycles < limit) begin
      tick();
      cycles++;
    end
    while (div_rst && cycles < limit) begin
      tick();
      cycles++;
    end
    check(!div_rst, "divider released");
  endtask

  // Divided and DCO edges over a window in lock, and any loss of lock there
  task hold_check(input int ratio, input int cycles);
    int div_start;
    int dco_start;
    int div_count;
    int dco_count;
    int lost_before;
    lost_before = lol_count;
    div_start   = div_edges;
    dco_start   = dco_edges;
    tick(cycles);
    div_count = div_edges - div_start;
    dco_count = dco_edges - dco_start;
    check(div_count >= cycles - 1 && div_count <= cycles + 1,
          $sformatf("%0d divided edges in %0d cycles", div_count, cycles));
    check(dco_count >= ratio * (cycles - 1) && dco_count <= ratio * (cycles + 1),
          $sformatf("%0d DCO edges in %0d cycles at N = %0d", dco_count, cycles, ratio));
    check(locked && lol_count == lost_before, "lock held without loss");
    note($sformatf("%.1f MHz", real'(dco_count) / (cycles * PERIOD * 1e-3)));
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  task cold_start(input int ratio, input int end_code = -1);
    int cycles;
    start_up(ratio);
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked");
    if (cycles >= 0) begin
      note($sformatf("lock %.2f us after reset", since_us(released_at)));
      check(since_us(released_at) <= LOCK_LIMIT_US, "lock within 50 us of reset");
      hold_check(ratio, 1000);
    end
    check(lock_events == 1, "lock declared once");
    check(hold_falls == 1 && releases == 1 && fall_gear == 0 && !band_hold,
          "band_hold falls once, on the first cycle of gear 0");
    if (hold_falls > 0) note($sformatf("band_hold fell %.2f us after reset", (hold_fell_at - released_at) / 1000.0));
    if (end_code >= 0) begin
      check(band == 9'(end_code), $sformatf("locked at band %0d", band));
      note($sformatf("band %0d", band));
    end
  endtask

  // The search ends at an end code that no fine code can pull to the target
  task unreachable(input int ratio, input int end_code);
    int cycles;
    real scale;
    logic [31:0] status;
    if (!$value$plusargs("fscale=%f", scale)) begin
      $fatal(1, "tb_baton_logic: %0s needs +fscale", name);
    end
    note($sformatf("fscale %.2f", scale));
    start_up(ratio);
    cycles = 0;
    while ((reg_rdata & FAILED) == 0 && cycles < 10000) begin
      tick();
      cycles++;
    end
    check((reg_rdata & FAILED) != 0, "calibration failure reported");
    check(band == 9'(end_code), $sformatf("search ended at band %0d", band));
    note($sformatf("failure %.2f us after reset at band %0d", since_us(released_at), band));
    tick(5000);
    read(STATUS, status);
    check((status & (FAILED | LOCKED | SEARCHING)) == FAILED, "failure held, not locked, not searching");
    check(lock_events == 0, "lock never claimed");
    check(hold_falls == 1 && releases == 0 && !band_hold, "band_hold falls one cycle into FAILED, with no release");
  endtask

  task divide_change();
    int cycles;
    realtime written_at;
    start_up(16);
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked at N = 16");
    tick(1000);
    check(hold_falls == 1 && !band_hold, "band_hold low in lock at N = 16");
    write(DIVIDE, 32'd15);
    written_at = $realtime;
    check(!band_hold, "band_hold still low on the write's edge");
    tick(1);
    check(!locked && (reg_rdata & SEARCHING) != 0, "DIVIDE write drops lock and searches");
    check(band_hold, "band_hold high one cycle after the write");
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked again at N = 15");
    if (cycles >= 0) begin
      note($sformatf("relock %.2f us after the write", since_us(written_at)));
      check(since_us(written_at) <= LOCK_LIMIT_US, "relock within 50 us of the write");
      hold_check(15, 1000);
    end
    check(hold_falls == 2 && releases == 2 && fall_gear == 0 && !band_hold,
          "band_hold falls again on the first cycle of gear 0 after the write");
  endtask

  task frequency_step();
    int cycles;
    int lost;
    real step_pct;
    real step_at_us;
    string step_text;
    realtime step_time;
    if (!$value$plusargs("fstep_pct=%s", step_text)
        || $sscanf(step_text, "%f@%f", step_pct, step_at_us) != 2) begin
      $fatal(1, "tb_baton_logic: frequency_step needs +fstep_pct=X@T_US");
    end
    note($sformatf("%.1f%% at %.1f us", step_pct, step_at_us));
    start_up(16);
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked before the step");
    check(since_us(released_at) < step_at_us, "lock declared before the step");
    while (since_us(0) < step_at_us) tick();
    step_time = $realtime;
    lost = -1;
    for (int i = 0; i < 2000 && lost < 0; i++) begin
      tick();
      if (!locked) lost = i;
    end
    check(lost >= 0 && lost <= 700, $sformatf("loss of lock %0d cycles after the step", lost));
    note($sformatf("loss of lock %0d cycles after the step", lost));
    check(lol_count == 8'd1 && loss_of_lock, "loss of lock counted once");
    tick(10 + int'(ctrl.RATIO_CYCLES));
    check(search_starts == 2, "the search repeats");
    check(band_hold && ctrl.state == ctrl.SEARCH, "band_hold high in the repeated search");
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked again after the step");
    if (cycles >= 0) begin
      note($sformatf("relock %.2f us after the step", since_us(step_time)));
      check(since_us(step_time) <= LOCK_LIMIT_US, "relock within 50 us of the step");
      hold_check(16, 1000);
    end
    check(hold_falls == 2 && releases == 2 && fall_gear == 0 && !band_hold,
          "band_hold falls again on the first cycle of gear 0 after the repeated search");
  endtask

  task timeout();
    int cycles;
    int lock_gear_cycles [3];
    int searches;
    logic [31:0] status;
    stuck = 1'b1;
    start_up(16);
    cycles   = 0;
    searches = 0;
    foreach (lock_gear_cycles[i]) lock_gear_cycles[i] = 0;
    while ((reg_rdata & FAILED) == 0 && cycles < 20000) begin
      tick();
      cycles++;
      if (ctrl.state == ctrl.TRACK && pgain == 5'd1 && search_starts >= 1 && search_starts <= 3)
        lock_gear_cycles[search_starts - 1]++;
    end
    read(STATUS, status);
    check((status & FAILED) != 0, "calibration failure reported");
    check(status[19:16] == 4'd3 && search_starts == 3, $sformatf("%0d searches", search_starts));
    foreach (lock_gear_cycles[i]) begin
      check(lock_gear_cycles[i] >= 1023 && lock_gear_cycles[i] <= 1025,
            $sformatf("lock gear %0d lasted %0d cycles", i + 1, lock_gear_cycles[i]));
    end
    note($sformatf("failure %.2f us after reset", since_us(released_at)));
    tick(3000);
    check(search_starts == 3 && (reg_rdata & FAILED) != 0, "no fourth search, failure held");
    check(lock_events == 0, "lock never claimed");
    check(hold_falls == 3 && releases == 3 && !band_hold, "band_hold falls at each of three releases, low in FAILED");
  endtask

  task refused_writes();
    int cycles;
    logic [31:0] value;
    start_up(16);
    wait_lock(5000, cycles);
    check(cycles >= 0, "locked");
    foreach (refused_values[i]) begin
      write(DIVIDE, refused_values[i]);
      read(DIVIDE, value);
      check(value == 32'd16, $sformatf("DIVIDE unchanged after writing %0d", refused_values[i]));
      check((reg_rdata & REFUSED) != 0, $sformatf("refused flag after writing %0d", refused_values[i]));
      check(p == 4'd8 && s == 1'b0 && locked && (reg_rdata & SEARCHING) == 0,
            $sformatf("loop undisturbed after writing %0d", refused_values[i]));
      tick(100);
    end
    check(lock_events == 1, "lock kept");
    check(hold_falls == 1 && !band_hold, "band_hold low through the refused writes");
  endtask

  // The band and fine code of an automatic lock at N = 16, as presets for manual mode
  task automatic_presets(output logic [31:0] locked_band, output logic [31:0] locked_fine);
    int cycles;
    start_up(16);
    wait_lock(5000, cycles);
    check(cycles >= 0, "automatic lock to find the presets");
    tick(500);
    read(BAND, locked_band);
    read(FINE, locked_fine);
    note($sformatf("presets band %0d, fine %0d", locked_band, locked_fine));
  endtask

  task manual_presets();
    int cycles;
    int gear_changes;
    logic [31:0] locked_band;
    logic [31:0] locked_fine;
    logic [31:0] value;
    automatic_presets(locked_band, locked_fine);

    write(GAINS, 32'h0000_0314);
    write(BAND, locked_band);
    write(FINE, locked_fine);
    write(CTRL, 32'd7);
    tick(20);
    read(BAND, value);
    check(value == locked_band && div_rst && band_hold, "band preset read back in restart, band_hold high");
    read(FINE, value);
    check(value == locked_fine, "fine preset read back in restart");

    wait_release(100);
    gear_changes = 0;
    cycles = 0;
    while (!locked && cycles < 3000) begin
      tick();
      cycles++;
      if (pgain != 5'd1) gear_changes++;
    end
    check(locked, "manual lock declared");
    note($sformatf("manual lock %0d cycles after release", cycles));
    check(hold_falls == 2 && releases == 2 && fall_gear == 3, "band_hold falls at the manual release in the lock gear");
    for (int i = 0; i < 2000; i++) begin
      tick();
      if (pgain != 5'd1) gear_changes++;
    end
    check(gear_changes == 0, "lock gear held");
    check(search_starts == 1, "no search in manual mode");
    read(BAND, value);
    check(value == locked_band, "band kept");

    // A ratio written in manual mode waits for the next restart
    write(DIVIDE, 32'd15);
    tick(100);
    check(p == 4'd8 && s == 1'b0 && locked && search_starts == 1, "manual DIVIDE write waits");
    write(CTRL, 32'd7);
    wait_release(100);
    read(BAND, value);
    check(p == 4'd7 && s == 1'b1 && value == locked_band && fine_code == locked_fine[9:0],
          "ratio 15 taken at the restart, presets kept");
    tick(3000);
    check(search_starts == 1 && ctrl.state == ctrl.TRACK, "off-target manual loop still not searched");
    check(hold_falls == 3 && releases == 3 && !band_hold, "band_hold falls again at the second manual release");
  endtask

  // Manual release in a preset gear, from the presets of an automatic lock
  task manual_gear(input int preset_gear);
    int cycles;
    int lock_cycle;
    int moved;
    int first_pgain;
    logic [31:0] locked_band;
    logic [31:0] locked_fine;
    automatic_presets(locked_band, locked_fine);

    write(GAINS, {22'd0, 2'(preset_gear), 2'd0, 6'd20});
    write(BAND, locked_band);
    write(FINE, locked_fine);
    write(CTRL, 32'd7);
    tick(20);
    check(div_rst && band_hold && band == locked_band[8:0], "band_hold high while the divider is held");

    wait_release(100);
    check(hold_falls == 2 && releases == 2 && fall_gear == preset_gear && !band_hold,
          $sformatf("band_hold falls at the release in gear %0d", fall_gear));
    first_pgain = pgain;
    moved       = 0;
    lock_cycle  = -1;
    for (int i = 0; i < 3000; i++) begin
      tick();
      if (band_hold || band != locked_band[8:0] || pgain != first_pgain) moved++;
      if (locked && lock_cycle < 0) lock_cycle = i + 1;
    end
    check(moved == 0, $sformatf("band_hold, band or gear moved in %0d of 3000 cycles after the release", moved));
    check(search_starts == 1, "no search in manual mode");
    if (lock_cycle >= 0) note($sformatf("manual lock %0d cycles after release", lock_cycle));
    else note("no manual lock in 3000 cycles");
  endtask

  // DCO frequency at both end codes and fine code 512, measured while the
  // divider is held in a manual restart. The bench scales the end-code cases
  // from these figures, so they follow the model's tables.
  task coarse_ends();
    int      first_edge;
    realtime first_at;
    start_up(16);
    foreach (end_codes[i]) begin
      write(GAINS, 32'h0000_0314);
      write(BAND, 32'(end_codes[i]));
      write(FINE, 32'd512);
      write(CTRL, 32'd7);
      tick(6);
      @(posedge dco_clk);
      first_edge = dco_edges;
      first_at   = dco_edge_at;
      tick(20);
      check(div_rst && band == 9'(end_codes[i]), $sformatf("band %0d held in restart", end_codes[i]));
      check(dco_edges - first_edge > 100, $sformatf("DCO running at band %0d", end_codes[i]));
      $display("coarse_end %0d %.6e", end_codes[i],
               real'(dco_edges - first_edge) / ((dco_edge_at - first_at) * 1e-9));
    end
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  // Every case ends well within 1 ms of simulated time
  initial begin
    #1e6;
    $display("FAIL  %0s  stopped at 1 ms of simulated time", name);
    $finish(0);
  end

  initial begin
    #0.5;
    rst = 1'b1;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_baton_logic: no +case");
    if      (name == "cold_start_n8")      cold_start(8);
    else if (name == "cold_start_n12")     cold_start(12);
    else if (name == "cold_start_n16")     cold_start(16);
    else if (name == "unreachable_target") unreachable(16, 511);
    else if (name == "end_code_0_locks")   cold_start(8, 0);
    else if (name == "end_code_511_locks") cold_start(16, 511);
    else if (name == "end_code_0_fails")   unreachable(8, 0);
    else if (name == "coarse_ends")        coarse_ends();
    else if (name == "divide_16_to_15")    divide_change();
    else if (name == "frequency_step")     frequency_step();
    else if (name == "timeout_retries")    timeout();
    else if (name == "refused_divide")     refused_writes();
    else if (name == "manual_presets")     manual_presets();
    else if (name == "manual_gear_0")      manual_gear(0);
    else if (name == "manual_gear_1")      manual_gear(1);
    else if (name == "manual_gear_2")      manual_gear(2);
    else if (name == "manual_gear_3")      manual_gear(3);
    else $fatal(1, "tb_baton_logic: unknown case %0s", name);
    hold_summary();
    if (checks_failed == 0) begin
      $display("PASS  %0s  %0s", name, notes);
    end else begin
      $display("FAIL  %0s  %0s  missed: %0s", name, notes, misses);
    end
    $finish(0);
  end

endmodule
