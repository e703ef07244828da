// -----------------------------------------------------------------------------
// baton_divider_model.sv  Divider with release delay and high time
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_divider_model (
  input  logic       dco_clk,
  input  logic       div_rst,
  input  logic [3:0] p,
  input  logic       s,
  output logic       div_clk
);

  // ===========================================================================
  // Table
  // ===========================================================================

  int  release_cycles [8:16];
  real delay_ns       [8:16];
  real high_cycles    [8:16];
  bit  known          [8:16];

  initial begin
    string folder;
    string line;
    string extra;
    int    fd;
    int    line_number;
    int    ratio;
    int    count;
    real   cycles, delay_ps, high;
    for (int n = 8; n <= 16; n++) known[n] = 0;
    if ($value$plusargs("tables=%s", folder)) begin
      fd = $fopen({folder, "/divider.txt"}, "r");
      if (fd == 0) $fatal(1, "baton_divider_model: cannot open %0s/divider.txt", folder);
      line_number = 0;
      while ($fgets(line, fd) > 0) begin
        line_number++;
        if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
        extra = "";
        count = $sscanf(line, "%d %f %f %f %s", ratio, cycles, delay_ps, high, extra);
        if (count != 4 || extra != "" || ratio < 8 || ratio > 16 || cycles < 1 || cycles != $rtoi(cycles)
            || delay_ps < 0 || high <= 0 || high >= ratio || known[ratio])
          $fatal(1, "baton_divider_model: divider.txt line %0d is garbled or out of range", line_number);
        release_cycles[ratio] = $rtoi(cycles);
        delay_ns[ratio]       = delay_ps * 1e-3;
        high_cycles[ratio]    = high;
        known[ratio]          = 1;
      end
      $fclose(fd);
    end else begin
      // Built-in table
      // Typical corner, schematic, model bench run (BATON loop model, section 6)
      release_cycles[ 8] = 4;  delay_ns[ 8] = 0.5109;  high_cycles[ 8] = 1.9710;
      release_cycles[ 9] = 4;  delay_ns[ 9] = 0.5087;  high_cycles[ 9] = 2.9664;
      release_cycles[10] = 4;  delay_ns[10] = 0.5066;  high_cycles[10] = 3.9618;
      release_cycles[11] = 4;  delay_ns[11] = 0.5044;  high_cycles[11] = 4.9572;
      release_cycles[12] = 4;  delay_ns[12] = 0.5029;  high_cycles[12] = 5.9533;
      release_cycles[13] = 4;  delay_ns[13] = 0.5015;  high_cycles[13] = 6.9494;
      release_cycles[14] = 4;  delay_ns[14] = 0.5000;  high_cycles[14] = 7.9455;
      release_cycles[15] = 4;  delay_ns[15] = 0.4986;  high_cycles[15] = 8.9416;
      release_cycles[16] = 4;  delay_ns[16] = 0.4971;  high_cycles[16] = 9.9377;
      for (int n = 8; n <= 16; n++) known[n] = 1;
    end
  end

  // ===========================================================================
  // Counter
  // ===========================================================================

  // The first divided edge comes release_cycles DCO edges after release,
  // counting the first DCO edge after release as one.
  int  edge_count;
  int  ratio_now;
  real last_edge_ns;
  real period_ns;

  initial begin
    div_clk      = 1'b0;
    edge_count   = 0;
    last_edge_ns = -1.0;
    period_ns    = 1.0;
  end

  always @(posedge div_rst) begin
    edge_count <= 0;
    div_clk    <= 1'b0;
  end

  always @(posedge dco_clk) begin
    if (last_edge_ns >= 0) period_ns = $realtime - last_edge_ns;
    last_edge_ns = $realtime;
    if (!div_rst) begin
      if (edge_count == 0) begin
        ratio_now = 2 * p + s;
        if (ratio_now < 8 || ratio_now > 16 || !known[ratio_now])
          $fatal(1, "baton_divider_model: no table row for N = %0d", ratio_now);
      end
      edge_count++;
      if (edge_count >= release_cycles[ratio_now]
          && (edge_count - release_cycles[ratio_now]) % ratio_now == 0) begin
        div_clk <= #(delay_ns[ratio_now]) 1'b1;
        div_clk <= #(delay_ns[ratio_now] + high_cycles[ratio_now] * period_ns) 1'b0;
      end
    end
  end

endmodule
