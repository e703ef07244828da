// -----------------------------------------------------------------------------
// baton_loop_filter.sv  Gear-shifted integral path of the loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_loop_filter #(
  parameter logic [9:0] RESET_FINE = 10'd512
) (
  input  logic            clk,
  input  logic            rst,
  input  logic            bb,
  input  logic            load,
  input  logic            freeze,
  input  logic            prop_enable,
  input  logic [9:0]      load_fine,
  input  logic [1:0]      load_gear,
  input  logic            hold_gear,
  input  logic [3:0][4:0] prop_units,
  input  logic [3:0][5:0] integral_step,
  input  logic [2:0][9:0] gear_length,
  input  logic [5:0]      prop_lsb_q,
  output logic [4:0]      pgain,
  output logic [1:0]      gear,
  output logic [9:0]      fine,
  output logic [9:0]      fine_d
);

  localparam logic [1:0]         LOCK_GEAR = 2'd3;
  localparam logic signed [14:0] FULL      = 15'sd4095;

  logic [11:0]        accumulator;
  logic [11:0]        accumulator_d;
  logic [9:0]         gear_cycles;
  logic [9:0]         length;
  logic               advance;
  logic [1:0]         gear_d;
  logic signed [13:0] unit_drop;
  logic signed [13:0] product;
  logic signed [14:0] step;
  logic signed [14:0] sum;

  // ===========================================================================
  // Gear progression
  // ===========================================================================

  assign length  = gear == 2'd0 ? gear_length[0]
                 : gear == 2'd1 ? gear_length[1]
                 :                gear_length[2];

  assign advance = !hold_gear && !freeze && gear != LOCK_GEAR
                && {1'b0, gear_cycles} + 11'd1 >= {1'b0, length};
  assign gear_d  = advance ? gear + 2'd1 : gear;

  // ===========================================================================
  // Accumulator
  // ===========================================================================

  // Gear-change compensation
  // The integral takes half the drop in proportional units, in quarter LSB,
  // so the mean frequency holds across a gear change. An odd product is
  // rounded down.
  assign unit_drop = $signed({9'd0, prop_units[gear]}) - $signed({9'd0, prop_units[gear_d]});
  assign product   = unit_drop * $signed({8'd0, prop_lsb_q});

  // Integral step
  assign step = bb ? $signed({9'd0, integral_step[gear]}) : -$signed({9'd0, integral_step[gear]});

  assign sum = $signed({3'd0, accumulator}) + step + 15'(product >>> 1);

  // Saturation
  assign accumulator_d = load       ? {load_fine, 2'b00}
                       : freeze     ? accumulator
                       : sum < 0    ? 12'd0
                       : sum > FULL ? 12'hfff
                       :              sum[11:0];

  assign fine   = accumulator[11:2];
  assign fine_d = accumulator_d[11:2];

  // ===========================================================================
  // Registers
  // ===========================================================================

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      accumulator <= {RESET_FINE, 2'b00};
      gear        <= '0;
      gear_cycles <= '0;
      pgain       <= '0;
    end else if (load) begin
      accumulator <= accumulator_d;
      gear        <= load_gear;
      gear_cycles <= '0;
      pgain       <= prop_enable ? prop_units[load_gear] : 5'd0;
    end else if (freeze) begin
      pgain <= '0;
    end else begin
      accumulator <= accumulator_d;
      gear        <= gear_d;
      pgain       <= prop_units[gear_d];
      if (advance) begin
        gear_cycles <= '0;
      end else if (!hold_gear && gear != LOCK_GEAR) begin
        gear_cycles <= gear_cycles + 10'd1;
      end
    end
  end

endmodule
