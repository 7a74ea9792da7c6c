// ============================================================================
// maavr_model.sv : real-number outputs of the reference and its buffer
// ============================================================================

`timescale 1ns / 1ps

module maavr_model #(
  parameter real V0   = 0.447,  // V, range 0 code 57 at 27 C and 1.6 V
  parameter real M    = 1.0,    // slope of the code term
  parameter real MR   = 1.0,    // slope of the range term
  parameter real KM   = 0.0,    // 1/C, temperature slope of M in range 0
  parameter real KM1  = 0.0,    // 1/C, temperature slope of M in range 1
  parameter real KR   = 0.0,    // 1/C, temperature slope of MR
  parameter real E    = 0.0,    // share of an off unit's current
  parameter real A1   = 0.0,    // V/C
  parameter real A2   = 0.0,    // V/C^2
  parameter real S    = 0.0,    // V/V
  parameter real VOS  = 0.0,    // V, buffer offset
  parameter real ROUT = 0.0     // ohm, buffer output resistance
) (
  input  logic [6:0] code,
  input  real        vdd,
  input  real        temp,
  input  real        iload,   // A, sourced by VREF_BUF
  output real        vref,
  output real        vref_buf
);

  // drawn native units
  localparam int BASE_UNITS = 17;
  localparam int ALL_UNITS  = 81;
  localparam logic [5:0] CENTRE_CODE = 6'd57;

  // drawn M2 fingers, all of them in range 0
  localparam real M2_FINGERS     = 48.0;
  localparam real RANGE1_FINGERS = 18.0;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;

  function automatic real units(input logic [5:0] trim);
    units = BASE_UNITS + trim[0] * 1 + trim[1] * 2 + trim[2] * 4
          + trim[3] * 8 + trim[4] * 16 + trim[5] * 33;
  endfunction

  function automatic real effective_units(input logic [5:0] trim);
    effective_units = units(trim) + E * (ALL_UNITS - units(trim));
  endfunction

  real thermal_voltage;
  real code_slope;
  real range_slope;

  always @* begin
    thermal_voltage = BOLTZMANN * (temp + KELVIN) / CHARGE;
    code_slope      = M * (1.0 + (code[6] ? KM1 : KM) * (temp - 27.0));
    range_slope     = MR * (1.0 + KR * (temp - 27.0));
    vref = V0
         + code_slope * thermal_voltage * $ln(effective_units(code[5:0]) / effective_units(CENTRE_CODE))
         + range_slope * thermal_voltage * $ln(M2_FINGERS / RANGE1_FINGERS) * code[6]
         + A1 * (temp - 27.0) + A2 * (temp - 27.0) ** 2
         + S * (vdd - 1.6);
    vref_buf = vref + VOS - ROUT * iload;
  end

endmodule
