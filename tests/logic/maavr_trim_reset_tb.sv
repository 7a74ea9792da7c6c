// ============================================================================
// maavr_trim_reset_tb.sv : unknown outputs after power-on reset
// ============================================================================
`timescale 1ns / 1ps

module maavr_trim_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [5:0] code_in;
  logic       code_load;
  logic [5:0] code;
  logic       cmp_en;
  logic       busy;
  logic       done;
  integer     unknown;

  maavr_trim dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .cmp       (cmp),
    .code_in   (code_in),
    .code_load (code_load),
    .code      (code),
    .cmp_en    (cmp_en),
    .busy      (busy),
    .done      (done)
  );

  // power-up with CLK static
  // Every flop starts unknown in Icarus, and only RST_N may clear it.
  initial begin
    clk       = 1'b0;
    start     = 1'b0;
    cmp       = 1'bx;
    code_in   = 6'bx;
    code_load = 1'b0;
    rst_n     = 1'b1;
    #1000 rst_n = 1'b0;
    #100;

    unknown = 0;
    for (integer index = 0; index < 6; index++)
      unknown += (code[index] !== 1'b0 && code[index] !== 1'b1);
    unknown += (cmp_en !== 1'b0 && cmp_en !== 1'b1);
    unknown += (busy !== 1'b0 && busy !== 1'b1);
    unknown += (done !== 1'b0 && done !== 1'b1);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
