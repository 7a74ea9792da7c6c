// ============================================================================
// maavr_corner_models.sv : the model at each corner's fit, selectable
// ============================================================================

`timescale 1ns / 1ps
`include "maavr_corners.svh"

module maavr_corner_models (
  input  logic [6:0] code,
  input  int         corner,
  input  real        vdd,
  input  real        temp,
  output real        vref
);

  real vref_tt;
  real vref_ss_cold;
  real vref_ff_hot;
  real vref_sf;
  real vref_fs;

  maavr_model #(`MAAVR_MODEL_TT) model_tt (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_tt), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_SS_COLD) model_ss_cold (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_ss_cold), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_FF_HOT) model_ff_hot (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_ff_hot), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_SF) model_sf (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_sf), .vref_buf ());
  maavr_model #(`MAAVR_MODEL_FS) model_fs (
    .code (code), .vdd (vdd), .temp (temp), .iload (0.0), .vref (vref_fs), .vref_buf ());

  // corners in the order tt, ss_cold, ff_hot, sf, fs
  always @* begin
    case (corner)
      0:       vref = vref_tt;
      1:       vref = vref_ss_cold;
      2:       vref = vref_ff_hot;
      3:       vref = vref_sf;
      4:       vref = vref_fs;
      default: vref = 0.0;
    endcase
  end

endmodule
