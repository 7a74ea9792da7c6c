// ============================================================================
// maavr_trim.sv : successive-approximation trim search
// ============================================================================

`timescale 1ns / 1ps

module maavr_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic [6:0] code_in,
  input  logic       code_load,
  output logic [6:0] code,
  output logic       cmp_en,
  output logic       busy,
  output logic       done
);

  localparam logic [6:0] CENTRE_CODE = 7'd57;
  localparam int         RANGE_HOLD  = 3;
  localparam int         HOLD_BITS   = $clog2(RANGE_HOLD + 1);

  logic [6:0]           trial;
  logic [6:0]           mask;
  logic [6:0]           fused;
  logic                 searched;
  logic [HOLD_BITS-1:0] holding;
  logic                 start_seen;

  // search state
  // Every flop here resets asynchronously, so RST_N alone clears cmp_en at
  // power-up while CLK is static. A search starts only on a rising edge of
  // start seen by CLK, and start_seen resets high, so a start pin held or
  // stuck high never turns the comparator on again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial      <= '0;
      mask       <= '0;
      cmp_en     <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      searched   <= 1'b0;
      holding    <= '0;
      start_seen <= 1'b1;
    end else begin
      start_seen <= start;
      if (start && !start_seen && !busy) begin
        trial    <= 7'b1000000;
        mask     <= 7'b1000000;
        cmp_en   <= 1'b1;
        busy     <= 1'b1;
        done     <= 1'b0;
        searched <= 1'b1;
        holding  <= HOLD_BITS'(RANGE_HOLD);
      end else if (holding != '0) begin
        // A trial is decided once its hold has run out. A segment gate
        // switched onto node a draws charge that node a needs about 20 us to
        // recover at ss, 0 C, so a code trial is held for one edge.
        holding <= holding - HOLD_BITS'(1);
      end else if (busy) begin
        trial <= (cmp ? trial : trial & ~mask) | (mask >> 1);
        mask  <= mask >> 1;
        if (mask[0]) begin
          cmp_en <= 1'b0;
          busy   <= 1'b0;
          done   <= 1'b1;
        end else begin
          // The range trial and the first code trial after it are held for
          // RANGE_HOLD edges, because switching the M2 share moves its gate
          // charge onto node a, and the range trial also waits out the kick
          // of the comparator's enable. The first code trial is held as long
          // whether or not the range changed, so every search takes 18
          // clocks from the start edge to DONE.
          holding <= mask[6] ? HOLD_BITS'(RANGE_HOLD) : HOLD_BITS'(1);
        end
      end
    end
  end

  // fused code register
  // Clocked by CODE_LOAD itself, so a fused code is taken with CLK static.
  always_ff @(posedge code_load or negedge rst_n) begin
    if (!rst_n)
      fused <= CENTRE_CODE;
    else
      fused <= code_in;
  end

  assign code = searched ? trial : fused;

endmodule
