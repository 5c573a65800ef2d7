`timescale 1ns / 1ps

module model_points;

  real vdd;
  real temp_c;
  logic en;
  logic [3:0] pins;
  real vref;
  real ibias;

  sbgr_model model (
    .vdd(vdd), .temp_c(temp_c), .en(en),
    .t3(pins[3]), .t2(pins[2]), .t1(pins[1]), .t0(pins[0]),
    .vref(vref), .ibias(ibias)
  );

  string points;
  integer fd;
  integer found;
  integer count;
  real temp_in;
  real vdd_in;
  integer code_in;

  // one line of temp_c, vdd and signed code per point, answered after the start-up
  initial begin
    if (!$value$plusargs("points=%s", points))
      $fatal(1, "model_points: no +points=FILE");
    fd = $fopen(points, "r");
    if (fd == 0)
      $fatal(1, "model_points: cannot open %s", points);

    vdd = 0.0;
    temp_c = 27.0;
    en = 1'b0;
    pins = 4'b1000;
    #1000;
    count = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f %f %d\n", temp_in, vdd_in, code_in);
      if (found != 3)
        $fatal(1, "model_points: unreadable point after %0d", count);
      if (code_in < -8 || code_in > 7)
        $fatal(1, "model_points: code %0d outside -8 to 7", code_in);

      // every point starts from off, so the start-up delay is part of each answer
      en = 1'b0;
      #1000;
      temp_c = temp_in;
      vdd = vdd_in;
      pins = code_in + 8;
      en = 1'b1;
      #(model.t_start * 1.0e3 + 1000.0);
      $display("point %0.3f %0.4f %0d %0.9e %0.9e", temp_c, vdd, code_in, vref, ibias);
      count = count + 1;
    end
    $fclose(fd);
    $display("points %0d", count);
    $finish;
  end

endmodule
