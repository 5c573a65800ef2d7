`timescale 1ns / 1ps

module sbgr_trim_tb;

  localparam real PERIOD = 20.0;
  localparam real N_R2 = 125.0;
  localparam real TOLERANCE = 1.0e-6;
  localparam real WATCHDOG = 1.0e6;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic [3:0] trim_in = 4'd0;
  logic en = 1'b1;
  logic t3, t2, t1, t0;
  real vdd = 1.2;
  real temp_c = 27.0;
  real vref;
  real ibias;

  wire [3:0] pins = {t3, t2, t1, t0};

  sbgr_trim trim (
    .clk(clk), .rst_n(rst_n), .load(load), .trim_in(trim_in),
    .t3(t3), .t2(t2), .t1(t1), .t0(t0)
  );

  sbgr_model model (
    .vdd(vdd), .temp_c(temp_c), .en(en),
    .t3(t3), .t2(t2), .t1(t1), .t0(t0),
    .vref(vref), .ibias(ibias)
  );

  always #(PERIOD / 2) clk = ~clk;

  // tally
  int checks = 0;
  int failures = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("fail at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit close(input real value, input real target);
    return (value - target) < TOLERANCE && (target - value) < TOLERANCE;
  endfunction

  function automatic real expected(input int code);
    return model.vref0 * (N_R2 + code) / N_R2;
  endfunction

  // edges and pin changes
  realtime edge_time = -1.0;
  int posedges = 0;
  int stray = 0;
  bit watch_vref = 1'b0;
  int pin_changes [4] = '{0, 0, 0, 0};
  realtime pin_times [4];

  always @(posedge clk) begin
    edge_time = $realtime;
    posedges++;
  end

  always @(negedge rst_n)
    edge_time = $realtime;

  always @(t0) begin pin_changes[0]++; pin_times[0] = $realtime; end
  always @(t1) begin pin_changes[1]++; pin_times[1] = $realtime; end
  always @(t2) begin pin_changes[2]++; pin_times[2] = $realtime; end
  always @(t3) begin pin_changes[3]++; pin_times[3] = $realtime; end

  always @(pins)
    if ($realtime != edge_time) begin
      stray++;
      $display("fail at %0.3f ns: pins moved to %b away from a clock or reset edge", $realtime, pins);
    end

  always @(vref)
    if (watch_vref && $realtime != edge_time) begin
      stray++;
      $display("fail at %0.3f ns: vref moved to %.9f V away from a clock or reset edge", $realtime, vref);
    end

  // one load, checked for the pins that move and the edge they move on
  task automatic load_code(input int code);
    logic [3:0] old_pins;
    logic [3:0] new_pins;
    realtime loaded;
    bit clean;

    @(negedge clk);
    old_pins = pins;
    new_pins = 4'(code + 8);
    trim_in = 4'(code);
    load = 1'b1;
    for (int i = 0; i < 4; i++) pin_changes[i] = 0;
    @(posedge clk);
    loaded = $realtime;
    @(negedge clk);
    load = 1'b0;

    clean = 1'b1;
    for (int i = 0; i < 4; i++)
      if (old_pins[i] !== new_pins[i])
        clean &= pin_changes[i] == 1 && pin_times[i] == loaded;
      else
        clean &= pin_changes[i] == 0;
    check(clean, $sformatf("code %0d: pins %b to %b did not move together on the edge at %0.3f ns",
                           code, old_pins, new_pins, loaded));
    check(pins === new_pins, $sformatf("code %0d: pins %b, expected %b", code, pins, new_pins));
    check(close(vref, expected(code)),
          $sformatf("code %0d: vref %.9f V, expected %.9f V", code, vref, expected(code)));
  endtask

  // codes in a fixed unsorted order; 7 to -8 and -1 to 0 move all four pins
  int order [16] = '{3, -6, 7, -8, 2, -1, 0, -4, 5, -2, 6, -7, 1, -3, 4, -5};
  real collected [16];
  real start_us;
  realtime enabled;
  int edges;
  logic [3:0] held;
  real held_vref;

  initial begin
    for (int i = 0; i < 16; i++) collected[i] = -1.0;
    #1;
    start_us = model.t_start;
    if (!(start_us * 1.0e3 > 10 * PERIOD))
      $fatal(1, "sbgr_trim_tb: t_start of %g us is too short for the power-on checks", start_us);

    // power-on reset
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    #(start_us * 1.0e3 - 2.0 - $realtime);
    check(vref == 0.0, $sformatf("power-on: vref %.9f V 2 ns before the start-up delay", vref));
    #3.0;
    check(pins === 4'b1000, $sformatf("reset: pins %b, expected 1000", pins));
    check(vref > 0.0 && close(vref, model.vref0),
          $sformatf("reset: vref %.9f V, expected the code 0 value %.9f V", vref, model.vref0));

    // every code
    watch_vref = 1'b1;
    foreach (order[i]) begin
      load_code(order[i]);
      collected[order[i] + 8] = vref;
    end
    for (int code = -7; code <= 7; code++)
      check(collected[code + 8] > collected[code + 7],
            $sformatf("vref not rising from code %0d (%.9f V) to %0d (%.9f V)",
                      code - 1, collected[code + 7], code, collected[code + 8]));

    // hold with load low
    load_code(-3);
    held = pins;
    held_vref = vref;
    foreach (order[i]) begin
      @(negedge clk);
      trim_in = 4'(order[i]);
      @(negedge clk);
      check(pins === held && vref == held_vref,
            $sformatf("hold: trim_in %b with load low moved pins %b to %b, vref %.9f to %.9f V",
                      trim_in, held, pins, held_vref, vref));
    end
    watch_vref = 1'b0;

    // en low and back
    load_code(6);
    @(negedge clk);
    en = 1'b0;
    #1.0;
    check(vref == 0.0, $sformatf("en low: vref %.9f V", vref));
    check(ibias == 0.0, $sformatf("en low: ibias %g A", ibias));
    #2000.0;
    en = 1'b1;
    enabled = $realtime;
    #1.0;
    check(vref == 0.0, $sformatf("en high: vref %.9f V at once", vref));
    #(enabled + start_us * 500.0 - $realtime);
    check(vref == 0.0, $sformatf("en high: vref %.9f V after half the start-up delay", vref));
    #(enabled + start_us * 1.0e3 - 1.0 - $realtime);
    check(vref == 0.0, $sformatf("en high: vref %.9f V 1 ns before the start-up delay", vref));
    #2.0;
    check(vref > 0.0 && close(vref, expected(6)),
          $sformatf("en high: vref %.9f V 1 ns after the start-up delay, expected %.9f V", vref, expected(6)));

    // reset in mid-run, between clock edges
    load_code(5);
    @(posedge clk);
    #(PERIOD / 4);
    edges = posedges;
    rst_n = 1'b0;
    #1.0;
    check(posedges == edges && pins === 4'b1000,
          $sformatf("reset in mid-run: pins %b and %0d clock edges 1 ns after rst_n fell, expected 1000 and none",
                    pins, posedges - edges));
    check(close(vref, model.vref0),
          $sformatf("reset in mid-run: vref %.9f V, expected %.9f V", vref, model.vref0));
    trim_in = 4'd5;
    load = 1'b1;
    repeat (3) @(negedge clk);
    check(pins === 4'b1000, $sformatf("reset held: pins %b with load high, expected 1000", pins));
    load = 1'b0;
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(pins === 4'b1000, $sformatf("after reset: pins %b, expected 1000", pins));

    check(stray == 0, $sformatf("%0d pin or vref changes away from a clock or reset edge", stray));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench stops here and prints no count
  initial begin
    #(WATCHDOG);
    $fatal(1, "sbgr_trim_tb: watchdog at %0.0f ns", $realtime);
  end

endmodule
