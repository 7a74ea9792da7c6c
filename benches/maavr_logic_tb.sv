// ============================================================================
// maavr_logic_tb.sv : trim logic searching against the real-number model
// ============================================================================

`timescale 1ns / 1ps

module maavr_logic_tb;

  localparam real CLOCK_PERIOD   = 20000.0;
  localparam real TRIM_VDD       = 1.6;
  localparam real TRIM_TEMP      = 27.0;
  localparam real OFFSET_3SIGMA  = 6.0e-3;  // three times the comparator_offset row's 2 mV
  localparam real OUTSIDE        = 5.0e-3;
  localparam int  CORNERS        = 5;
  localparam int  CODES          = 64;
  localparam int  SEARCH_CLOCKS  = 18;
  localparam int  FAIL_LINES     = 20;
  localparam int  TESTER_WAIT    = 25;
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

  logic [6:0] model_code;
  logic [6:0] probe_code;
  logic       probing;
  real        vref;
  real        vtarget;
  real        offset;
  real        table_vref [CORNERS][2 * CODES];
  int         corner;
  int         checks;
  int         failures;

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

  maavr_corner_models models (
    .code   (model_code),
    .corner (corner),
    .vdd    (TRIM_VDD),
    .temp   (TRIM_TEMP),
    .vref   (vref)
  );

  assign model_code = probing ? probe_code : code;

  // comparator, low while disabled
  always @* cmp = cmp_en && (vtarget > vref + offset);

  // ------------------------------------------------------------------------
  // checks
  // ------------------------------------------------------------------------

  task automatic check(input string name, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= FAIL_LINES)
        $display("FAIL %s: range=%0d code=%0d cmp_en=%b busy=%b done=%b",
                 name, code[6], code[5:0], cmp_en, busy, done);
    end
  endtask

  // Reduction XOR is used because $isunknown of a concatenation reports
  // unknown for known bits in this Icarus release.
  function automatic logic known();
    return (^{code, cmp_en, busy, done}) !== 1'bx;
  endfunction

  task automatic clock_edge;
    #(CLOCK_PERIOD / 2) clk = 1'b1;
    #(CLOCK_PERIOD / 2) clk = 1'b0;
  endtask

  task automatic power_on_reset;
    start = 1'b0;
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #1000;
  endtask

  function automatic real level(input int which, input int range, input int trial);
    return table_vref[which][range * CODES + trial];
  endfunction

  // highest code of a range that the comparator still finds below the target
  function automatic int boundary_code(input int which, input int range, input real target,
                                       input real shift);
    boundary_code = 0;
    for (int trial = 1; trial < CODES; trial++)
      if (level(which, range, trial) + shift < target)
        boundary_code = trial;
  endfunction

  // Range 0 is a correct result up to its code 63 and range 1 from its code
  // 0 on, so a target in the overlap may end in either range.
  function automatic logic range_allowed(input int which, input int range, input real target,
                                         input real shift);
    if (range == 0)
      return target <= level(which, 0, CODES - 1) + shift;
    return target > level(which, 1, 0) + shift;
  endfunction

  task automatic search(input string name, input int which, input real target, input real shift);
    int clocks;
    int expected;
    corner   = which;
    vtarget  = target;
    offset   = shift;

    start = 1'b1;
    clock_edge();
    start = 1'b0;
    check({name, " started"}, cmp_en && busy && !done && code == 7'b1000000);
    clocks = 0;
    while (!done && clocks < 2 * SEARCH_CLOCKS) begin
      clock_edge();
      clocks++;
    end
    check($sformatf("%s done after %0d clocks", name, clocks),
          known() && done && !busy && !cmp_en && clocks == SEARCH_CLOCKS);
    if (known()) begin
      expected = boundary_code(which, code[6], target, shift);
      check($sformatf("%s range %0d allowed", name, code[6]), range_allowed(which, code[6], target, shift));
      check($sformatf("%s range %0d code %0d, expected %0d", name, code[6], code[5:0], expected),
            code[5:0] == expected[5:0]);
    end
  endtask

  // ------------------------------------------------------------------------
  // sequence
  // ------------------------------------------------------------------------

  string corner_name [CORNERS];
  real   shifts [3];
  int    expected;

  initial begin
    corner_name = '{"tt", "ss_cold", "ff_hot", "sf", "fs"};
    shifts      = '{0.0, OFFSET_3SIGMA, -OFFSET_3SIGMA};
    checks    = 0;
    failures  = 0;
    clk       = 1'b0;
    start     = 1'b0;
    code_in   = 7'd0;
    code_load = 1'b0;
    rst_n     = 1'b1;
    corner    = 0;
    vtarget   = 0.0;
    offset    = 0.0;

    // model output at every code, range and corner
    probing = 1'b1;
    for (int which = 0; which < CORNERS; which++)
      for (int trial = 0; trial < 2 * CODES; trial++) begin
        corner     = which;
        probe_code = trial[6:0];
        #1 table_vref[which][trial] = vref;
      end
    probing = 1'b0;
    for (int which = 0; which < CORNERS; which++)
      for (int range = 0; range < 2; range++)
        for (int trial = 1; trial < CODES; trial++)
          check($sformatf("%s model rises at range %0d code %0d", corner_name[which], range, trial),
                level(which, range, trial) > level(which, range, trial - 1));

    // power-up state, then the tester's wait for start-up
    power_on_reset();
    check("reset state", known() && code == RESET_CODE && !cmp_en && !busy && !done);
    repeat (TESTER_WAIT) clock_edge();

    // every target between adjacent codes of each range, offsets at zero and
    // three sigma
    // The midpoints of range 0 above range 1 at code 0, and of range 1 below
    // range 0 at code 63, lie in the overlap.
    for (int which = 0; which < CORNERS; which++)
      foreach (shifts[index])
        for (int range = 0; range < 2; range++)
          for (int trial = 0; trial < CODES - 1; trial++)
            search($sformatf("%s offset %0.1f mV between range %0d codes %0d and %0d",
                             corner_name[which], shifts[index] * 1e3, range, trial, trial + 1),
                   which, (level(which, range, trial) + level(which, range, trial + 1)) / 2.0,
                   shifts[index]);

    // target outside the union of the ranges, the two trim failures
    for (int which = 0; which < CORNERS; which++) begin
      search({corner_name[which], " below range 0 code 0"}, which, level(which, 0, 0) - OUTSIDE, 0.0);
      check({corner_name[which], " below range 0 code 0 ends on it"}, code == 7'd0);
      search({corner_name[which], " above range 1 code 63"}, which, level(which, 1, CODES - 1) + OUTSIDE, 0.0);
      check({corner_name[which], " above range 1 code 63 ends on it"}, code == 7'd127);
    end

    // fused codes with CLK static
    power_on_reset();
    for (int value = 0; value < 2 * CODES; value++) begin
      code_in = value[6:0];
      #1000 code_load = 1'b1;
      #1000 code_load = 1'b0;
      #1000;
      check($sformatf("fused code %0d read back", value), known() && code == value[6:0] && !cmp_en && !busy);
    end

    // reset in the middle of a search
    repeat (TESTER_WAIT) clock_edge();
    corner  = 0;
    vtarget = level(0, 0, 45) + 0.5e-3;
    offset  = 0.0;
    start   = 1'b1;
    clock_edge();
    start   = 1'b0;
    repeat (5) clock_edge();
    check("search under way before reset", busy && cmp_en);
    #5000 rst_n = 1'b0;
    #10;
    check("reset in search", known() && code == RESET_CODE && !cmp_en && !busy && !done);
    #1000 rst_n = 1'b1;
    #1000;
    repeat (TESTER_WAIT) clock_edge();
    search("search after a reset in search", 0, vtarget, 0.0);

    // TRIM_START held high: one search, then the result holds
    // The target lies above range 0, so range 1 is the one correct range.
    vtarget  = level(0, 1, 40) + 0.5e-3;
    expected = 64 + boundary_code(0, 1, vtarget, 0.0);
    corner   = 0;
    start    = 1'b1;
    repeat (SEARCH_CLOCKS + 1) clock_edge();
    check("start held high, search done", known() && done && !busy && !cmp_en && code == expected[6:0]);
    repeat (3 * SEARCH_CLOCKS) begin
      clock_edge();
      check("start held high, result holds", known() && done && !busy && !cmp_en && code == expected[6:0]);
    end
    start = 1'b0;
    clock_edge();
    search("search after start held high", 0, level(0, 0, 10) + 0.5e-3, 0.0);

    // TRIM_START high through the power-on reset
    start = 1'b1;
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    repeat (SEARCH_CLOCKS + 1) begin
      clock_edge();
      check("start high from reset, no search", known() && code == RESET_CODE && !cmp_en && !busy && !done);
    end
    start = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
