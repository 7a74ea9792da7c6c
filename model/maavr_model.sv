// ============================================================================
// maavr_model.sv : real-number outputs of the reference and its buffer
// ============================================================================

`timescale 1ns / 1ps

module maavr_model #(
  parameter real V0   = 0.447,  // V, code 20 at 27 C and 1.6 V
  parameter real M    = 1.0,    // slope of the code term
  parameter real E    = 0.0,    // share of an off unit's current
  parameter real A1   = 0.0,    // V/C
  parameter real A2   = 0.0,    // V/C^2
  parameter real S    = 0.0,    // V/V
  parameter real VOS  = 0.0,    // V, buffer offset
  parameter real ROUT = 0.0     // ohm, buffer output resistance
) (
  input  logic [5:0] code,
  input  real        vdd,
  input  real        temp,
  input  real        iload,   // A, sourced by VREF_BUF
  output real        vref,
  output real        vref_buf
);

  // drawn native units
  localparam int BASE_UNITS = 17;
  localparam int ALL_UNITS  = 81;
  localparam logic [5:0] CENTRE_CODE = 6'd20;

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

  always @* begin
    thermal_voltage = BOLTZMANN * (temp + KELVIN) / CHARGE;
    vref = V0
         + M * thermal_voltage * $ln(effective_units(code) / effective_units(CENTRE_CODE))
         + A1 * (temp - 27.0) + A2 * (temp - 27.0) ** 2
         + S * (vdd - 1.6);
    vref_buf = vref + VOS - ROUT * iload;
  end

endmodule
