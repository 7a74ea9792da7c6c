// ============================================================================
// model_points.sv : model output at listed code, supply, temperature
// ============================================================================

`timescale 1ns / 1ps

module model_points #(
  parameter real V0 = 0.0,
  parameter real M  = 0.0,
  parameter real E  = 0.0,
  parameter real A1 = 0.0,
  parameter real A2 = 0.0,
  parameter real S  = 0.0
);

  logic [5:0] code;
  real        vdd;
  real        temp;
  real        vref;
  integer     file;
  integer     fields;
  integer     point;
  integer     trim;
  string      path;

  maavr_model #(.V0(V0), .M(M), .E(E), .A1(A1), .A2(A2), .S(S)) model (
    .code (code),
    .vdd  (vdd),
    .temp (temp),
    .vref (vref)
  );

  // one line of code, supply and temperature for each point
  initial begin
    if (!$value$plusargs("points=%s", path))
      $fatal(1, "no +points file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    point = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f %f\n", trim, vdd, temp);
      if (fields != 3)
        $fatal(1, "point %0d of %s is not code, supply and temperature", point, path);
      if (trim < 0 || trim > 63)
        $fatal(1, "point %0d has code %0d", point, trim);
      code = trim[5:0];
      #1 $display("model_point%0d = %.9f", point, vref);
      point++;
    end
    $fclose(file);
    $finish;
  end

endmodule
