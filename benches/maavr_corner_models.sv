// ============================================================================
// maavr_corner_models.sv : the model at each corner's fit, selectable
// ============================================================================

`timescale 1ns / 1ps
`include "maavr_corners.svh"

module maavr_corner_models (
  input  logic [5:0] code,
  input  int         corner,
  input  real        vdd,
  input  real        temp,
  output real        vref
);

  real vref_tt;
  real vref_ss_cold;
  real vref_ff_hot;

  maavr_model #(`MAAVR_MODEL_TT) model_tt (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_tt), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_SS_COLD) model_ss_cold (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_ss_cold), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_FF_HOT) model_ff_hot (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_ff_hot), .vref_buf ());

  // corners in the order tt, ss_cold, ff_hot
  always @* begin
    case (corner)
      0:       vref = vref_tt;
      1:       vref = vref_ss_cold;
      2:       vref = vref_ff_hot;
      default: vref = 0.0;
    endcase
  end

endmodule
