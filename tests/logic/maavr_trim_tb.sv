// ============================================================================
// maavr_trim_tb.sv : self-checking testbench of the trim search
// ============================================================================

`timescale 1ns / 1ps

module maavr_trim_tb;

  localparam real CLOCK_PERIOD = 20000.0;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [5:0] code_in;
  logic       code_load;
  logic [5:0] code;
  logic [5:0] trial_before;
  logic       cmp_en;
  logic       busy;
  logic       done;

  integer     target;
  integer     passed;
  integer     failed;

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

  // behavioural comparator
  // VREF rises with the code, and target is the highest code whose VREF is
  // still below VTRIM, so a correct search ends on target itself.
  assign cmp = cmp_en && (code <= target);

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %s at %0t: code=%b cmp_en=%b busy=%b done=%b",
               name, $time, code, cmp_en, busy, done);
    end
  endtask

  // Reduction XOR is used because $isunknown of a concatenation reports
  // unknown for known bits in this Icarus release.
  task automatic check_known(input string name);
    check(name, (^{code, cmp_en, busy, done}) !== 1'bx);
  endtask

  task automatic clock_edge;
    #(CLOCK_PERIOD / 2) clk = 1'b1;
    #(CLOCK_PERIOD / 2) clk = 1'b0;
  endtask

  task automatic search(input integer code_target);
    target = code_target;
    start  = 1'b1;
    clock_edge();
    start  = 1'b0;
    check($sformatf("search %0d started", code_target),
          cmp_en && busy && !done && code == 6'b100000);
    for (integer decision = 0; decision < 6; decision++) begin
      trial_before = code;
      clock_edge();
      check($sformatf("search %0d holds trial %0d", code_target, decision),
            cmp_en && busy && !done && code == trial_before);
      clock_edge();
    end
    check($sformatf("search %0d done after six decisions", code_target),
          !cmp_en && !busy && done);
    check($sformatf("search %0d code", code_target), code == code_target);
  endtask

  task automatic load(input logic [5:0] value);
    code_in   = value;
    #1000 code_load = 1'b1;
    #1000 code_load = 1'b0;
    #1000;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    passed    = 0;
    failed    = 0;
    target    = 0;
    clk       = 1'b0;
    start     = 1'b0;
    code_in   = 6'd0;
    code_load = 1'b0;

    // power-on reset with CLK static
    #1000 rst_n = 1'b0;
    #10;
    check_known("outputs known after reset");
    check("reset state", code == 6'd20 && !cmp_en && !busy && !done);
    #1000 rst_n = 1'b1;
    #1000;

    // fused code with CLK static
    load(6'd37);
    check_known("outputs known after load");
    check("load 37", code == 6'd37 && !cmp_en && !busy && !done);
    load(6'd12);
    check("load 12", code == 6'd12 && !cmp_en);

    // every target code
    // A search starts on a rising edge of start, so one edge with start low
    // comes first, as in the tester's wait after power-up.
    clock_edge();
    for (integer code_target = 0; code_target < 64; code_target++)
      search(code_target);

    // search result holds against a load
    load(6'd5);
    check("result kept over a load", code == 6'd63);

    // reset in the middle of a search, CLK static
    target = 40;
    start  = 1'b1;
    clock_edge();
    start  = 1'b0;
    repeat (3) clock_edge();
    #5000 rst_n = 1'b0;
    #10;
    check_known("outputs known after reset in search");
    check("reset in search", code == 6'd20 && !cmp_en && !busy && !done);
    #1000 rst_n = 1'b1;
    #1000;

    // load after the reset, CLK static
    load(6'd37);
    check("load after reset", code == 6'd37 && !cmp_en && !busy && !done);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
