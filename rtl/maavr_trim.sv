// ============================================================================
// maavr_trim.sv : successive-approximation trim search
// ============================================================================

`timescale 1ns / 1ps

module maavr_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic [5:0] code_in,
  input  logic       code_load,
  output logic [5:0] code,
  output logic       cmp_en,
  output logic       busy,
  output logic       done
);

  localparam logic [5:0] CENTRE_CODE = 6'd20;

  logic [5:0] trial;
  logic [5:0] mask;
  logic [5:0] fused;
  logic       searched;
  logic       holding;
  logic       start_seen;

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
      holding    <= 1'b0;
      start_seen <= 1'b1;
    end else begin
      start_seen <= start;
      if (start && !start_seen && !busy) begin
        trial    <= 6'b100000;
        mask     <= 6'b100000;
        cmp_en   <= 1'b1;
        busy     <= 1'b1;
        done     <= 1'b0;
        searched <= 1'b1;
        holding  <= 1'b1;
      end else if (holding) begin
        // Each trial code is held for one edge before it is decided. A
        // segment gate switched onto node a draws charge that node a needs
        // about 20 us to recover at ss, 0 C, and the first trial also waits
        // out the kick that enabling the comparator puts on vref.
        holding <= 1'b0;
      end else if (busy) begin
        trial   <= (cmp ? trial : trial & ~mask) | (mask >> 1);
        mask    <= mask >> 1;
        holding <= !mask[0];
        if (mask[0]) begin
          cmp_en <= 1'b0;
          busy   <= 1'b0;
          done   <= 1'b1;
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
