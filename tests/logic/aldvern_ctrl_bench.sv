module aldvern_ctrl_bench;

  import "DPI-C" function void bench_exit(input int code);

  localparam real PERIOD_PS = 4000.0;
  localparam real FIRST_EDGE_PS = 2000.0;
  localparam real LSB_PS = 40.0;
  localparam real PULSE_PS = 1000.0;
  localparam int  DEAD_PERIODS = 5;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [1:0]   mode = 2'd0;
  logic         start = 1'b0;
  logic         stop = 1'b0;
  logic         fired_s;
  logic         fired_p;
  logic [107:0] therm_s;
  logic [107:0] therm_p;
  logic         start_latch;
  logic         stop_latch;
  logic         clear_s_n;
  logic         clear_p_n;
  logic [12:0]  code;
  logic         valid;
  logic         overflow;

  always #(PERIOD_PS / 2.0) clk = ~clk;

  aldvern_ctrl dut (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .fired_s(fired_s), .fired_p(fired_p), .therm_s(therm_s), .therm_p(therm_p),
    .clear_s_n(clear_s_n), .clear_p_n(clear_p_n),
    .code(code), .valid(valid), .overflow(overflow)
  );

  // the STOP latch takes the START latch as its data
  interpolator_model start_side (
    .clk(clk), .event_pin(start), .data(1'b1), .clear_n(clear_s_n),
    .latch(start_latch), .fired(fired_s), .therm(therm_s)
  );

  interpolator_model stop_side (
    .clk(clk), .event_pin(stop), .data(start_latch), .clear_n(clear_p_n),
    .latch(stop_latch), .fired(fired_p), .therm(therm_p)
  );

  int passed = 0;
  int failed = 0;
  int errors = 0;
  int valid_count = 0;
  int overflow_count = 0;
  int edge_index = 0;
  int overflow_edge = 0;
  real valid_time = 0.0;

  function automatic void error(string what);
    $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    errors++;
  endfunction

  function automatic void check(bit ok, string name);
    if (ok) begin
      passed++;
    end else begin
      $display("FAIL case: %s", name);
      failed++;
    end
  endfunction

  // expected code from the model's own selected edges and clean counts
  function automatic void check_code();
    int  expected;
    int  due;
    real interval;
    if (mode == 2'd0) begin
      expected = 100 * (stop_side.selected_edge - start_side.selected_edge)
               + start_side.clean_count() - stop_side.clean_count();
      interval = (stop_side.event_time - start_side.event_time) / LSB_PS;
      due = stop_side.selected_edge + 4;
      if (!start_side.launched || !stop_side.launched)
        error($sformatf("valid with code %0d but the model launched %0d START and %0d STOP", code,
                        start_side.launched, stop_side.launched));
      else if (int'(code) != expected)
        error($sformatf("code %0d, expected %0d for %0.3f LSB", code, expected, interval));
      else if (real'(code) - interval >= 1.0 || interval - real'(code) >= 1.0)
        error($sformatf("code %0d more than 1 LSB from the interval %0.3f LSB", code, interval));
    end else begin
      expected = start_side.raw_count(int'(mode) - 1);
      due = start_side.selected_edge + 4;
      if (!start_side.launched)
        error($sformatf("raw valid with code %0d but no START launched", code));
      else if (int'(code) != expected)
        error($sformatf("raw count %0d in mode %0d, expected %0d", code, mode, expected));
    end
    if (edge_index != due)
      error($sformatf("valid at edge %0d, expected at edge %0d", edge_index, due));
  endfunction

  // output monitor
  logic previous_valid = 1'b0;
  logic previous_overflow = 1'b0;
  logic previous_clear = 1'b0;
  bit   clear_from_conversion = 1'b0;
  int   clear_low = 0;

  always @(posedge clk) begin
    edge_index++;
    #10;
    if (valid) begin
      valid_count++;
      valid_time = $realtime - 10.0;
      check_code();
    end
    if (overflow) begin
      overflow_count++;
      overflow_edge = edge_index;
      if (start_side.launched && edge_index != start_side.selected_edge + 66)
        error($sformatf("overflow at edge %0d, START selected edge %0d", edge_index, start_side.selected_edge));
    end
    if (valid && overflow)
      error("valid and overflow together");
    if (valid && previous_valid)
      error("valid longer than one period");
    if (overflow && previous_overflow)
      error("overflow longer than one period");
    if (clear_s_n !== clear_p_n)
      error("clears differ");
    if ((valid || overflow) && clear_s_n)
      error("valid or overflow without a clear");

    if (!rst_n) begin
      clear_low = 0;
      clear_from_conversion = 1'b0;
    end else if (!clear_s_n && previous_clear) begin
      clear_low = 1;
      clear_from_conversion = valid || overflow;
    end else if (!clear_s_n) begin
      clear_low++;
    end else if (!previous_clear) begin
      if (clear_from_conversion && clear_low != DEAD_PERIODS)
        error($sformatf("clears low for %0d periods after a conversion", clear_low));
      if (!clear_from_conversion && clear_low != 0)
        error($sformatf("clears low for %0d whole periods after reset, not released at the first edge", clear_low));
    end

    previous_valid = valid;
    previous_overflow = overflow;
    previous_clear = clear_s_n;
  end

  // stimulus
  function automatic real next_edge();
    real periods;
    periods = $ceil(($realtime - FIRST_EDGE_PS) / PERIOD_PS);
    return FIRST_EDGE_PS + PERIOD_PS * periods;
  endfunction

  task automatic pulse_start(real at);
    fork
      begin
        #(at - $realtime);
        start = 1'b1;
        #(PULSE_PS);
        start = 1'b0;
      end
    join_none
  endtask

  task automatic pulse_stop(real at);
    fork
      begin
        #(at - $realtime);
        stop = 1'b1;
        #(PULSE_PS);
        stop = 1'b0;
      end
    join_none
  endtask

  task automatic wait_armed();
    @(posedge clk);
    while (clear_s_n !== 1'b1)
      @(posedge clk);
    @(posedge clk);
    #20;
  endtask

  task automatic wait_periods(int periods);
    repeat (periods) @(posedge clk);
    #20;
  endtask

  // one conversion from an armed state; a negative interval sends no STOP
  task automatic convert(string name, real phase, real interval, int expect_valid, int expect_overflow);
    real base;
    int  valid_before;
    int  overflow_before;
    int  errors_before;
    int  periods;
    wait_armed();
    base = next_edge();
    valid_before = valid_count;
    overflow_before = overflow_count;
    errors_before = errors;
    pulse_start(base + phase);
    if (interval >= 0.0)
      pulse_stop(base + phase + interval);
    periods = interval >= 0.0 ? int'(interval / PERIOD_PS) + 20 : 90;
    wait_periods(periods);
    check(valid_count - valid_before == expect_valid && overflow_count - overflow_before == expect_overflow
          && errors == errors_before,
          $sformatf("%s: %0d valid, %0d overflow, %0d errors", name, valid_count - valid_before,
                    overflow_count - overflow_before, errors - errors_before));
  endtask

  task automatic interval_cases();
    real intervals [5] = '{2500.0, 40000.0, 252000.0, 255000.0, 256000.0};
    real phase;
    foreach (intervals[n]) begin
      for (int j = 0; j < 8; j++) begin
        phase = 50.0 + 500.0 * j + 13.7 * j;
        convert($sformatf("interval %0.1f ns, START phase %0.3f ns", intervals[n] / 1000.0, phase / 1000.0),
                phase, intervals[n], 1, 0);
      end
    end
  endtask

  task automatic stop_before_start();
    real base;
    int  valid_before;
    int  errors_before;
    wait_armed();
    base = next_edge();
    valid_before = valid_count;
    errors_before = errors;
    pulse_stop(base + 300.0);
    pulse_stop(base + 5100.0);
    pulse_stop(base + 9700.0);
    wait_periods(12);
    check(valid_count == valid_before && !stop_latch && !fired_p
          && errors == errors_before, "STOP pulses with no START move nothing");

    base = next_edge();
    pulse_stop(base + 700.0);
    pulse_start(base + 20300.0);
    pulse_stop(base + 20300.0 + 40000.0);
    wait_periods(35);
    check(valid_count == valid_before + 1 && errors == errors_before, "STOP before START, then a 40 ns conversion");
  endtask

  task automatic second_start();
    real base;
    int  valid_before;
    int  errors_before;
    wait_armed();
    base = next_edge();
    valid_before = valid_count;
    errors_before = errors;
    pulse_start(base + 300.0);
    pulse_start(base + 300.0 + 20000.0);
    pulse_start(base + 300.0 + 118000.0);
    pulse_stop(base + 300.0 + 120000.0);
    wait_periods(50);
    check(valid_count == valid_before + 1 && errors == errors_before && code >= 2999 && code <= 3001,
          $sformatf("second START during a conversion gives code %0d for 120 ns", code));
  endtask

  task automatic no_stop();
    convert("no STOP raises overflow", 1700.0, -1.0, 0, 1);
    check(overflow_edge == start_side.selected_edge + 66,
          $sformatf("overflow at edge %0d, 66 edges after START edge %0d", overflow_edge, start_side.selected_edge));
    convert("conversion after overflow", 900.0, 110000.0, 1, 0);
  endtask

  task automatic reset_cases();
    real base;
    int  valid_before;
    int  errors_before;

    wait_armed();
    base = next_edge();
    valid_before = valid_count;
    errors_before = errors;
    pulse_start(base + 300.0);
    pulse_stop(base + 60300.0);
    #(base + 31234.0 - $realtime);
    rst_n = 1'b0;
    #10;
    check(!clear_s_n && !clear_p_n && !valid && !overflow, "outputs in reset");
    #(10000.0);
    rst_n = 1'b1;
    wait_periods(30);
    check(valid_count == valid_before && errors == errors_before, "reset before STOP gives no valid");

    wait_armed();
    base = next_edge();
    pulse_start(base + 300.0);
    pulse_stop(base + 40300.0);
    #(base + 40300.0 + 6100.0 - $realtime);
    rst_n = 1'b0;
    #(3000.0);
    rst_n = 1'b1;
    wait_periods(30);
    check(valid_count == valid_before && errors == errors_before, "reset between STOP and valid gives no valid");

    convert("conversion after reset", 2100.0, 40000.0, 1, 0);
  endtask

  task automatic bubble_case(string name, int start_channel, int start_offset, int stop_channel, int stop_offset,
                             real phase, real interval, int start_stage = 0, int stop_stage = 0);
    start_side.bubble_channel = start_channel;
    start_side.bubble_offset = start_offset;
    start_side.bubble_stage = start_stage;
    stop_side.bubble_channel = stop_channel;
    stop_side.bubble_offset = stop_offset;
    stop_side.bubble_stage = stop_stage;
    convert(name, phase, interval, 1, 0);
    check((start_channel < 0 || start_side.bubble >= 0) && (stop_channel < 0 || stop_side.bubble >= 0),
          $sformatf("%s: bubble placed", name));
    start_side.bubble_channel = -1;
    stop_side.bubble_channel = -1;
    start_side.bubble_stage = 0;
    stop_side.bubble_stage = 0;
  endtask

  // majority corrects a zero two or more stages below the last one, and a one three or more above it
  task automatic bubble_cases();
    bubble_case("zero below the START transition", 1, -5, -1, 0, 100.0, 110000.0);
    bubble_case("one above the STOP transition", -1, 0, 2, 3, 100.0, 110000.0);
    bubble_case("bubbles in both", 0, -2, 1, 3, 300.0, 40000.0);
    bubble_case("zero at START stage 1, one at STOP stage 36", 2, 0, 0, 0, 700.0, 40000.0, 1, 36);
  endtask

  // STARTs from the valid edge to past the end of the dead time
  task automatic dead_time_cases();
    int  valid_before;
    int  accepted_before;
    int  errors_before;
    real delay;
    for (int n = 0; n < 56; n++) begin
      delay = 450.0 * n + 37.0;
      wait_armed();
      valid_before = valid_count;
      pulse_start(next_edge() + 1100.0);
      pulse_stop(next_edge() + 1100.0 + 40000.0);
      do begin
        @(posedge clk);
        #20;
      end while (valid_count == valid_before);
      valid_before = valid_count;
      errors_before = errors;
      accepted_before = start_side.acceptances;
      pulse_start(valid_time + delay);
      pulse_stop(valid_time + delay + 40000.0);
      wait_periods(40);
      check(errors == errors_before && valid_count - valid_before == start_side.acceptances - accepted_before,
            $sformatf("START %0.3f ns after valid: %0d accepted, %0d valid", delay / 1000.0,
                      start_side.acceptances - accepted_before, valid_count - valid_before));
    end
  endtask

  task automatic late_cases();
    real intervals [5] = '{2500.0, 40000.0, 252000.0, 255000.0, 256000.0};
    int  late_before;
    foreach (intervals[n]) begin
      late_before = start_side.late_decisions;
      convert($sformatf("late FF1 decision, interval %0.1f ns", intervals[n] / 1000.0),
              PERIOD_PS - 1.0, intervals[n], 1, 0);
      check(start_side.late_decisions == late_before + 1, "START fell in FF1's aperture");
    end
  endtask

  task automatic raw_cases();
    for (int m = 1; m <= 3; m++) begin
      mode = 2'(m);
      for (int j = 0; j < 4; j++)
        convert($sformatf("mode %0d raw count, START phase %0d", m, j), 80.0 + 997.0 * j, 40000.0, 1, 0);
      bubble_case($sformatf("mode %0d raw count keeps a bubble", m), m - 1, -4, -1, 0, 200.0, 40000.0);
    end
    mode = 2'd0;
  endtask

  initial begin
    #(FIRST_EDGE_PS + 700.0);
    rst_n = 1'b1;

    interval_cases();
    stop_before_start();
    second_start();
    no_stop();
    reset_cases();
    bubble_cases();
    dead_time_cases();
    late_cases();
    raw_cases();

    if (errors != 0)
      check(1'b0, $sformatf("%0d monitor errors", errors));
    $display("%0d passed, %0d failed", passed, failed);
    bench_exit(failed == 0 ? 0 : 1);
  end

endmodule
