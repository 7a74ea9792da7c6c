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
  logic       settling;

  // search state
  // Every flop here resets asynchronously, so RST_N alone clears cmp_en at
  // power-up while CLK is static.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial    <= '0;
      mask     <= '0;
      cmp_en   <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      searched <= 1'b0;
      settling <= 1'b0;
    end else if (start && !busy) begin
      trial    <= 6'b100000;
      mask     <= 6'b100000;
      cmp_en   <= 1'b1;
      busy     <= 1'b1;
      done     <= 1'b0;
      searched <= 1'b1;
      settling <= 1'b1;
    end else if (settling) begin
      // No decision on the first edge after start. Enabling the comparator
      // kicks vref by up to 48 mV through the input pair, and it needs 10 us
      // to 14 us to settle within 0.1 mV.
      settling <= 1'b0;
    end else if (busy) begin
      trial <= (cmp ? trial : trial & ~mask) | (mask >> 1);
      mask  <= mask >> 1;
      if (mask[0]) begin
        cmp_en <= 1'b0;
        busy   <= 1'b0;
        done   <= 1'b1;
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
