// -----------------------------------------------------------------------------
// baton_dco_model.sv  Real-number DCO from characterised tables
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_dco_model (
  input  logic        bias_en,
  input  logic [8:0]  band,
  input  logic        band_hold,
  input  logic [30:0] fine_th,
  input  logic [31:0] fine_next,
  input  logic [4:0]  fine_lsb,
  input  logic [4:0]  pgain,
  input  logic        bb,
  output logic        dco_clk
);

  localparam int ROWS = 2048;

  // ===========================================================================
  // Tables
  // ===========================================================================

  // Every curve sits in one store, rows [first, last] each: the coarse curve
  // holds log f against code, the fine curves f against code and the
  // proportional curves the step fraction against units, by band. The
  // release rows hold the step against band in x and the open time constant
  // in y, and the closed rows the closed time constant against band.
  real curve_band [ROWS];
  real curve_x    [ROWS];
  real curve_y    [ROWS];
  int  rows;
  int  coarse_first, coarse_last;
  int  fine_first, fine_last;
  int  prop_first, prop_last;
  int  switch_first, switch_last;
  int  release_first, release_last;
  int  closed_first, closed_last;
  real kick_up_s;
  real kick_down_s;
  real fscale;
  real fstep;
  real fstep_at_ns;
  bit  fstep_on;
  bit  ready;

  // Plain text, one row a line, '#' starts a comment line
  task automatic read_table(input string path, input int columns, output int first, output int last);
    int    fd;
    int    count;
    int    line_number;
    string line;
    string extra;
    real   a, b, c;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "baton_dco_model: cannot open %0s", path);
    first = rows;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      extra = "";
      count = $sscanf(line, "%f %f %f %s", a, b, c, extra);
      if (count != columns || extra != "")
        $fatal(1, "baton_dco_model: %0s line %0d: expected %0d numbers", path, line_number, columns);
      if (rows == ROWS) $fatal(1, "baton_dco_model: tables hold over %0d rows", ROWS);
      case (columns)
        1: begin curve_band[rows] = 0; curve_x[rows] = 0; curve_y[rows] = a; end
        2: begin curve_band[rows] = 0; curve_x[rows] = a; curve_y[rows] = b; end
        default: begin curve_band[rows] = a; curve_x[rows] = b; curve_y[rows] = c; end
      endcase
      rows++;
    end
    $fclose(fd);
    last = rows - 1;
    if (last < first) $fatal(1, "baton_dco_model: %0s holds no rows", path);
  endtask

  task automatic add_row(input real band_code, input real x, input real y);
    curve_band[rows] = band_code;
    curve_x[rows]    = x;
    curve_y[rows]    = y;
    rows++;
  endtask

  // Built-in tables
  // Typical corner, schematic, model bench run (BATON loop model, section 6)
  task automatic builtin_tables();
    coarse_first = rows;
    add_row(0,   0, 3.124335e+08); add_row(0,  32, 4.025517e+08); add_row(0,  64, 4.830063e+08); add_row(0,  96, 5.585597e+08);
    add_row(0, 128, 6.289269e+08); add_row(0, 160, 6.940559e+08); add_row(0, 192, 7.564648e+08); add_row(0, 224, 8.159666e+08);
    add_row(0, 256, 8.719026e+08); add_row(0, 288, 9.260164e+08); add_row(0, 320, 9.772356e+08); add_row(0, 352, 1.026203e+09);
    add_row(0, 384, 1.073823e+09); add_row(0, 416, 1.120217e+09); add_row(0, 448, 1.165490e+09); add_row(0, 480, 1.209730e+09);
    add_row(0, 511, 1.251675e+09);
    coarse_last = rows - 1;

    fine_first = rows;
    add_row( 30,    0, 3.869935e+08);
    add_row( 30,  512, 3.973241e+08);
    add_row( 30, 1023, 4.074603e+08);
    add_row(215,    0, 7.793837e+08);
    add_row(215,  512, 7.998728e+08);
    add_row(215, 1023, 8.199863e+08);
    fine_last = rows - 1;

    prop_first = rows;
    add_row( 30, 1, 2.637516e-04);
    add_row(215, 1, 2.443176e-04);
    prop_last = rows - 1;

    switch_first = rows;
    add_row(0,  30, 0.2326);
    add_row(0, 215, 0.3831);
    switch_last = rows - 1;

    kick_up_s   = -3.5189e-12;
    kick_down_s = 1.9391e-12;

    // That schematic had no band-line filter, so the line follows the band at
    // once and takes no release step.
    release_first = rows;
    add_row(0, 0.0, 0.0);
    release_last = rows - 1;

    closed_first = rows;
    add_row(0, 0, 0.0);
    closed_last = rows - 1;
  endtask

  // Rows rise in x within a curve and in band from curve to curve
  function automatic bit ordered(input int first, input int last, input real x_low, input real x_high);
    ordered = 1;
    for (int i = first; i <= last; i++) begin
      if (curve_x[i] < x_low || curve_x[i] > x_high) ordered = 0;
      if (i > first && curve_band[i] < curve_band[i - 1]) ordered = 0;
      if (i > first && curve_band[i] == curve_band[i - 1] && curve_x[i] <= curve_x[i - 1]) ordered = 0;
    end
  endfunction

  function automatic bit check_tables();
    check_tables = ordered(coarse_first, coarse_last, 0, 511)
                && ordered(fine_first, fine_last, 0, 1023)
                && ordered(prop_first, prop_last, 1, 31)
                && ordered(switch_first, switch_last, 0, 511);
    for (int i = coarse_first; i <= coarse_last; i++) if (curve_y[i] <= 0) check_tables = 0;
    for (int i = fine_first; i <= fine_last; i++) begin
      if (curve_y[i] <= 0 || curve_band[i] < 0 || curve_band[i] > 511) check_tables = 0;
      // a fine curve needs two codes
      if ((i == fine_first || curve_band[i] != curve_band[i - 1])
          && (i == fine_last || curve_band[i + 1] != curve_band[i])) check_tables = 0;
    end
    for (int i = prop_first; i <= prop_last; i++)
      if (curve_y[i] > 0.5 || curve_y[i] < -0.5 || curve_band[i] < 0 || curve_band[i] > 511) check_tables = 0;
    for (int i = switch_first; i <= switch_last; i++)
      if (curve_y[i] > 1000.0 || curve_y[i] < -1000.0) check_tables = 0;

    // Band line: step within 100 LSB, time constants 0 to 10 ms open and 0 to 10 us closed
    check_tables &= ordered(closed_first, closed_last, 0, 511);
    for (int i = release_first; i <= release_last; i++) begin
      if (curve_band[i] < 0 || curve_band[i] > 511) check_tables = 0;
      if (i > release_first && curve_band[i] <= curve_band[i - 1]) check_tables = 0;
      if (!(curve_x[i] >= -100.0 && curve_x[i] <= 100.0)) check_tables = 0;
      if (!(curve_y[i] >= 0.0 && curve_y[i] <= 1.0e4)) check_tables = 0;
    end
    for (int i = closed_first; i <= closed_last; i++)
      if (!(curve_x[i] >= 0.0 && curve_x[i] <= 511.0 && curve_y[i] >= 0.0 && curve_y[i] <= 1.0e4))
        check_tables = 0;
  endfunction

  initial begin
    string folder;
    string step_text;
    int    kick_first, kick_last;
    rows  = 0;
    ready = 0;
    if ($value$plusargs("tables=%s", folder)) begin
      read_table({folder, "/dco_coarse.txt"}, 2, coarse_first, coarse_last);
      read_table({folder, "/dco_fine.txt"}, 3, fine_first, fine_last);
      read_table({folder, "/dco_prop.txt"}, 3, prop_first, prop_last);
      read_table({folder, "/dco_switch.txt"}, 2, switch_first, switch_last);
      read_table({folder, "/dco_handover.txt"}, 2, kick_first, kick_last);
      if (kick_last != kick_first) $fatal(1, "baton_dco_model: dco_handover.txt must hold one row");
      kick_up_s   = curve_x[kick_first] * 1e-12;
      kick_down_s = curve_y[kick_first] * 1e-12;
      if (kick_up_s > 1e-9 || kick_up_s < -1e-9 || kick_down_s > 1e-9 || kick_down_s < -1e-9)
        $fatal(1, "baton_dco_model: a hand-over kick beyond 1 ns");
      read_table({folder, "/dco_release.txt"}, 3, release_first, release_last);
      read_table({folder, "/dco_closed.txt"}, 2, closed_first, closed_last);
    end else begin
      builtin_tables();
    end
    if (!check_tables()) $fatal(1, "baton_dco_model: a table is out of range or out of order");
    for (int i = coarse_first; i <= coarse_last; i++) curve_y[i] = $ln(curve_y[i]);

    fscale = 1.0;
    void'($value$plusargs("fscale=%f", fscale));
    if (fscale <= 0) $fatal(1, "baton_dco_model: fscale must be positive");
    fstep       = 0.0;
    fstep_at_ns = 0.0;
    fstep_on    = 0;
    if ($value$plusargs("fstep_pct=%s", step_text)) begin
      if ($sscanf(step_text, "%f@%f", fstep, fstep_at_ns) != 2)
        $fatal(1, "baton_dco_model: fstep_pct must read X@T_US");
      fstep_at_ns = fstep_at_ns * 1e3;
    end
    ready = 1;
    if (fstep != 0.0) #(fstep_at_ns) fstep_on = 1;
  end

  // ===========================================================================
  // Frequency from the control lines
  // ===========================================================================

  // Linear in x over rows [first, last]; a curve through zero runs straight
  // to its first row, and beyond the last row the last segment continues
  function automatic real lookup(input real x, input int first, input int last, input bit zero);
    if (zero && x < curve_x[first]) return curve_y[first] * x / curve_x[first];
    if (first == last) return zero ? curve_y[first] * x / curve_x[first] : curve_y[first];
    if (x <= curve_x[first]) return curve_y[first];
    if (x >= curve_x[last])
      return curve_y[last] + (curve_y[last] - curve_y[last - 1]) * (x - curve_x[last])
                             / (curve_x[last] - curve_x[last - 1]);
    begin
      int low, high, middle;
      low  = first;
      high = last;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (curve_x[middle] < x) low = middle;
        else high = middle;
      end
      return curve_y[low] + (curve_y[high] - curve_y[low]) * (x - curve_x[low]) / (curve_x[high] - curve_x[low]);
    end
  endfunction

  // Linear in band between the listed bands, held beyond them
  function automatic real switch_kick(input real at_band);
    if (at_band <= curve_x[switch_first]) return curve_y[switch_first] * 1e-12;
    if (at_band >= curve_x[switch_last]) return curve_y[switch_last] * 1e-12;
    return lookup(at_band, switch_first, switch_last, 0) * 1e-12;
  endfunction

  function automatic real closed_tau_ns(input real at_band);
    if (at_band <= curve_x[closed_first]) return curve_y[closed_first];
    if (at_band >= curve_x[closed_last]) return curve_y[closed_last];
    return lookup(at_band, closed_first, closed_last, 0);
  endfunction

  // Release step (LSB) or open time constant (ns) of the release rows
  function automatic real release_row(input real at_band, input bit tau);
    int  low;
    int  high;
    real weight;
    low    = release_first;
    weight = 0.0;
    if (at_band >= curve_band[release_last]) begin
      low = release_last;
    end else if (at_band > curve_band[release_first]) begin
      while (curve_band[low + 1] < at_band) low++;
      weight = (at_band - curve_band[low]) / (curve_band[low + 1] - curve_band[low]);
    end
    high = weight > 0.0 ? low + 1 : low;
    if (tau) return 1e3 * ((1.0 - weight) * curve_y[low] + weight * curve_y[high]);
    return (1.0 - weight) * curve_x[low] + weight * curve_x[high];
  endfunction

  // A fine curve relative to its code 512, or a proportional curve, linear in
  // band between the nearest curves either side and held beyond them
  function automatic real by_band(input real at_band, input real x, input int first_row,
                                  input int last_row, input bit fine);
    int  first, last;
    int  found;
    real value [2];
    real where [2];
    real here;
    found = 0;
    first = first_row;
    while (first <= last_row && found < 2) begin
      last = first;
      while (last < last_row && curve_band[last + 1] == curve_band[first]) last++;
      here = fine ? lookup(x, first, last, 0) / lookup(512.0, first, last, 0)
                  : lookup(x, first, last, 1);
      if (curve_band[first] <= at_band || found == 0) begin
        where[0] = curve_band[first];
        value[0] = here;
        found    = 1;
      end else begin
        where[1] = curve_band[first];
        value[1] = here;
        found    = 2;
      end
      first = last + 1;
    end
    if (found == 1 || at_band <= where[0]) return value[0];
    return value[0] + (value[1] - value[0]) * (at_band - where[0]) / (where[1] - where[0]);
  endfunction

  // The code is rebuilt from the cell lines, so an encoder fault shows here
  function automatic real fine_units();
    int cells;
    int split;
    cells = 0;
    split = 0;
    for (int i = 0; i < 31; i++) cells += fine_th[i];
    for (int i = 0; i < 32; i++) if (fine_next[i] && !(i < 31 && fine_th[i])) split++;
    return 32.0 * cells + split * fine_lsb;
  endfunction

  function automatic int split_cell();
    split_cell = -1;
    for (int i = 0; i < 32; i++) if (fine_next[i]) split_cell = split_cell == -1 ? i : 64;
  endfunction

  // ===========================================================================
  // Band line
  // ===========================================================================

  // The line is carried as the log of the coarse frequency. It moves towards
  // the band's own value through the closed time constant while band_hold is
  // high and through the open one while it is low, and takes the release step
  // when band_hold falls. It starts settled at the first known band.
  real line_from   = 0.0;
  real line_at_ns  = 0.0;
  real line_to     = 0.0;
  real line_tau_ns = 0.0;
  bit  line_ready  = 0;
  bit  line_held   = 1;

  function automatic real line_now(input real at_ns);
    if (line_tau_ns <= 0.0) return line_to;
    return line_to + (line_from - line_to) * $exp(-(at_ns - line_at_ns) / line_tau_ns);
  endfunction

  // A step up on the line slows the DCO by that many LSB of the band's fine
  // curve, taken here as a change of log frequency at the present code.
  function automatic real release_log(input real at_band, input real code);
    real lsb;
    lsb = (by_band(at_band, 1023.0, fine_first, fine_last, 1) - by_band(at_band, 0.0, fine_first, fine_last, 1))
          / 1023.0;
    return -release_row(at_band, 0) * lsb / by_band(at_band, code, fine_first, fine_last, 1);
  endfunction

  task automatic move_line();
    bit held;
    held = band_hold !== 1'b0;
    if (!line_ready) begin
      line_to    = lookup(band, coarse_first, coarse_last, 0);
      line_from  = line_to;
      line_ready = 1;
    end else begin
      line_from = line_now($realtime);
      line_to   = lookup(band, coarse_first, coarse_last, 0);
      if (line_held && !held) line_from += release_log(band, fine_units());
    end
    line_at_ns  = $realtime;
    line_tau_ns = held ? closed_tau_ns(band) : release_row(band, 1);
    line_held   = held;
  endtask

  // ===========================================================================
  // Frequency
  // ===========================================================================

  real  shape         = 0.0;
  real  prop_fraction = 0.0;
  real  freq_off_hz;
  real  prop_hz;
  real  switch_kick_s;
  real  freq_hz;
  real  kick_due_s;
  int   split;
  bit   switched;
  event retune;

  // Frequency with the line as it stands at a time
  task automatic tune(input real at_ns);
    freq_off_hz = line_ready ? $exp(line_now(at_ns)) * shape : 0.0;
    prop_hz     = freq_off_hz * prop_fraction;
    freq_hz     = bias_en === 1'b1 ? freq_off_hz + (bb === 1'b1 ? prop_hz : 0.0) : 0.0;
  endtask

  // The unit's steering node charges from the unit before it feeds the ring,
  // so each rise of bb delays the phase by the switch kick of one unit times
  // the units, and a toggling switch keeps the toggled unit at every gain.
  always @(bias_en or band or band_hold or fine_th or fine_next or fine_lsb or pgain or bb or fstep_on
           or ready) begin
    if (ready && !$isunknown(band)) begin
      move_line();
      shape = by_band(band, fine_units(), fine_first, fine_last, 1)
            * fscale * (fstep_on ? 1.0 + fstep / 100.0 : 1.0);
      prop_fraction = pgain == 0 ? 0.0 : by_band(band, pgain, prop_first, prop_last, 0);
      switch_kick_s = pgain * switch_kick(band);
      if (bb === 1'b1 && !switched && bias_en) kick_due_s += switch_kick_s;
      switched = bb === 1'b1;
      if (split_cell() != split) begin
        if (split != -1) kick_due_s += split_cell() > split ? kick_up_s : kick_down_s;
        split = split_cell();
      end
    end
    tune($realtime);
    -> retune;
  end

  // ===========================================================================
  // Ring
  // ===========================================================================

  // Phase runs in half periods, so a retune in mid cycle keeps the phase
  // already gone and edges land on the 1 ps grid without drift. A moving line
  // is read at the middle of each half period.
  real remaining;
  real started_ns;
  real rate;

  initial begin
    dco_clk    = 1'b0;
    split      = -1;
    kick_due_s = 0.0;
    remaining  = 1.0;
    forever begin
      tune($realtime);
      if (freq_hz <= 0.0) begin
        dco_clk   = 1'b0;
        remaining = 1.0;
        @(retune);
      end else begin
        rate       = 2.0e-9 * freq_hz;
        remaining += kick_due_s * 1e9 * rate;
        kick_due_s = 0.0;

        // A kick that advances the phase past the coming edge gives that edge
        // now, because a negative delay would stall the ring.
        while (remaining * 1e3 / rate < 0.501) begin
          dco_clk   = ~dco_clk;
          remaining += 1.0;
        end
        if (line_from != line_to && line_tau_ns > 0.0) begin
          if ((line_now($realtime) - line_to) ** 2 < 1e-24) begin
            line_from = line_to;
          end else begin
            tune($realtime + 0.5 * remaining / rate);
            rate = 2.0e-9 * freq_hz;
          end
        end
        started_ns = $realtime;
        begin : half_period
          #(remaining / rate);
        end
        remaining -= ($realtime - started_ns) * rate;
        if (remaining * 1e3 / rate < 0.501) begin
          dco_clk   = ~dco_clk;
          remaining += 1.0;
        end
      end
    end
  end

  // A retune ends the wait for the coming edge, which is then timed again.
  always @(retune) disable half_period;

endmodule
