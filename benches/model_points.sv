// ============================================================================
// model_points.sv : model outputs at listed code, supply, temperature, load
// ============================================================================

`timescale 1ns / 1ps

module model_points #(
  parameter real V0   = 0.0,
  parameter real M    = 0.0,
  parameter real MR   = 0.0,
  parameter real KM   = 0.0,
  parameter real KM1  = 0.0,
  parameter real KR   = 0.0,
  parameter real E    = 0.0,
  parameter real A1   = 0.0,
  parameter real A2   = 0.0,
  parameter real S    = 0.0,
  parameter real VOS  = 0.0,
  parameter real ROUT = 0.0
);

  logic [6:0] code;
  real        vdd;
  real        temp;
  real        iload;
  real        vref;
  real        vref_buf;
  integer     file;
  integer     fields;
  integer     point;
  integer     trim;
  string      path;

  maavr_model #(.V0(V0), .M(M), .MR(MR), .KM(KM), .KM1(KM1), .KR(KR), .E(E), .A1(A1), .A2(A2), .S(S), .VOS(VOS),
                .ROUT(ROUT)) model (
    .code     (code),
    .vdd      (vdd),
    .temp     (temp),
    .iload    (iload),
    .vref     (vref),
    .vref_buf (vref_buf)
  );

  // one line of code, supply, temperature and load for each point
  // The code is the 7-bit CODE as an integer, 64 and up in range 1.
  initial begin
    if (!$value$plusargs("points=%s", path))
      $fatal(1, "no +points file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    point = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f %f %f\n", trim, vdd, temp, iload);
      if (fields != 4)
        $fatal(1, "point %0d of %s is not code, supply, temperature and load", point, path);
      if (trim < 0 || trim > 127)
        $fatal(1, "point %0d has code %0d", point, trim);
      code = trim[6:0];
      #1;
      $display("model_point%0d = %.9f", point, vref);
      $display("model_buf_point%0d = %.9f", point, vref_buf);
      point++;
    end
    $fclose(file);
    $finish;
  end

endmodule
