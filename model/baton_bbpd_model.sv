// -----------------------------------------------------------------------------
// baton_bbpd_model.sv  Bang-bang detector with offset and retiming
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_bbpd_model (
  input  logic ref_clk,
  input  logic div_clk,
  output logic bb,
  output real  phase_error_s
);

  localparam real LOOK_NS   = 1.0;
  localparam real RETIME_NS = 0.15;
  localparam real PERIOD_NS = 20.0;

  // ===========================================================================
  // Table
  // ===========================================================================

  real offset_ns;

  initial begin
    string folder;
    string line;
    string extra;
    int    fd;
    int    rows;
    real   offset_ps;
    offset_ns = 0.0;
    if ($value$plusargs("tables=%s", folder)) begin
      fd = $fopen({folder, "/bbpd.txt"}, "r");
      if (fd == 0) $fatal(1, "baton_bbpd_model: cannot open %0s/bbpd.txt", folder);
      rows = 0;
      while ($fgets(line, fd) > 0) begin
        if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
        extra = "";
        if ($sscanf(line, "%f %s", offset_ps, extra) != 1 || extra != "" || offset_ps > 500 || offset_ps < -500)
          $fatal(1, "baton_bbpd_model: bbpd.txt must hold one offset in ps");
        rows++;
      end
      $fclose(fd);
      if (rows != 1) $fatal(1, "baton_bbpd_model: bbpd.txt must hold one offset in ps");
      offset_ns = offset_ps * 1e-3;
    end else begin
      // Built-in offset
      // Typical corner, schematic, model bench run (BATON loop model, section 6)
      offset_ns = -0.0836e-3;
    end
  end

  // ===========================================================================
  // Sampler and retiming flop
  // ===========================================================================

  // The divided clock is seen LOOK_NS late less the offset and sampled LOOK_NS
  // after the reference edge, which places a negative offset before the edge.
  logic seen;
  logic late;

  initial begin
    bb   = 1'b0;
    late = 1'b0;
    seen = 1'b0;
  end

  always @(div_clk) seen <= #(LOOK_NS - offset_ns) div_clk;

  always @(posedge ref_clk) begin
    bb <= #(RETIME_NS) late;
    #(LOOK_NS);
    late = !seen;
  end

  // ===========================================================================
  // Sampled phase error
  // ===========================================================================

  // Divided edge minus the nearest reference edge, positive when late
  real ref_ns;
  real div_ns;
  bit  paired;
  int  samples;

  initial begin
    ref_ns        = -1e9;
    div_ns        = -1e9;
    paired        = 1;
    samples       = 0;
    phase_error_s = 0.0;
  end

  always @(posedge ref_clk) begin
    ref_ns = $realtime;
    paired = 0;
    if (div_ns > ref_ns - PERIOD_NS / 2) begin
      phase_error_s = (div_ns - ref_ns) * 1e-9;
      paired        = 1;
      samples++;
    end
  end

  always @(posedge div_clk) begin
    div_ns = $realtime;
    if (!paired && div_ns - ref_ns < PERIOD_NS / 2) begin
      phase_error_s = (div_ns - ref_ns) * 1e-9;
      paired        = 1;
      samples++;
    end
  end

endmodule
