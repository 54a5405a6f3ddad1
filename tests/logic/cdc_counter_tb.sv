// Self-checking testbench of cdc_counter with ring-like clocks.
`timescale 1ns / 1ps

module cdc_counter_tb;

  // RING PERIODS
  localparam real REF_PERIOD     = 450.0;   // ns, reference ring at 2.0 pF
  localparam real SNS_1PF        = 227.0;
  localparam real SNS_4PF        = 910.0;
  localparam real SNS_10PF       = 2270.0;
  localparam real SNS_40PF       = 9080.0;  // count beyond full scale
  localparam int  STARTUP_CYCLES = 20;      // slow periods after a ring starts
  localparam real DONE_LIMIT     = 1.5e6;   // ns, longer than the watchdog
  localparam real RELEASE_LIMIT  = 2.0e4;

  logic        clk_ref = 1'b0;
  logic        clk_sns = 1'b0;
  logic        rst_n;
  logic        en;
  logic        start   = 1'b0;
  logic [10:0] code;
  logic        done;
  logic        overflow;

  cdc_counter dut (.*);

  // BOOKKEEPING
  int passed       = 0;
  int failed       = 0;
  int unknown_bits = 0;
  int seed         = 7;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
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

  // RING MODELS
  // Each ring runs while en is high, begins after its own delay and starts
  // slow, so a gate opened before the warm-up ends would read a wrong code.
  real ref_period = REF_PERIOD;
  real sns_period = SNS_4PF;
  real ref_delay  = 0.0;
  real sns_delay  = 0.0;
  bit  sns_dead   = 1'b0;

  function automatic real stretch(input int cycle);
    return cycle < STARTUP_CYCLES ? 1.5 : 1.0;
  endfunction

  // A stopped ring holds its clock at the level it had.
  always begin
    wait (en);
    #(ref_delay);
    for (int half = 0; en; half++) begin
      #(ref_period * stretch(half / 2) / 2.0);
      if (en) clk_ref = ~clk_ref;
    end
  end

  always begin
    wait (en && !sns_dead);
    #(sns_delay);
    for (int half = 0; en && !sns_dead; half++) begin
      #(sns_period * stretch(half / 2) / 2.0);
      if (en && !sns_dead) clk_sns = ~clk_sns;
    end
  end

  // HOST
  task wait_done(input logic level, input real limit, output bit seen);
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

  function automatic real phase(input real period);
    return period * real'($dist_uniform(seed, 0, 999)) / 1000.0;
  endfunction

  task automatic rings_off();
    en = 1'b0;
    #(5000.0);
  endtask

  task automatic rings_on(input real sensor, input real ref_wait, input real sns_wait);
    sns_period = sensor;
    ref_delay  = ref_wait + phase(REF_PERIOD);
    sns_delay  = sns_wait + phase(sensor);
    en = 1'b1;
  endtask

  function automatic bit code_ok(input logic [10:0] value, input real sensor);
    real ideal;
    ideal = 128.0 * sensor / REF_PERIOD;
    return !$isunknown(value) && real'(value) >= ideal - 1.0 && real'(value) <= ideal + 1.0;
  endfunction

  // One conversion: raise start, read the result, then lower start until done falls.
  task automatic convert(input string label, input real sensor, input bit overflow_expected,
                         input real release_limit = RELEASE_LIMIT);
    bit          finished;
    bit          released;
    logic [10:0] result;

    start = 1'b1;
    wait_done(1'b1, DONE_LIMIT, finished);
    check(finished, $sformatf("%s: done never rose", label));
    result = code;
    if (overflow_expected) begin
      check(overflow === 1'b1 && code === 11'd2047,
            $sformatf("%s: code %0d, overflow %b, expected 2047 and overflow", label, code, overflow));
    end else begin
      check(overflow === 1'b0, $sformatf("%s: false overflow", label));
      check(code_ok(code, sensor),
            $sformatf("%s: code %0d, expected %.2f within 1", label, code, 128.0 * sensor / REF_PERIOD));
    end

    start = 1'b0;
    wait_done(1'b0, release_limit, released);
    check(released, $sformatf("%s: done did not fall after start fell", label));
    check(code === result, $sformatf("%s: code changed from %0d to %0d after done fell", label, result, code));
  endtask

  // TESTS
  initial begin
    bit seen;

    // RESET
    // A declaration initialiser makes no edge, so reset is asserted by a
    // statement after time zero, as a power-on reset would be.
    #(1.0);
    rst_n = 1'b0;
    en    = 1'b0;
    #(200.0);
    check_known("in reset");
    check_cleared("in reset");
    rst_n = 1'b1;
    #(200.0);
    check_known("after reset release");
    check_cleared("after reset release");
    rings_on(SNS_4PF, 0.0, 0.0);
    #(20000.0);
    check_known("rings running after reset");
    check_cleared("rings running after reset");
    rings_off();

    // RATIO
    for (int trial = 0; trial < 9; trial++) begin
      real sensor;
      sensor = (trial % 3 == 0) ? SNS_1PF : (trial % 3 == 1) ? SNS_4PF : SNS_10PF;
      rings_on(sensor, 0.0, 0.0);
      #(phase(50000.0));
      convert($sformatf("ratio %.0f ns trial %0d", sensor, trial / 3), sensor, 1'b0);
      rings_off();
    end

    // SENSOR RING STOPPED
    for (int level = 0; level < 2; level++) begin
      sns_dead = 1'b1;
      clk_sns  = level[0];
      rings_on(SNS_4PF, 0.0, 0.0);
      #(10000.0);
      convert($sformatf("clk_sns held at %0d", level), SNS_4PF, 1'b1);
      rings_off();
      sns_dead = 1'b0;
      clk_sns  = 1'b0;
    end

    rings_on(SNS_4PF, 0.0, 0.0);
    #(30000.0);
    start = 1'b1;
    wait (dut.gate);
    #(40 * SNS_4PF);
    sns_dead = 1'b1;
    wait_done(1'b1, DONE_LIMIT, seen);
    check(seen, "clk_sns stopped mid-gate: done never rose");
    check(overflow === 1'b1 && code === 11'd2047,
          $sformatf("clk_sns stopped mid-gate: code %0d, overflow %b", code, overflow));
    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, seen);
    check(seen && overflow === 1'b1 && code === 11'd2047,
          "clk_sns stopped mid-gate: done did not fall, or the result was not held, after start fell");
    start = 1'b1;
    wait_done(1'b1, DONE_LIMIT, seen);
    check(seen && overflow === 1'b1 && code === 11'd2047,
          "clk_sns stopped mid-gate: a new request did not report the stopped ring");
    start = 1'b0;
    wait_done(1'b0, RELEASE_LIMIT, seen);
    en = 1'b0;
    #(1.0);
    check_cleared("clk_sns stopped mid-gate, en low");
    #(5000.0);
    sns_dead = 1'b0;
    rings_on(SNS_4PF, 0.0, 0.0);
    convert("after stopped sensor ring", SNS_4PF, 1'b0);
    rings_off();

    // The gate that overflowed gives no count when it closes, so the next
    // conversion reads a whole gate of the new sensor.
    rings_on(SNS_40PF, 0.0, 0.0);
    convert("count beyond full scale", SNS_40PF, 1'b1, 140 * SNS_40PF);
    sns_period = SNS_1PF;
    convert("after full-scale count", SNS_1PF, 1'b0);
    rings_off();

    // BACK-TO-BACK CONVERSIONS
    for (int run = 0; run < 2; run++) begin
      real sensor;
      bit  finished;
      sensor = run == 0 ? SNS_1PF : SNS_10PF;
      rings_on(sensor, 0.0, 0.0);
      start = 1'b1;
      for (int n = 0; n < 5; n++) begin
        string label;
        label = $sformatf("back-to-back %.0f ns conversion %0d", sensor, n);
        wait_done(1'b1, DONE_LIMIT, finished);
        check(finished, $sformatf("%s: done never rose", label));
        check(overflow === 1'b0, $sformatf("%s: false overflow", label));
        check(code_ok(code, sensor),
              $sformatf("%s: code %0d, expected %.2f within 1", label, code, 128.0 * sensor / REF_PERIOD));
        start = 1'b0;
        wait_done(1'b0, RELEASE_LIMIT, finished);
        check(finished, $sformatf("%s: done did not fall after start fell", label));
        start = 1'b1;
      end
      start = 1'b0;
      rings_off();
    end

    // START HIGH WHEN EN RISES
    for (int trial = 0; trial < 8; trial++) begin
      real sensor;
      real ref_wait;
      real sns_wait;
      sensor   = trial % 2 == 0 ? SNS_1PF : SNS_10PF;
      ref_wait = (trial / 2 == 1 || trial / 2 == 3) ? 12 * REF_PERIOD : 0.0;
      sns_wait = (trial / 2 == 2 || trial / 2 == 3) ? 7 * sensor : 0.0;
      start = 1'b1;
      #(1000.0);
      rings_on(sensor, ref_wait, sns_wait);
      convert($sformatf("start before en, %.0f ns, rings delayed %.0f and %.0f ns",
                        sensor, ref_wait, sns_wait), sensor, 1'b0);
      rings_off();
    end

    // EN LOW MID-CONVERSION
    rings_on(SNS_10PF, 0.0, 0.0);
    start = 1'b1;
    wait (dut.counting);
    #(50 * SNS_10PF);
    en = 1'b0;
    #(1.0);
    check_cleared("en low while counting");
    #(5000.0);
    rings_on(SNS_10PF, 0.0, 0.0);
    convert("after en low while counting", SNS_10PF, 1'b0);
    start = 1'b1;
    wait_done(1'b1, DONE_LIMIT, seen);
    check(seen && code !== 11'd0, "second conversion before en low did not complete");
    en = 1'b0;
    #(1.0);
    check_cleared("en low while done");
    start = 1'b0;
    #(5000.0);

    // RESET MID-CONVERSION
    rings_on(SNS_1PF, 0.0, 0.0);
    start = 1'b1;
    wait (dut.counting);
    #(20 * SNS_1PF);
    rst_n = 1'b0;
    #(1.0);
    check_known("reset while counting");
    check_cleared("reset while counting");
    start = 1'b0;
    #(2000.0);
    rst_n = 1'b1;
    #(2000.0);
    check_known("after reset while counting");
    convert("after reset while counting", SNS_1PF, 1'b0);
    rings_off();

    $display("reset: %0d unknown output bits", unknown_bits);
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // SIMULATION LIMIT
  initial begin
    #(100.0e6);
    $display("FAIL: simulation limit reached");
    $display("logic: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
