`timescale 1ns / 1ps

module onez_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real CONVERSION = 5 * PERIOD;
  localparam real EDGE = 1.0e-6;
  localparam real VTHP = 0.5625;
  localparam real VTHN = 0.4375;
  localparam real VREFP = 0.75;
  localparam real VCM = 0.5;
  localparam real VREFN = 0.25;
  localparam real DELTA = 1.0e-3;
  localparam int MAXIMUM = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = VCM;
  logic [9:0] dout;
  logic valid, sync;

  onez_adc_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;
  int checks = 0;

  function automatic void check(bit pass, string message);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endfunction

  // reference: a cyclic conversion with ideal stages and the weights summed directly
  function automatic int decide(real residue);
    return residue > VTHP ? 1 : residue > VTHN ? 0 : -1;
  endfunction

  function automatic real reference_voltage(int decision);
    return decision > 0 ? VREFP : decision == 0 ? VCM : VREFN;
  endfunction

  function automatic real residue_at(real level, int stage);
    real residue = level;
    for (int i = 1; i < stage; i++) residue = 2.0 * residue - reference_voltage(decide(residue));
    return residue;
  endfunction

  function automatic int reference_code(real level);
    int sum = 0;
    for (int i = 1; i <= 10; i++) sum += decide(residue_at(level, i)) * (1 << (10 - i));
    return (sum + 1024) / 2;
  endfunction

  // the code of an ideal converter, within 1 LSB of the reference
  function automatic real ideal_code(real level);
    real code = 2048.0 * (level - VREFN);
    return code < 0.0 ? 0.0 : code > 1023.0 ? 1023.0 : code;
  endfunction

  // an input whose residue at the given stage is threshold + offset. One of the three decisions
  // always inverts a stage; the order in which they are tried varies the path.
  function automatic real placed(int stage, real threshold, real offset);
    real residue = threshold + offset;
    real previous;
    bit found;
    for (int i = stage - 1; i >= 1; i--) begin
      found = 0;
      for (int k = 0; k < 3; k++) begin
        previous = (residue + reference_voltage((i + stage + k) % 3 - 1)) / 2.0;
        if (!found && decide(previous) == (i + stage + k) % 3 - 1) begin
          residue = previous;
          found = 1;
        end
      end
    end
    return residue;
  endfunction

  // decisions seen on each side of each threshold, stage by stage
  bit above_vthp[1:10], below_vthp[1:10], above_vthn[1:10], below_vthn[1:10];
  bit code_low, code_high;

  function automatic void record(real level);
    real residue;
    for (int i = 1; i <= 10; i++) begin
      residue = residue_at(level, i);
      if (residue > VTHP && residue - VTHP <= 2 * DELTA) above_vthp[i] = 1;
      if (residue <= VTHP && VTHP - residue <= 2 * DELTA) below_vthp[i] = 1;
      if (residue > VTHN && residue - VTHN <= 2 * DELTA) above_vthn[i] = 1;
      if (residue <= VTHN && VTHN - residue <= 2 * DELTA) below_vthn[i] = 1;
    end
  endfunction

  // the conversion that runs at time t, and the time since its h0 began
  real origin;
  bit running = 0;
  int planned;

  function automatic int conversion(real t);
    return int'($floor((t - origin + EDGE) / CONVERSION));
  endfunction

  function automatic real position(real t);
    return t - origin - CONVERSION * conversion(t);
  endfunction

  real plan[$];
  real sampled[MAXIMUM];
  bit have_sample[MAXIMUM], have_code[MAXIMUM], have_rise[MAXIMUM];
  real last_valid;

  // the bench moves vin to the next level at the fall of sync, as the channel multiplexer does
  int fall, rise, code, expected;

  always @(negedge sync) if (running) begin
    fall = conversion($realtime);
    check(position($realtime) >= 51.0 && position($realtime) <= 60.0,
          $sformatf("sync fell %0.3f ns into conversion %0d", position($realtime), fall));
    check(!have_sample[fall], $sformatf("sync fell twice in conversion %0d", fall));
    check(dut.mdac_a.sample == vin, $sformatf("sync fell before a fixed its sample in conversion %0d", fall));
    sampled[fall] = vin;
    have_sample[fall] = 1;
    if (fall + 1 < plan.size()) vin = plan[fall+1];
  end

  // sync rises in h9, where a starts to track vin; after a release it may rise in the first h0
  always @(posedge sync) if (running) begin
    rise = conversion($realtime);
    if (rise > 0 || position($realtime) >= 50.0) begin
      check(position($realtime) >= 450.0, $sformatf("sync rose %0.3f ns into conversion %0d", position($realtime), rise));
      check(!have_rise[rise], $sformatf("sync rose twice in conversion %0d", rise));
      have_rise[rise] = 1;
    end
  end

  // valid rises at the falling edge that starts h1 of the next conversion
  always @(posedge valid) begin
    code = conversion($realtime) - 1;
    last_valid = $realtime;
    check(running, "valid rose in reset or before the first conversion");
    if (running) begin
      check(position($realtime) > 50.0 - EDGE && position($realtime) < 50.0 + EDGE,
            $sformatf("valid rose %0.3f ns into conversion %0d", position($realtime), code + 1));
      check(code >= 0 && code < planned, $sformatf("valid for conversion %0d, outside the run", code));
      if (code >= 0 && code < planned) begin
        check(!have_code[code], $sformatf("two codes for conversion %0d", code));
        check(have_sample[code], $sformatf("conversion %0d has a code but no sample", code));
        have_code[code] = 1;
        #0.001;
        if (have_sample[code]) begin
          expected = reference_code(sampled[code]);
          check(dout === 10'(expected), $sformatf("%0.7f V: code %0d, reference %0d", sampled[code], dout, expected));
          check(expected - ideal_code(sampled[code]) <= 1.0 && ideal_code(sampled[code]) - expected <= 1.0,
                $sformatf("%0.7f V: reference %0d against the ideal %0.2f", sampled[code], expected, ideal_code(sampled[code])));
          if (dout === 10'(expected)) begin
            record(sampled[code]);
            if (expected == 0) code_low = 1;
            if (expected == 1023) code_high = 1;
          end
        end
      end
    end
  end

  always @(negedge valid) if (running && rst_n)
    check($realtime - last_valid > PERIOD - EDGE && $realtime - last_valid < PERIOD + EDGE,
          $sformatf("valid lasted %0.3f ns", $realtime - last_valid));

  always @(dout) if (running && rst_n)
    check(position($realtime) > 50.0 - EDGE && position($realtime) < 50.0 + EDGE,
          $sformatf("dout changed %0.3f ns into a conversion", position($realtime)));

  // rst_n is low on entry and released at the given time, then every level of the plan is converted
  task automatic run(input real start);
    for (int k = 0; k < MAXIMUM; k++) begin
      have_sample[k] = 0;
      have_code[k] = 0;
      have_rise[k] = 0;
    end
    planned = plan.size();
    vin = plan[0];
    #(start - $realtime);
    rst_n = 1'b1;
    @(posedge clk);
    origin = $realtime;
    running = 1;

    #(CONVERSION * planned + 2 * PERIOD);
    for (int k = 0; k < planned; k++) begin
      check(have_code[k], $sformatf("no code for conversion %0d", k));
      if (k + 1 < planned) check(have_rise[k], $sformatf("sync did not rise in h9 of conversion %0d", k));
    end
  endtask

  // reset some time into the conversion after the run, held for a while
  task automatic interrupt(input real into, input real hold);
    #(into - 2 * PERIOD);
    running = 0;
    rst_n = 1'b0;
    #1;
    check(valid === 1'b0 && dout === 10'd0, "valid or dout not cleared by reset");
    #(hold - 1);
  endtask

  int seed = 7;

  initial begin
    // ends of the range and of the accumulator
    plan = '{0.25, 0.75, 0.25 - DELTA, 0.75 + DELTA, 0.25 + 0.5 / 1024, 0.75 - 0.5 / 1024, 0.0, 1.0};

    // on the thresholds at the first stage, then either side of them at every stage
    plan.push_back(VTHP);
    plan.push_back(VTHN);
    plan.push_back(VCM);
    for (int stage = 1; stage <= 10; stage++) begin
      plan.push_back(placed(stage, VTHP, DELTA));
      plan.push_back(placed(stage, VTHP, -DELTA));
      plan.push_back(placed(stage, VTHN, DELTA));
      plan.push_back(placed(stage, VTHN, -DELTA));
    end

    // fixed-seed levels over the range
    repeat (24) plan.push_back(VREFN + (VREFP - VREFN) * $dist_uniform(seed, 0, 1000000) / 1.0e6);

    run(1030.0);

    // reset in h5 while a works, released while clk is high
    interrupt(267.0, 355.0);
    plan = '{0.3, 0.7, placed(4, VTHN, DELTA), 0.5};
    run($realtime);

    // reset in h4 while b works, released while clk is low
    interrupt(217.0, 340.0);
    plan = '{0.7, 0.3, placed(7, VTHP, -DELTA), 0.62};
    run($realtime);

    for (int i = 1; i <= 10; i++) begin
      check(above_vthp[i] && below_vthp[i], $sformatf("stage %0d was not decided on both sides of vthp", i));
      check(above_vthn[i] && below_vthn[i], $sformatf("stage %0d was not decided on both sides of vthn", i));
    end
    check(code_low && code_high, "codes 0 and 1023 were not both converted");

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
