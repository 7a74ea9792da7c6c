// ============================================================================
// maavr_trim_reset_tb.sv : outputs after power-on reset
// ============================================================================
`timescale 1ns / 1ps

module maavr_trim_reset_tb;

  localparam logic [6:0] RESET_CODE = 7'd57;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [6:0] code_in;
  logic       code_load;
  logic [6:0] code;
  logic       cmp_en;
  logic       busy;
  logic       done;
  logic [9:0] outputs;
  logic [9:0] expected;
  integer     unknown;
  integer     wrong;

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
    code_in   = 7'bx;
    code_load = 1'b0;
    rst_n     = 1'b1;
    #1000 rst_n = 1'b0;
    #100;

    // An unknown bit is counted in the figure. A known bit away from its
    // reset value (code 7'd57, cmp_en, busy and done low) fails the run, and
    // with it the logic bench.
    outputs  = {code, cmp_en, busy, done};
    expected = {RESET_CODE, 3'b000};
    unknown  = 0;
    wrong    = 0;
    for (integer index = 0; index < 10; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknown++;
      else if (outputs[index] !== expected[index])
        wrong++;
    $display("unknown_outputs = %0d", unknown);
    if (wrong != 0)
      $display("FAIL reset state: code=%b cmp_en=%b busy=%b done=%b, expected code %b with cmp_en, busy and done low",
               code, cmp_en, busy, done, RESET_CODE);
    $finish_and_return(wrong != 0);
  end

endmodule
