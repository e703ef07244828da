// -----------------------------------------------------------------------------
// baton_fine_encoder.sv  Fine code to DAC cell lines
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_fine_encoder #(
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic        clk,
  input  logic        rst,
  input  logic [9:0]  code,
  output logic [30:0] fine_th,
  output logic [31:0] fine_next,
  output logic [4:0]  fine_lsb,
  output logic [4:0]  fine_lsb_n
);

  // Cells below the split cell
  function automatic logic [30:0] cells_on(input logic [4:0] split);
    for (int i = 0; i < 31; i++) begin
      cells_on[i] = 5'(i) < split;
    end
  endfunction

  // Split cell
  function automatic logic [31:0] cell_split(input logic [4:0] split);
    for (int i = 0; i < 32; i++) begin
      cell_split[i] = 5'(i) == split;
    end
  endfunction

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      fine_th    <= cells_on(RESET_CODE[9:5]);
      fine_next  <= cell_split(RESET_CODE[9:5]);
      fine_lsb   <= RESET_CODE[4:0];
      fine_lsb_n <= ~RESET_CODE[4:0];
    end else begin
      fine_th    <= cells_on(code[9:5]);
      fine_next  <= cell_split(code[9:5]);
      fine_lsb   <= code[4:0];
      fine_lsb_n <= ~code[4:0];
    end
  end

endmodule
