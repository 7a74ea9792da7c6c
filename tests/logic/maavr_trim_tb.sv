// ============================================================================
// maavr_trim_tb.sv : self-checking testbench of the trim search
// ============================================================================

`timescale 1ns / 1ps

module maavr_trim_tb;

  localparam real CLOCK_PERIOD  = 20000.0;
  localparam int  RANGE_STEP    = 48;
  localparam int  RANGE_HOLD    = 3;
  localparam int  SEARCH_CLOCKS = 18;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [6:0] code_in;
  logic       code_load;
  logic [6:0] code;
  logic [6:0] trial_before;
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
  // VREF rises one level per code, and range 1 starts RANGE_STEP levels up,
  // so the ranges overlap by 16 levels. target is the highest level whose
  // VREF is still below VTRIM.
  function automatic integer level(input logic [6:0] trim);
    level = trim[5:0] + (trim[6] ? RANGE_STEP : 0);
  endfunction

  assign cmp = cmp_en && (level(code) <= target);

  // The range is decided against range 1 at code 0, and the code is then
  // searched inside the chosen range.
  function automatic logic [6:0] expected_code(input integer level_target);
    integer in_range;
    if (level_target >= RANGE_STEP) begin
      in_range      = level_target - RANGE_STEP;
      expected_code = {1'b1, in_range > 63 ? 6'd63 : in_range[5:0]};
    end else begin
      expected_code = {1'b0, level_target < 0 ? 6'd0 : level_target[5:0]};
    end
  endfunction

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

  // Each trial must hold for its count of edges, the range trial and the
  // first code trial RANGE_HOLD, the others one, and DONE must rise on the
  // decision of the last.
  task automatic search(input integer level_target);
    logic [6:0] expected;
    integer     clocks;
    target   = level_target;
    expected = expected_code(level_target);

    start = 1'b1;
    clock_edge();
    start = 1'b0;
    check($sformatf("search %0d started on range 1, code 0", level_target),
          cmp_en && busy && !done && code == 7'b1000000);
    clocks = 0;
    for (integer decision = 0; decision < 7; decision++) begin
      trial_before = code;
      repeat (decision < 2 ? RANGE_HOLD : 1) begin
        clock_edge();
        clocks++;
        check($sformatf("search %0d holds trial %0d", level_target, decision),
              cmp_en && busy && !done && code == trial_before);
      end
      clock_edge();
      clocks++;
      if (decision == 0)
        check($sformatf("search %0d range %0d chosen", level_target, expected[6]),
              cmp_en && busy && !done && code == {expected[6], 6'b100000});
      else if (decision < 6)
        check($sformatf("search %0d busy after decision %0d", level_target, decision),
              cmp_en && busy && !done && code[6] == expected[6]);
    end
    check($sformatf("search %0d done after %0d clocks", level_target, clocks),
          clocks == SEARCH_CLOCKS && !cmp_en && !busy && done);
    check($sformatf("search %0d code %0d, expected %0d", level_target, code, expected),
          code == expected);
  endtask

  task automatic load(input logic [6:0] value);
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
    code_in   = 7'd0;
    code_load = 1'b0;

    // power-on reset with CLK static
    #1000 rst_n = 1'b0;
    #10;
    check_known("outputs known after reset");
    check("reset state", code == 7'd57 && !cmp_en && !busy && !done);
    #1000 rst_n = 1'b1;
    #1000;

    // fused code with CLK static
    load(7'd101);
    check_known("outputs known after load");
    check("load 101", code == 7'd101 && !cmp_en && !busy && !done);
    load(7'd12);
    check("load 12", code == 7'd12 && !cmp_en);

    // every target level, and one outside each end
    // A search starts on a rising edge of start, so one edge with start low
    // comes first, as in the tester's wait after power-up.
    clock_edge();
    for (integer level_target = -1; level_target <= RANGE_STEP + 64; level_target++)
      search(level_target);

    // search result holds against a load
    load(7'd5);
    check("result kept over a load", code == 7'd127);

    // reset in the middle of a search, CLK static
    target = 40;
    start  = 1'b1;
    clock_edge();
    start  = 1'b0;
    repeat (6) clock_edge();
    #5000 rst_n = 1'b0;
    #10;
    check_known("outputs known after reset in search");
    check("reset in search", code == 7'd57 && !cmp_en && !busy && !done);
    #1000 rst_n = 1'b1;
    #1000;

    // load after the reset, CLK static
    load(7'd37);
    check("load after reset", code == 7'd37 && !cmp_en && !busy && !done);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
