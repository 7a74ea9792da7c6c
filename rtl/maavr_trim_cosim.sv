// ============================================================================
// maavr_trim_cosim.sv : maavr_trim packed for ngspice d_cosim
// ============================================================================

// One input and one output vector, because ngspice vlnggen reorders ports.
// The d_cosim instance lists each vector from its most significant bit.

module maavr_trim_cosim (
  input  logic [11:0] din,
  output logic [9:0]  dout
);

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic       code_load;
  logic [6:0] code_in;
  logic [6:0] code;
  logic       cmp_en;
  logic       busy;
  logic       done;

  // input vector
  assign code_in   = din[11:5];
  assign code_load = din[4];
  assign cmp       = din[3];
  assign start     = din[2];
  assign rst_n     = din[1];
  assign clk       = din[0];

  // output vector
  assign dout[9]   = done;
  assign dout[8]   = busy;
  assign dout[7]   = cmp_en;
  assign dout[6:0] = code;

  maavr_trim trim (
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

  // power-up state
  // Every flop starts at 0 in a Verilator model, which hides a reset that
  // misses a flop. They are started at 1 here instead, cmp_en included, so
  // only RST_N brings the logic to a known state. A build with START_SEED
  // starts them from a fixed-seed random pattern instead.
`ifdef START_SEED
  /* verilator lint_off UNUSEDSIGNAL */
  int unsigned pattern = $urandom(`START_SEED);
  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    trim.trial      = pattern[6:0];
    trim.mask       = pattern[13:7];
    trim.fused      = pattern[20:14];
    trim.cmp_en     = pattern[21];
    trim.busy       = pattern[22];
    trim.done       = pattern[23];
    trim.searched   = pattern[24];
    trim.holding    = pattern[26:25];
    trim.start_seen = pattern[27];
  end
`else
  initial begin
    trim.trial      = '1;
    trim.mask       = '1;
    trim.fused      = '1;
    trim.cmp_en     = 1'b1;
    trim.busy       = 1'b1;
    trim.done       = 1'b1;
    trim.searched   = 1'b1;
    trim.holding    = '1;
    trim.start_seen = 1'b1;
  end
`endif

endmodule
