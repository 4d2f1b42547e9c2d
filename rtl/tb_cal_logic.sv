// Calibration logic testbench
`timescale 1ns / 1ps

module tb_cal_logic;

  localparam real HALF_PERIOD = 12.5;
  localparam real PERIOD = 25.0;
  localparam real THRESHOLD_DB = 9.0;
  // Settling of the analog chain, from the cal_settle bench at slow_cold
  localparam real DETECTOR_READY = 70.0;  // ns from cal and the MSB to a true reading
  localparam real SETTLE_8 = 32.0;  // ns after a step of 8 LSB
  localparam real SETTLE_4 = 28.0;
  localparam real SETTLE_2 = 24.0;
  localparam real SETTLE_1 = 18.0;

  // Cycles of the search as the logic runs it
  localparam integer SEARCH_CYCLES = 17;  // first edge after en to done
  localparam real WAKE_MIN = 50.0;  // en to cal, or to done with a held code
  localparam real WAKE_MAX = 75.0;
  localparam real SEARCH_MIN = SEARCH_CYCLES * PERIOD;  // en to done with a search
  localparam real SEARCH_MAX = SEARCH_MIN + PERIOD;
  localparam real CAL_LENGTH = SEARCH_MIN - 2 * PERIOD;
  localparam logic [4:0] CODE_RESET = 5'd16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       hold = 1'b0;
  logic       cmp;
  wire        cal;
  wire        done;
  wire  [4:0] code;

  integer     failures = 0;
  integer     unknowns = 0;
  integer     seed = 20240611;
  bit         watching = 1'b0;

  real        gain_at_16 = 9.0;
  real        slope_db = 0.24;
  logic       latched = 1'b0;
  logic       truth;

  real        cal_rise_at = -1.0;
  real        cal_fall_at = -1.0;
  real        done_rise_at = -1.0;
  real        code_change_at = 0.0;
  integer     code_step = 0;
  logic [4:0] code_before = 5'd16;
  real        bit0_set_at = -1.0;
  integer     cal_rises = 0;
  integer     done_rises = 0;
  integer     gated_edges = 0;

  cal_logic dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .hold (hold),
      .cmp  (cmp),
      .cal  (cal),
      .done (done),
      .code (code)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Model the analog chain
  function automatic real gain_of(input integer value);
    gain_of = gain_at_16 + slope_db * (value - 16);
  endfunction

  function automatic logic [4:0] expected_code();
    integer value;
    expected_code = 5'd0;
    for (value = 0; value < 32; value = value + 1)
      if (!(gain_of(value) > THRESHOLD_DB)) expected_code = value[4:0];
  endfunction

  task automatic draw_gain(input real low_db, input real high_db);
    gain_at_16 = THRESHOLD_DB + low_db + (high_db - low_db) * $dist_uniform(seed, 0, 10000) / 10000.0;
    slope_db = 0.18 + 0.15 * $dist_uniform(seed, 0, 10000) / 10000.0;
  endtask

  // Time a code step needs before the latch reads it
  function automatic real settle_of(input integer step);
    if (step >= 8) settle_of = SETTLE_8;
    else if (step >= 4) settle_of = SETTLE_4;
    else if (step >= 2) settle_of = SETTLE_2;
    else settle_of = SETTLE_1;
  endfunction

  // Latch the comparator on the falling edge
  // The answer is inverted whenever the detector could not yet read the
  // present code, and while the raw en is low. The MSB comes with cal, so
  // DETECTOR_READY covers it.
  always @(negedge clk) begin
    truth = gain_of(code) > THRESHOLD_DB;
    if (cal === 1'b1 && $realtime - cal_rise_at >= DETECTOR_READY &&
        (code_change_at <= cal_rise_at || $realtime - code_change_at >= settle_of(code_step)))
      latched <= truth;
    else latched <= ~truth;
  end

  assign cmp = en ? latched : ~latched;

  // Record output events
  always @(code) begin
    code_change_at = $realtime;
    code_step = code > code_before ? code - code_before : code_before - code;
    code_before = code;
  end

  always @(posedge code[0]) if (cal === 1'b1) bit0_set_at = $realtime;

  always @(posedge cal) begin
    cal_rise_at = $realtime;
    cal_rises   = cal_rises + 1;
  end

  always @(negedge cal) cal_fall_at = $realtime;

  always @(posedge done) begin
    done_rise_at = $realtime;
    done_rises   = done_rises + 1;
  end

  always @(posedge dut.gated_clk) gated_edges = gated_edges + 1;

  // Check cal and done while en is low
  always @(negedge en or posedge cal or posedge done) begin
    #0.1;
    if (watching && en === 1'b0 && (cal !== 1'b0 || done !== 1'b0))
      fail($sformatf("cal %b done %b while en is low", cal, done));
  end

  always @(posedge clk) begin
    #1;
    if (watching && en === 1'b0 && (cal !== 1'b0 || done !== 1'b0))
      fail($sformatf("cal %b done %b while en is low", cal, done));
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) fail(message);
  endtask

  task automatic count_unknowns(input string when);
    logic   [6:0] outputs;
    integer       index;
    integer       found;
    outputs = {cal, done, code};
    found   = 0;
    for (index = 0; index < 7; index = index + 1)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found = found + 1;
    if (found > 0) $display("UNKNOWN at %0.1f ns: %0d output bits %s (%b)", $realtime, found, when, outputs);
    unknowns = unknowns + found;
  endtask

  task automatic expect_reset_values(input string when);
    expect_true(code === CODE_RESET, $sformatf("code %0d after %s, want 16", code, when));
    expect_true(cal === 1'b0, $sformatf("cal %b after %s", cal, when));
    expect_true(done === 1'b0, $sformatf("done %b after %s", done, when));
  endtask

  // Drive en at a random phase of the clock
  task automatic raise_en(output real raised_at);
    @(posedge clk);
    #(2.0 + $dist_uniform(seed, 0, 2000) / 100.0);
    en = 1'b1;
    raised_at = $realtime;
  endtask

  task automatic lower_en(input integer cycles);
    @(posedge clk);
    #(2.0 + $dist_uniform(seed, 0, 2000) / 100.0);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  task automatic wait_done(input integer cycles, output logic seen);
    integer count;
    seen  = 1'b0;
    count = 0;
    while (!seen && count < cycles) begin
      @(posedge clk);
      #1;
      count = count + 1;
      if (done === 1'b1) seen = 1'b1;
    end
  endtask

  task automatic apply_reset();
    en = 1'b0;
    hold = 1'b0;
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #5;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
  endtask

  // Wake with a search and check its result and timing
  task automatic calibrate(input string label);
    real        raised_at;
    integer     rises_before;
    logic       seen;
    logic [4:0] want;
    want = expected_code();
    rises_before = cal_rises;
    raise_en(raised_at);
    wait_done(30, seen);
    if (!seen) begin
      fail($sformatf("%s: done never rose", label));
      return;
    end
    expect_true(cal_rises == rises_before + 1, $sformatf("%s: cal rose %0d times", label, cal_rises - rises_before));
    expect_true(cal_rise_at - raised_at >= WAKE_MIN && cal_rise_at - raised_at <= WAKE_MAX,
                $sformatf("%s: cal rose %0.1f ns after en", label, cal_rise_at - raised_at));
    expect_true(done_rise_at - raised_at >= SEARCH_MIN && done_rise_at - raised_at <= SEARCH_MAX,
                $sformatf("%s: done rose %0.1f ns after en", label, done_rise_at - raised_at));
    expect_true(cal === 1'b0 && cal_fall_at == done_rise_at, $sformatf("%s: cal did not fall with done", label));
    expect_true(cal_fall_at - cal_rise_at == CAL_LENGTH,
                $sformatf("%s: cal high for %0.1f ns", label, cal_fall_at - cal_rise_at));
    expect_true(code === want, $sformatf("%s: code %0d, want %0d (gain %0.2f dB at 16, %0.3f dB a step)",
                                         label, code, want, gain_at_16, slope_db));
  endtask

  // Wake with a held code
  task automatic wake_held(input logic [4:0] want, input string label);
    real    raised_at;
    integer rises_before;
    logic   seen;
    rises_before = cal_rises;
    raise_en(raised_at);
    wait_done(8, seen);
    if (!seen) begin
      fail($sformatf("%s: done did not follow en", label));
      return;
    end
    expect_true(done_rise_at - raised_at >= WAKE_MIN && done_rise_at - raised_at <= WAKE_MAX,
                $sformatf("%s: done rose %0.1f ns after en", label, done_rise_at - raised_at));
    repeat (25) @(posedge clk);
    #1;
    expect_true(cal_rises == rises_before, $sformatf("%s: cal rose with a held code", label));
    expect_true(done === 1'b1, $sformatf("%s: done fell while en is high", label));
    expect_true(code === want, $sformatf("%s: code %0d, want held %0d", label, code, want));
  endtask

  // Check that idle logic gets no clock
  task automatic check_idle_clock(input string label);
    integer edges_before;
    repeat (3) @(posedge clk);
    edges_before = gated_edges;
    repeat (20) @(posedge clk);
    #1;
    expect_true(gated_edges == edges_before,
                $sformatf("%s: %0d gated clock edges while idle", label, gated_edges - edges_before));
  endtask

  // Power down and check that the code is kept
  task automatic power_down(input logic [4:0] want, input string label);
    lower_en(4);
    expect_true(code === want, $sformatf("%s: code %0d while powered down, want %0d", label, code, want));
    check_idle_clock(label);
  endtask

  // Reset with en low, then during a search
  task automatic test_reset();
    real  raised_at;
    logic seen;
    $display("test reset");
    #2;
    rst_n = 1'b0;
    #1;
    count_unknowns("1 ns into reset");
    repeat (3) @(posedge clk);
    #1;
    count_unknowns("3 cycles into reset");
    expect_reset_values("reset");
    rst_n = 1'b1;
    #1;
    count_unknowns("release of reset");
    watching = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    count_unknowns("10 cycles after reset");
    expect_reset_values("10 idle cycles");
    check_idle_clock("after reset");

    draw_gain(-2.0, 2.0);
    raise_en(raised_at);
    repeat (12) @(posedge clk);
    #7;
    rst_n = 1'b0;
    #1;
    count_unknowns("reset during a search");
    expect_reset_values("reset during a search");
    #20;
    rst_n = 1'b1;
    #1;
    count_unknowns("release during en high");
    wait_done(30, seen);
    expect_true(seen, "wake after reset release with en high: done never rose");
    expect_true(code === expected_code(), $sformatf("wake after reset release: code %0d, want %0d", code, expected_code()));
    count_unknowns("search after reset");
    lower_en(4);
    count_unknowns("power-down after reset");
  endtask

  // Search from reset and at every wake
  task automatic test_search(input integer runs);
    integer run;
    $display("test search, %0d runs", runs);
    apply_reset();

    hold = 1'b1;
    draw_gain(-2.0, 2.0);
    calibrate("hold high with no valid code");
    power_down(expected_code(), "hold high with no valid code");
    hold = 1'b0;

    for (run = 0; run < runs; run = run + 1) begin
      if (run % 8 == 7) draw_gain(-7.0, 6.0);
      else draw_gain(-2.9, 4.4);
      calibrate($sformatf("search %0d", run));
      repeat ($dist_uniform(seed, 0, 20)) @(posedge clk);
      power_down(expected_code(), $sformatf("search %0d", run));
    end
  endtask

  // Keep a valid code while hold is high
  task automatic test_hold();
    logic [4:0] kept;
    integer     run;
    $display("test hold");
    apply_reset();
    draw_gain(-2.0, 2.0);
    calibrate("hold setup");
    kept = code;
    power_down(kept, "hold setup");

    hold = 1'b1;
    for (run = 0; run < 4; run = run + 1) begin
      draw_gain(-2.9, 4.4);
      wake_held(kept, $sformatf("held wake %0d", run));
      power_down(kept, $sformatf("held wake %0d", run));
    end

    hold = 1'b0;
    draw_gain(-2.9, 4.4);
    calibrate("hold low after held wakes");
    power_down(expected_code(), "hold low after held wakes");
  endtask

  // Abort a search with a falling en
  task automatic abort_search(input logic [4:0] restored, input real fall_after, input string label);
    real raised_at;
    raise_en(raised_at);
    #(fall_after);
    en = 1'b0;
    #0.5;
    expect_true(cal === 1'b0 && done === 1'b0, $sformatf("%s: cal %b done %b after en fell", label, cal, done));
    repeat (3) @(posedge clk);
    #1;
    expect_true(code === restored, $sformatf("%s: code %0d after abort, want %0d", label, code, restored));
    check_idle_clock(label);
  endtask

  task automatic test_abort(input integer runs);
    logic [4:0] kept;
    integer     run;
    $display("test abort, %0d runs", runs);
    apply_reset();
    for (run = 0; run < 3; run = run + 1) begin
      draw_gain(-2.9, 4.4);
      abort_search(CODE_RESET, 100.0 + $dist_uniform(seed, 0, $rtoi(100 * (SEARCH_MIN - 150.0))) / 100.0, $sformatf("abort with no valid code %0d", run));
    end
    hold = 1'b1;
    draw_gain(-2.0, 2.0);
    calibrate("hold high after aborts with no valid code");
    kept = code;
    power_down(kept, "hold high after aborts");

    hold = 1'b0;
    for (run = 0; run < runs; run = run + 1) begin
      draw_gain(-2.9, 4.4);
      abort_search(kept, 20.0 + $dist_uniform(seed, 0, $rtoi(100 * (SEARCH_MIN - 50.0))) / 100.0, $sformatf("abort %0d", run));
    end
    hold = 1'b1;
    wake_held(kept, "held wake after aborts");
    power_down(kept, "held wake after aborts");
    hold = 1'b0;
  endtask

  // Cycles that the logic gives a trial bit
  function automatic integer cycles_of(input integer position);
    case (position)
      4: cycles_of = dut.CYCLES_BIT4;
      3: cycles_of = dut.CYCLES_BIT3;
      2: cycles_of = dut.CYCLES_BIT2;
      1: cycles_of = dut.CYCLES_BIT1;
      default: cycles_of = dut.CYCLES_BIT0;
    endcase
  endfunction

  // Pulse en low for less than a clock period at one point of a wake
  // Positions 4 to 0 fall inside the trial of that bit, 5 between en and cal,
  // 6 in the valid window and 7 after done. Inside a trial the offset is
  // taken from the start of its last cycle, so that the pulse meets the
  // latch edge or the decision edge of that bit.
  task automatic short_pulse(input integer position, input real offset, input real width, input string label);
    real        raised_at;
    real        back_at;
    integer     rises_before;
    integer     done_before;
    logic       seen;
    logic [4:0] want;
    raise_en(raised_at);
    if (position <= 4) begin
      wait (dut.state == dut.SEARCH && dut.mask == 5'b00001 << position);
      #((cycles_of(position) - 1) * PERIOD);
    end else if (position == 5) @(posedge clk);
    else if (position == 6) wait (dut.state == dut.CHECK);
    else wait (done === 1'b1);
    #(offset);
    en = 1'b0;
    #0.5;
    expect_true(cal === 1'b0 && done === 1'b0, $sformatf("%s: cal %b done %b in the pulse", label, cal, done));
    #(width - 0.5);
    en = 1'b1;
    back_at = $realtime;
    #0.5;
    expect_true(cal === 1'b0 && done === 1'b0, $sformatf("%s: cal %b done %b after the pulse", label, cal, done));

    want = expected_code();
    rises_before = cal_rises;
    done_before = done_rises;
    wait_done(SEARCH_CYCLES + 4, seen);
    if (!seen) begin
      fail($sformatf("%s: done never rose after the pulse", label));
      return;
    end
    repeat (4) @(posedge clk);
    #1;
    expect_true(cal_rises == rises_before + 1, $sformatf("%s: %0d searches after the pulse", label, cal_rises - rises_before));
    expect_true(done_rises == done_before + 1, $sformatf("%s: done rose %0d times after the pulse", label, done_rises - done_before));
    expect_true(cal_rise_at - back_at >= WAKE_MIN && cal_rise_at - back_at <= WAKE_MAX,
                $sformatf("%s: cal rose %0.1f ns after the pulse", label, cal_rise_at - back_at));
    expect_true(done_rise_at - back_at >= SEARCH_MIN && done_rise_at - back_at <= SEARCH_MAX,
                $sformatf("%s: done rose %0.1f ns after the pulse", label, done_rise_at - back_at));
    expect_true(done === 1'b1 && cal === 1'b0, $sformatf("%s: cal %b done %b after the new search", label, cal, done));
    expect_true(code === want, $sformatf("%s: code %0d, want %0d", label, code, want));
  endtask

  task automatic test_short_pulse();
    integer     position;
    integer     shape;
    real        offsets[0:2];
    real        widths[0:2];
    integer     rises_before;
    real        raised_at;
    real        back_at;
    logic       seen;
    logic [4:0] kept;
    $display("test short en pulse");
    apply_reset();

    // Cover the latch edge, the decision edge, and a 2 ns glitch
    offsets = '{3.0, 15.0, 11.0};
    widths = '{18.0, 18.0, 2.0};
    for (position = 0; position < 8; position = position + 1) begin
      for (shape = 0; shape < 3; shape = shape + 1) begin
        draw_gain(-2.9, 4.4);
        short_pulse(position, offsets[shape], widths[shape],
                    $sformatf("pulse at position %0d, %0.0f ns from its edge for %0.0f ns", position, offsets[shape], widths[shape]));
        power_down(expected_code(), $sformatf("pulse at position %0d", position));
      end
    end

    hold = 1'b1;
    kept = code;
    raise_en(raised_at);
    wait_done(8, seen);
    expect_true(seen, "held wake before a pulse: done never rose");
    rises_before = cal_rises;
    repeat (3) @(posedge clk);
    #3;
    en = 1'b0;
    #0.5;
    expect_true(done === 1'b0, "pulse on a held code: done stayed high");
    #17.5;
    en = 1'b1;
    back_at = $realtime;
    wait_done(8, seen);
    expect_true(seen && done_rise_at - back_at >= WAKE_MIN && done_rise_at - back_at <= WAKE_MAX,
                $sformatf("pulse on a held code: done rose %0.1f ns after the pulse", done_rise_at - back_at));
    expect_true(cal_rises == rises_before, "pulse on a held code: a search ran");
    expect_true(code === kept, "pulse on a held code: code moved");
    power_down(kept, "pulse on a held code");
    hold = 1'b0;
  endtask

  // Sweep the fall of en over every half cycle of a search
  task automatic test_fall_sweep(input integer steps);
    integer     step;
    real        raised_at;
    real        fall_at;
    real        window_closed_at;
    integer     rises_before;
    logic       should_keep;
    logic       seen;
    logic [4:0] want;
    $display("test fall sweep, %0d half cycles", steps);
    for (step = 0; step < steps; step = step + 1) begin
      apply_reset();
      draw_gain(-2.9, 4.4);
      want = expected_code();
      bit0_set_at = -1.0;
      done_rise_at = -1.0;
      @(posedge clk);
      #5;
      en = 1'b1;
      raised_at = $realtime;
      fall_at = raised_at + 3.0 + step * HALF_PERIOD;
      #(fall_at - $realtime);
      en = 1'b0;

      // The window closes two cycles after bit 0 is decided
      window_closed_at = bit0_set_at + (dut.CYCLES_BIT0 + 2) * PERIOD;
      should_keep = bit0_set_at > raised_at && fall_at > window_closed_at;
      if (done_rise_at > raised_at)
        expect_true(should_keep, $sformatf("fall %0.1f ns after en: done rose before the window closed", fall_at - raised_at));

      repeat (4) @(posedge clk);
      #1;
      expect_true(code === (should_keep ? want : CODE_RESET),
                  $sformatf("fall %0.1f ns after en: code %0d while powered down", fall_at - raised_at, code));

      hold = 1'b1;
      rises_before = cal_rises;
      raise_en(raised_at);
      wait_done(30, seen);
      expect_true(seen, $sformatf("fall %0.1f ns after en: no done at the next wake", fall_at - raised_at));
      if (should_keep) begin
        expect_true(cal_rises == rises_before && done_rise_at - raised_at <= WAKE_MAX,
                    $sformatf("fall %0.1f ns after en: valid code lost", fall_at - raised_at));
      end else begin
        expect_true(cal_rises == rises_before + 1,
                    $sformatf("fall %0.1f ns after en: code marked valid before the window closed", fall_at - raised_at));
      end
      expect_true(code === want, $sformatf("fall %0.1f ns after en: code %0d at the next wake, want %0d", fall_at - raised_at, code, want));
      lower_en(4);
    end
  endtask

  initial begin
    test_reset();
    test_search(40);
    test_hold();
    test_abort(12);
    test_short_pulse();
    test_fall_sweep(50);
    $display("summary: %0d failed checks, %0d unknown output bits", failures, unknowns);
    $finish;
  end

  // Stop a stuck run
  initial begin
    #2000000;
    $display("stuck: the bench did not finish");
    $finish;
  end

endmodule
