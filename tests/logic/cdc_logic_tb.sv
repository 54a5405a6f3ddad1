// Self-checking testbench of cdc_counter on the real-number model of both rings.
`timescale 1ns / 1ps

`ifndef CDC_MODEL_PARAMS
`define CDC_MODEL_PARAMS "params_typ.svh"
`endif

module cdc_logic_tb;

  `include `CDC_MODEL_PARAMS

  localparam int  GATE_CYCLES   = 128;
  localparam int  MID_CODE      = 16;
  localparam real LN3           = 1.0986122886681098;
  localparam real READ_DELAY    = 20.0;     // ns after done rises
  localparam real DONE_LIMIT    = 20.0e6;   // ns, beyond the watchdog at code 31
  localparam real RELEASE_LIMIT = 200.0e3;  // three sensor cycles at 10 pF and more
  localparam real OFF_TIME      = 5000.0;
  localparam real STOPPED       = 1.0e-6;   // F, first edge 0.87 s out
  localparam int  AVERAGED      = 16;

  logic        rst_n;
  logic        en;
  logic        start;
  logic [4:0]  trim;
  real         csens;
  logic        clk_sns;
  logic        clk_ref;
  logic [10:0] code;
  logic        done;
  logic        overflow;

  cdc_core_model #(
      .R_EFF         (R_EFF),
      .C_OFFSET_SNS  (C_OFFSET_SNS),
      .C_OFFSET_REF  (C_OFFSET_REF),
      .C_CELL        (C_CELL),
      .C_DX_WIRING   (C_DX_WIRING),
      .C_XG_WIRING   (C_XG_WIRING),
      .C_PLATE_X     (C_PLATE_X),
      .C_PLATE_DRV   (C_PLATE_DRV),
      .C_PLATE_GROUND(C_PLATE_GROUND)
  ) core (
      .en     (en),
      .trim   (trim),
      .csens  (csens),
      .clk_sns(clk_sns),
      .clk_ref(clk_ref)
  );

  cdc_counter counter (
      .clk_ref (clk_ref),
      .clk_sns (clk_sns),
      .rst_n   (rst_n),
      .en      (en),
      .start   (start),
      .code    (code),
      .done    (done),
      .overflow(overflow)
  );

  // BOOKKEEPING
  int checks       = 0;
  int failures     = 0;
  int unknown_bits = 0;
  int done_rises   = 0;

  always @(posedge done) done_rises++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic check_known(input string what);
    int count;
    count = 0;
    foreach (code[i]) if (code[i] === 1'bx || code[i] === 1'bz) count++;
    if (done === 1'bx || done === 1'bz) count++;
    if (overflow === 1'bx || overflow === 1'bz) count++;
    unknown_bits += count;
    check(count == 0, $sformatf("%s: %0d unknown output bits (code %b, done %b, overflow %b)",
                                what, count, code, done, overflow));
  endtask

  task automatic check_cleared(input string what);
    check(code === 11'd0 && done === 1'b0 && overflow === 1'b0,
          $sformatf("%s: code %0d, done %b, overflow %b, expected all cleared",
                    what, code, done, overflow));
  endtask

  // RING MONITORS
  // Rising edges of each ring since en last rose, so that every expected code
  // comes from the model's own clocks.
  int  sns_edges = 0;
  int  ref_edges = 0;
  real sns_first;
  real sns_last;
  real ref_first;
  real ref_last;

  always @(posedge en) begin
    sns_edges = 0;
    ref_edges = 0;
  end

  always @(posedge clk_sns) begin
    if (sns_edges == 0) sns_first = $realtime;
    sns_last = $realtime;
    sns_edges++;
  end

  always @(posedge clk_ref) begin
    if (ref_edges == 0) ref_first = $realtime;
    ref_last = $realtime;
    ref_edges++;
  end

  function automatic real sensor_period();
    return sns_edges < 2 ? 0.0 : (sns_last - sns_first) / (sns_edges - 1);
  endfunction

  function automatic real reference_period();
    return ref_edges < 2 ? 0.0 : (ref_last - ref_first) / (ref_edges - 1);
  endfunction

  // 128 f_ref/f_sns
  function automatic real ideal_code();
    if (sensor_period() <= 0.0 || reference_period() <= 0.0) return -1.0;
    return GATE_CYCLES * sensor_period() / reference_period();
  endfunction

  // MODEL AGAINST ITS EQUATION
  // Each half period must be r_eff (C_ring + c_offset) ln 3 for the present csens and trim.
  function automatic real sensor_equation();
    return 2.0e9 * R_EFF * (csens + C_OFFSET_SNS) * LN3;
  endfunction

  function automatic real reference_equation();
    return 2.0e9 * R_EFF * (core.reference_capacitance(trim) + C_OFFSET_REF) * LN3;
  endfunction

  task automatic check_equation(input string label);
    real sensor;
    real reference;
    sensor    = sensor_equation();
    reference = reference_equation();
    check(sns_edges >= 2 && ref_edges >= 2
          && sensor_period() > sensor * (1.0 - 1e-6) && sensor_period() < sensor * (1.0 + 1e-6)
          && reference_period() > reference * (1.0 - 1e-6)
          && reference_period() < reference * (1.0 + 1e-6),
          $sformatf("%s: ring periods %.4f and %.4f ns, the equation gives %.4f and %.4f ns",
                    label, sensor_period(), reference_period(), sensor, reference));
  endtask

  // HOST
  task automatic wait_done(input logic level, input real limit, output bit seen);
    fork : waiting
      begin
        wait (done === level);
        disable waiting;
      end
      begin
        #(limit);
        disable waiting;
      end
    join
    seen = (done === level);
  endtask

  task automatic rings_on(input real sensor, input logic [4:0] trim_code);
    csens = sensor;
    trim  = trim_code;
    en    = 1'b1;
  endtask

  task automatic rings_off();
    en = 1'b0;
    #(OFF_TIME);
  endtask

  // One four-phase conversion: start rises, code is read a short time after done
  // rises, start falls, and the task returns as done falls.
  task automatic convert(input string label, output logic [10:0] result, output logic flag);
    bit finished;
    bit released;

    start = 1'b1;
    wait_done(1'b1, DONE_LIMIT, finished);
    check(finished, $sformatf("%s: done never rose", label));
    #(READ_DELAY);
    result = code;
    flag   = overflow;

    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, released);
    check(released, $sformatf("%s: done did not fall after start fell", label));
    check(code === result, $sformatf("%s: code changed from %0d to %0d as done fell", label, result, code));
  endtask

  task automatic check_code(input string label, input logic [10:0] result, input logic flag);
    real ideal;
    ideal = ideal_code();
    $display("%-44s code %4d, ideal %9.3f", label, result, ideal);
    check(flag === 1'b0, $sformatf("%s: overflow %b", label, flag));
    check(!$isunknown(result) && ideal > 0.0
          && real'(result) >= ideal - 1.0 && real'(result) <= ideal + 1.0,
          $sformatf("%s: code %0d, expected %.3f within one count", label, result, ideal));
  endtask

  task automatic conversion_at(input real sensor, input logic [4:0] trim_code);
    string       label;
    logic [10:0] result;
    logic        flag;
    label = $sformatf("%.1f pF at trim code %0d", sensor * 1e12, trim_code);
    rings_on(sensor, trim_code);
    convert(label, result, flag);
    check_code(label, result, flag);
    check_equation(label);
    rings_off();
  endtask

  // Mean of AVERAGED conversions back to back with en high
  task automatic averaged(input string label, input bit checked, output real mean);
    logic [10:0] result;
    logic        flag;
    real         total;
    total = 0.0;
    for (int n = 0; n < AVERAGED; n++) begin
      string name;
      name = $sformatf("%s, conversion %0d", label, n);
      convert(name, result, flag);
      if (checked) check_code(name, result, flag);
      total += real'(result);
    end
    mean = total / AVERAGED;
  endtask

  task automatic expect_overflow(input string label, input logic [10:0] result, input logic flag);
    check(flag === 1'b1 && result === 11'd2047,
          $sformatf("%s: code %0d, overflow %b, expected 2047 and overflow", label, result, flag));
  endtask

  // TESTS
  real sensors[5] = '{1.0e-12, 2.5e-12, 4.0e-12, 7.0e-12, 10.0e-12};

  initial begin
    logic [10:0] result;
    logic        flag;
    bit          seen;
    int          rises;
    int          missed;
    real         mean;
    real         worst;
    real         began;

    // RESET
    // A declaration initialiser makes no edge, so reset is asserted by a
    // statement after time zero, as a power-on reset would be.
    #(1.0);
    rst_n = 1'b0;
    en    = 1'b0;
    start = 1'b0;
    trim  = 5'(MID_CODE);
    csens = 4.0e-12;
    #(200.0);
    check_known("in reset");
    check_cleared("in reset");
    rst_n = 1'b1;
    #(200.0);
    check_known("after reset release");
    check_cleared("after reset release");
    rings_on(4.0e-12, 5'(MID_CODE));
    #(50000.0);
    check_known("rings running after reset");
    check_cleared("rings running after reset");
    rings_off();

    // CODES OVER THE SENSOR RANGE
    foreach (sensors[i]) conversion_at(sensors[i], 5'(MID_CODE));

    // TRIM ENDS
    for (int end_code = 0; end_code <= 31; end_code += 31) begin
      conversion_at(1.0e-12, 5'(end_code));
      conversion_at(4.0e-12, 5'(end_code));
      conversion_at(10.0e-12, 5'(end_code));
    end

    // SHORTEST START LOW
    // start rises again in the time step in which done falls.
    for (int run = 0; run < 2; run++) begin
      real sensor;
      sensor = run == 0 ? 1.0e-12 : 10.0e-12;
      rings_on(sensor, 5'(MID_CODE));
      for (int n = 0; n < 4; n++) begin
        string label;
        label = $sformatf("%.1f pF back to back, conversion %0d", sensor * 1e12, n);
        convert(label, result, flag);
        check_code(label, result, flag);
      end
      rings_off();
    end

    // AVERAGE AT THE TRIM POINT
    // Back to back with en high each gate opens on the edge that closed the one
    // before, so the mean of the codes is one long count. The product trim takes
    // such means, and its search takes the first reading here, at mid-code.
    rings_on(4.0e-12, 5'(MID_CODE));
    averaged("4.0 pF averaged", 1'b1, mean);
    $display("mean of %0d conversions %.4f, ideal %.4f", AVERAGED, mean, ideal_code());
    check(mean >= ideal_code() - 0.1 && mean <= ideal_code() + 0.1,
          $sformatf("mean of %0d conversions %.4f, expected %.4f within 0.1 count",
                    AVERAGED, mean, ideal_code()));
    rings_off();

    // AVERAGE OVER THE TRIM RANGE
    // Reported and not checked. Gates of a fixed length whose sensor cycles times
    // f_ref/f_sns lie near an integer would leave the phase in place here.
    missed = 0;
    worst  = 0.0;
    for (int trim_code = 0; trim_code <= 31; trim_code++) begin
      rings_on(4.0e-12, 5'(trim_code));
      averaged($sformatf("4.0 pF averaged at trim code %0d", trim_code), 1'b0, mean);
      $display("4.0 pF at trim code %2d: mean of %0d conversions off by %+.4f",
               trim_code, AVERAGED, mean - ideal_code());
      if (mean - ideal_code() > 0.1 || ideal_code() - mean > 0.1) missed++;
      if (mean - ideal_code() > worst) worst = mean - ideal_code();
      if (ideal_code() - mean > worst) worst = ideal_code() - mean;
      rings_off();
    end

    // EN LOW MID-GATE, START LOWERED
    rings_on(10.0e-12, 5'(MID_CODE));
    start = 1'b1;
    wait (counter.gate === 1'b1);
    #(40 * sensor_period());
    en = 1'b0;
    #(1.0);
    check_cleared("en low mid-gate");
    check(counter.gate === 1'b0, "en low mid-gate: gate still open");
    start = 1'b0;
    #(OFF_TIME);
    rises = done_rises;
    rings_on(10.0e-12, 5'(MID_CODE));
    #(200 * sensor_equation());
    check(done_rises == rises && done === 1'b0,
          $sformatf("en low mid-gate: done rose %0d times with start low after en rose",
                    done_rises - rises));
    convert("after en low mid-gate", result, flag);
    check_code("after en low mid-gate", result, flag);
    rings_off();

    // EN LOW MID-GATE, START HELD
    // The conversion begins again from en, so done must wait for a whole gate.
    rings_on(10.0e-12, 5'(MID_CODE));
    start = 1'b1;
    wait (counter.gate === 1'b1);
    #(40 * sensor_period());
    en = 1'b0;
    #(1.0);
    check_cleared("en low mid-gate, start held");
    #(OFF_TIME);
    rings_on(10.0e-12, 5'(MID_CODE));
    began = $realtime;
    wait_done(1'b1, DONE_LIMIT, seen);
    check(seen, "en low mid-gate, start held: done never rose");
    check($realtime - began > (GATE_CYCLES + 20) * sensor_period(),
          $sformatf("en low mid-gate, start held: done %.1f us after en rose, before a whole gate",
                    ($realtime - began) / 1000.0));
    #(READ_DELAY);
    result = code;
    flag   = overflow;
    check_code("after en low mid-gate, start held", result, flag);
    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, seen);
    check(seen, "en low mid-gate, start held: done did not fall after start fell");
    rings_off();

    // SENSOR RING STOPPED
    rings_on(STOPPED, 5'(MID_CODE));
    convert("sensor ring stopped", result, flag);
    expect_overflow("sensor ring stopped", result, flag);
    rings_off();

    // A sensor ring that stops mid-gate holds its gate open. done falls with
    // start and the result stays, and a new request reports the stopped ring.
    rings_on(4.0e-12, 5'(MID_CODE));
    start = 1'b1;
    wait (counter.gate === 1'b1);
    #(40 * sensor_period());
    csens = STOPPED;
    wait_done(1'b1, DONE_LIMIT, seen);
    check(seen, "sensor ring stopped mid-gate: done never rose");
    #(READ_DELAY);
    expect_overflow("sensor ring stopped mid-gate", code, overflow);
    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, seen);
    check(seen && overflow === 1'b1 && code === 11'd2047,
          "sensor ring stopped mid-gate: done did not fall, or the result was not held, after start fell");
    start = 1'b1;
    wait_done(1'b1, DONE_LIMIT, seen);
    #(READ_DELAY);
    check(seen && overflow === 1'b1 && code === 11'd2047,
          "sensor ring stopped mid-gate: a new request did not report the stopped ring");
    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, seen);
    en = 1'b0;
    #(1.0);
    check_cleared("sensor ring stopped mid-gate, en low");
    #(OFF_TIME);
    conversion_at(4.0e-12, 5'(MID_CODE));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_bits);
    $display("averaged_codes_missed = %0d", missed);
    $display("averaged_worst_counts = %.4f", worst);
    $finish;
  end

  // SIMULATION LIMIT
  initial begin
    #(5.0e9);
    $display("FAIL: simulation limit reached");
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
