// ============================================================================
// maavr_yield_tb.sv : seeded trim draws of the model and the logic
// ============================================================================

`timescale 1ns / 1ps

module maavr_yield_tb;

  localparam real CLOCK_PERIOD = 20000.0;
  localparam real TRIM_VDD     = 1.6;
  localparam real TRIM_TEMP    = 27.0;
  localparam int  CORNERS      = 5;
  localparam int  CLOCKS_MAX   = 32;
  localparam int  NORMAL_SCALE = 1000000;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [6:0] code;
  logic       cmp_en;
  logic       busy;
  logic       done;

  real        vref_model;
  real        vref;
  real        shift;
  real        offset;
  real        vtarget;
  real        untrimmed;
  real        buffer_offset;
  real        sigma_mismatch;
  real        sigma_offset;
  real        sigma_global;
  real        buffer_mean;
  real        sigma_buffer;
  integer     seed;
  integer     buffer_seed;
  int         draws;
  int         corner;
  int         clocks;

  maavr_trim dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .cmp       (cmp),
    .code_in   (7'd0),
    .code_load (1'b0),
    .code      (code),
    .cmp_en    (cmp_en),
    .busy      (busy),
    .done      (done)
  );

  maavr_corner_models models (
    .code   (code),
    .corner (corner),
    .vdd    (TRIM_VDD),
    .temp   (TRIM_TEMP),
    .vref   (vref_model)
  );

  // drawn part: model output moved by its own threshold shifts
  always @* vref = vref_model + shift;
  always @* cmp  = cmp_en && (vtarget > vref + offset);

  task automatic clock_edge;
    #(CLOCK_PERIOD / 2) clk = 1'b1;
    #(CLOCK_PERIOD / 2) clk = 1'b0;
  endtask

  function automatic real normal(input real sigma);
    return sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
  endfunction

  initial begin
    if (!$value$plusargs("draws=%d", draws) || !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("corner=%d", corner) || !$value$plusargs("target=%f", vtarget) ||
        !$value$plusargs("sigma_mismatch=%f", sigma_mismatch) ||
        !$value$plusargs("sigma_offset=%f", sigma_offset) ||
        !$value$plusargs("sigma_global=%f", sigma_global) ||
        !$value$plusargs("buffer_seed=%d", buffer_seed) ||
        !$value$plusargs("buffer_mean=%f", buffer_mean) ||
        !$value$plusargs("sigma_buffer=%f", sigma_buffer))
      $fatal(1, "plusargs draws, seed, corner, target, the three sigmas and the buffer's seed, mean and sigma are needed");
    if (corner < 0 || corner >= CORNERS || draws < 1)
      $fatal(1, "corner %0d or draws %0d out of range", corner, draws);

    clk   = 1'b0;
    start = 1'b0;
    rst_n = 1'b1;
    for (int draw = 0; draw < draws; draw++) begin
      shift  = normal(sigma_global) + normal(sigma_mismatch);
      offset = normal(sigma_offset);

      // The buffer's offset comes from a stream of its own, so the draws of
      // the unbuffered record stay those of its earlier runs.
      buffer_offset = buffer_mean + sigma_buffer * $dist_normal(buffer_seed, 0, NORMAL_SCALE) / NORMAL_SCALE;

      // power-on reset, one clock with start low, one search
      #1000 rst_n = 1'b0;
      #1000 rst_n = 1'b1;
      #1 untrimmed = vref;
      clock_edge();
      start = 1'b1;
      clock_edge();
      start = 1'b0;
      clocks = 0;
      while (!done && clocks < CLOCKS_MAX) begin
        clock_edge();
        clocks++;
      end
      if (!done)
        $fatal(1, "draw %0d: search did not finish", draw);
      $display("draw %0d code %0d range %0d native %0d shift_mv %.4f offset_mv %.4f untrimmed_v %.6f trimmed_v %.6f buffer_mv %.4f buffered_v %.6f",
               draw, code, code[6], code[5:0], shift * 1e3, offset * 1e3, untrimmed, vref, buffer_offset * 1e3,
               vref + buffer_offset);
    end
    $finish;
  end

endmodule
