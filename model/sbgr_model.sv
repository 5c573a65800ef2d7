// real-number model of the sbgr reference; its parameters come from a file named by
// +sbgr_params=FILE, written by the model bench from block simulations at one corner
`timescale 1ns / 1ps

module sbgr_model (
  input  real  vdd,
  input  real  temp_c,
  input  logic en,
  input  logic t3,
  input  logic t2,
  input  logic t1,
  input  logic t0,
  output real  vref,
  output real  ibias
);

  localparam real K_OVER_Q = 8.617333262e-5;
  localparam real ZERO_C = 273.15;

  // parameters, every one from the file
  real t_ref;        // K, where vbe0 and the tempcos are taken
  real vg0;          // V, extrapolated bandgap of the q1 unit
  real vbe0;         // V, q1 unit at its own current and t_ref
  real eta;          // curvature of the q1 unit's vbe
  real nf;           // emission coefficient of the vbe difference at t_ref
  real area_ratio;   // q2 units over q1 units
  real dvbe_1;       // V/K, departure of the vbe difference from nf vt ln(area_ratio)
  real dvbe_2;       // V/K^2
  real r_unit;       // Ohm, one rppd unit at t_ref
  real r_tc1;        // 1/K
  real r_tc2;        // 1/K^2
  real n_r1;         // units from va to vss
  real n_r0;         // units from vb to q2
  real n_r2;         // units from vref to vss at code 0
  real tap;          // divider tap as a share of va
  real offset;       // V, amplifier input offset ta - tb at t_ref
  real offset_tc;    // V/K
  real lambda_0;     // 1/V, pmos output conductance at t_ref
  real lambda_1;     // 1/V/K
  real v_bias_pin;   // V, the bias pin under its load at t_ref
  real v_bias_pin_tc; // V/K
  real vdd_ref;      // V, supply of the block simulations
  real line;         // V/V, from the whole circuit's line run
  real vdd_on;       // V, supply above which the reference runs
  real t_start;      // us, from the whole circuit's start-up run

  string path;
  integer fd;
  integer found;
  integer count;
  string name;
  real value;

  function automatic void set(string key, real x);
    if (key == "t_ref") t_ref = x;
    else if (key == "vg0") vg0 = x;
    else if (key == "vbe0") vbe0 = x;
    else if (key == "eta") eta = x;
    else if (key == "nf") nf = x;
    else if (key == "area_ratio") area_ratio = x;
    else if (key == "dvbe_1") dvbe_1 = x;
    else if (key == "dvbe_2") dvbe_2 = x;
    else if (key == "r_unit") r_unit = x;
    else if (key == "r_tc1") r_tc1 = x;
    else if (key == "r_tc2") r_tc2 = x;
    else if (key == "n_r1") n_r1 = x;
    else if (key == "n_r0") n_r0 = x;
    else if (key == "n_r2") n_r2 = x;
    else if (key == "tap") tap = x;
    else if (key == "offset") offset = x;
    else if (key == "offset_tc") offset_tc = x;
    else if (key == "lambda_0") lambda_0 = x;
    else if (key == "lambda_1") lambda_1 = x;
    else if (key == "v_bias_pin") v_bias_pin = x;
    else if (key == "v_bias_pin_tc") v_bias_pin_tc = x;
    else if (key == "vdd_ref") vdd_ref = x;
    else if (key == "line") line = x;
    else if (key == "vdd_on") vdd_on = x;
    else if (key == "t_start") t_start = x;
    else $fatal(1, "sbgr_model: unknown parameter %s", key);
  endfunction

  // read the parameter file
  logic loaded = 1'b0;

  initial begin
    if (!$value$plusargs("sbgr_params=%s", path))
      $fatal(1, "sbgr_model: no +sbgr_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sbgr_model: cannot open %s", path);
    count = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %f\n", name, value);
      if (found == 2) begin
        set(name, value);
        count = count + 1;
      end else if (found != -1)
        $fatal(1, "sbgr_model: unreadable line in %s after %0d parameters", path, count);
    end
    $fclose(fd);
    if (count != 25)
      $fatal(1, "sbgr_model: %s holds %0d parameters, not 25", path, count);
    loaded = 1'b1;
  end

  // signed trim code from the offset-binary pins
  function automatic integer code(input logic p3, p2, p1, p0);
    return 8 * p3 + 4 * p2 + 2 * p1 + p0 - 8;
  endfunction

  // start-up: zero until en and the supply have both been good for t_start
  logic good;
  logic running = 1'b0;

  assign good = (en === 1'b1) && (vdd >= vdd_on);

  always begin
    running = 1'b0;
    wait (loaded && good);
    fork
      #(t_start * 1.0e3);
      wait (!good);
    join_any
    disable fork;
    if (good) begin
      running = 1'b1;
      wait (!good);
    end
  end

  // core equations
  real t;
  real vt;
  real vbe1;
  real dvbe;
  real r;
  real ptat;
  real delta;
  real current;
  real lambda;
  real vref0;
  real trim;

  always @* begin
    t = temp_c + ZERO_C;
    vt = K_OVER_Q * t;
    vbe1 = vg0 - (vg0 - vbe0) * t / t_ref - eta * vt * $ln(t / t_ref);
    dvbe = nf * vt * $ln(area_ratio) + dvbe_1 * (t - t_ref) + dvbe_2 * (t - t_ref) ** 2;
    r = r_unit * (1.0 + r_tc1 * (t - t_ref) + r_tc2 * (t - t_ref) ** 2);

    // each core branch: the va divider plus the ptat current through r0
    ptat = dvbe / (n_r0 * r);
    current = vbe1 / (n_r1 * r) + ptat;

    // the amplifier's offset holds vb delta below va; the vb branch then carries delta/r1
    // more, and its larger current takes nf vt delta/(r1 ptat) off the vbe difference
    delta = (offset + offset_tc * (t - t_ref)) / tap;
    current = current - delta * (1.0 / (n_r0 * r) + 1.0 / (n_r1 * r)
                                 + nf * vt / (n_r0 * r * n_r1 * r * ptat));

    // mp3 sits at vref and mp1 at va = vbe1, so vref = i r2 (1 + lambda (vref - vbe1))
    lambda = lambda_0 + lambda_1 * (t - t_ref);
    vref0 = current * n_r2 * r * (1.0 - lambda * vbe1) / (1.0 - lambda * current * n_r2 * r);
    vref0 = vref0 + line * (vdd - vdd_ref);

    trim = (n_r2 + code(t3, t2, t1, t0)) / n_r2;

    if (running && (^{t3, t2, t1, t0} !== 1'bx)) begin
      vref = vref0 * trim;
      ibias = current * (1.0 + lambda * (v_bias_pin + v_bias_pin_tc * (t - t_ref) - vbe1));
    end else begin
      vref = 0.0;
      ibias = 0.0;
    end
  end

endmodule
