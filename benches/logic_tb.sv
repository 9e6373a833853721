// Self-checking testbench of brosca_phases (RTL or gate level), and of the stage model it clocks when STAGE_MODEL is defined
`timescale 1ns / 1ps

module logic_tb;

  localparam realtime HALF_PERIOD = 156.25;
  localparam realtime PERIOD = 2 * HALF_PERIOD;
  localparam realtime EDGE_TOLERANCE = 5.0;
  localparam int FRAME_TICKS = 16;
  localparam int MAX_CYCLES = 6000;
  localparam int LEVEL_COUNT = 17;
  // Settling time after an asynchronous reset, room for the unit delays of the cell models
  localparam realtime RESET_SETTLE = 5.0;
  // pd falling to the first p2 fall: half a tick to the edge that takes pd and starts the
  // phase-1 frame, that frame and ticks 0 to 14 of the next frame make 31.5 ticks
  localparam realtime WAKE_LIMIT = 32 * PERIOD;
  localparam realtime P2_WIDTH = 9 * PERIOD;

  // Expected tick pattern in normal operation, tick 0 first
  localparam string P1_PATTERN  = "1111100000000000";
  localparam string P1E_PATTERN = "1111000000000000";
  localparam string P2_PATTERN  = "0000001111111110";
  localparam string HOLD_PATTERN = "1111111111111111";
  localparam string LOW_PATTERN  = "0000000000000000";

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [1:0] test_sel = 2'b00;
  logic       pd = 1'b0;
  logic       p1;
  logic       p1e;
  logic       p2;
  logic       en_out;
  logic       en_vbn;
  logic       sleep;

  int    failures = 0;
  int    unknown_outputs = 0;
  int    checks = 0;
  int    cycles = 0;
  bit    armed = 1'b0;
  string scenario = "all";

  brosca_phases dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // Reference model
  // Runs on the same edges as the design and is read only at falling clock edges. While asleep
  // the tick stays at 15 and pd is taken on every edge, and the edge that finds pd low is the
  // frame boundary that wakes the stage. model_first marks the phase-1 frame after reset or
  // sleep, and model_pending asks for it at the next frame boundary.
  int model_tick = 15;
  bit model_test = 1'b0;
  bit model_first = 1'b0;
  bit model_pending = 1'b1;
  bit model_sleep = 1'b0;
  bit model_out = 1'b0;
  bit model_vbn = 1'b0;

  function automatic bit model_hold;
    return model_test || model_first;
  endfunction

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (t=%0.2f ns, tick %0d, p1=%b p1e=%b p2=%b en_out=%b en_vbn=%b sleep=%b)",
               what, $realtime, model_tick, p1, p1e, p2, en_out, en_vbn, sleep);
    end
  endtask

  function automatic bit pattern_bit(input string pattern, input int tick);
    return pattern[tick] == "1";
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_tick = 15;
      model_test = 1'b0;
      model_first = 1'b0;
      model_pending = 1'b1;
      model_sleep = 1'b0;
      model_out = 1'b0;
      model_vbn = 1'b0;
    end else if (model_sleep && pd) begin
      // still asleep, the run gate closed
    end else if (model_tick == 15 && pd) begin
      model_sleep = 1'b1;
      model_pending = 1'b1;
      model_test = 1'b0;
      model_first = 1'b0;
      model_out = 1'b0;
      model_vbn = 1'b0;
    end else begin
      model_sleep = 1'b0;
      if (model_tick == 15) begin
        model_test = test_en;
        model_first = model_pending;
        model_pending = 1'b0;
        if (!test_en || test_sel == 2'b00 || test_sel == 2'b11) begin
          model_out = 1'b0;
          model_vbn = 1'b0;
        end else if (test_sel == 2'b01) begin
          model_out = !model_vbn;
          model_vbn = 1'b0;
        end else begin
          model_vbn = !model_out;
          model_out = 1'b0;
        end
      end
      model_tick = (model_tick + 1) % FRAME_TICKS;
    end
  end

  // Outputs against the model, mid-tick
  always @(negedge clk) begin
    if (armed && rst_n) begin
      expect_true(p1 === (model_hold() || pattern_bit(P1_PATTERN, model_tick)), "p1 follows the model");
      expect_true(p1e === (model_hold() || pattern_bit(P1E_PATTERN, model_tick)), "p1e follows the model");
      expect_true(p2 === (!model_hold() && pattern_bit(P2_PATTERN, model_tick)), "p2 follows the model");
      expect_true(en_out === model_out, "en_out follows the model");
      expect_true(en_vbn === model_vbn, "en_vbn follows the model");
      expect_true(sleep === model_sleep, "sleep follows the model");
    end
  end

  // Overlap monitors, on every change
  always @(p1 or p2) begin
    if (armed && p1 === 1'b1 && p2 === 1'b1) expect_true(1'b0, "p1 and p2 high together");
  end

  always @(en_out or en_vbn) begin
    if (armed && en_out === 1'b1 && en_vbn === 1'b1) expect_true(1'b0, "en_out and en_vbn high together");
  end

  // p1e falls one tick before p1
  // Falls caused by reset or by the edge that enters sleep are left out, because both drop p1 and
  // p1e at once. The model has taken that edge before a flip-flop output moves.
  realtime p1e_fall_time = -1.0;
  int      p1_falls = 0;

  always @(negedge p1e) begin
    if (armed && rst_n && !model_sleep) p1e_fall_time = $realtime;
  end

  always @(negedge p1) begin
    if (armed && rst_n && !model_sleep) begin
      p1_falls++;
      expect_true(p1e_fall_time >= 0.0 &&
                  $realtime - p1e_fall_time > PERIOD - EDGE_TOLERANCE &&
                  $realtime - p1e_fall_time < PERIOD + EDGE_TOLERANCE,
                  "p1e falls one tick before p1");
    end
  end

  // Every p2 pulse lasts 9 ticks, unless reset ends it
  realtime p2_rise_time = -1.0;
  int      p2_pulses = 0;

  always @(posedge p2) begin
    if (armed && rst_n) p2_rise_time = $realtime;
  end

  always @(negedge p2) begin
    if (armed && rst_n) begin
      p2_pulses++;
      expect_true(p2_rise_time >= 0.0 &&
                  $realtime - p2_rise_time > P2_WIDTH - EDGE_TOLERANCE &&
                  $realtime - p2_rise_time < P2_WIDTH + EDGE_TOLERANCE,
                  $sformatf("p2 pulse lasts 9 ticks (%.1f ns)", $realtime - p2_rise_time));
    end
    p2_rise_time = -1.0;
  end

  int phase_rises = 0;

  always @(posedge p1 or posedge p1e or posedge p2) begin
    if (armed) phase_rises++;
  end

  // Clock gate outputs while asleep
  // An edge counts as asleep when sleep and pd are both high as it arrives. The edge that finds
  // pd low wakes the stage and passes the gates, and sleep itself moves only after it.
  int asleep_clock_edges = 0;
  int asleep_gate_edges = 0;
  int sleep_intervals = 0;

  always @(posedge clk) begin
    if (armed && rst_n && sleep === 1'b1 && pd === 1'b1) asleep_clock_edges++;
  end

  always @(posedge dut.run_gate.GCLK or posedge dut.frame_gate.GCLK or posedge dut.phase_gate.GCLK) begin
    if (armed && rst_n && sleep === 1'b1 && pd === 1'b1) asleep_gate_edges++;
  end

  always @(negedge sleep) begin
    if (armed) begin
      sleep_intervals++;
      expect_true(asleep_gate_edges == 0,
                  $sformatf("no gate edges while asleep (%0d over %0d clock edges)", asleep_gate_edges,
                            asleep_clock_edges));
      asleep_clock_edges = 0;
      asleep_gate_edges = 0;
    end
  end

`ifdef STAGE_MODEL
  // Stage model
  // Each phase 2 sets the next input level, which the following phase 1 samples; the levels step
  // from -FS to +FS at the output and then start again.
  localparam real VREF = 0.8;
  localparam real VCM = 1.165;
  localparam real GAIN = 4.0;
  localparam real FULL_SCALE = 0.8;
  localparam real OUTPUT_TOLERANCE = 0.01 * FULL_SCALE;
  localparam real FOLLOWER_TOLERANCE = 0.003;
  localparam int  FOLLOWER_SETTLE_TICKS = 4;

  real vin = VREF;
  real vref = VREF;
  real vcm = VCM;
  real out;
  real vin_sampled = VREF;
  int  level_index = 0;
  int  test_ticks = 0;
  int  model_samples = 0;
  int  follower_checks = 0;
  real worst_error = 0.0;
  real worst_follower = 0.0;

  brosca_stage_model stage (
    .vin(vin), .vref(vref), .vcm(vcm), .p1(p1), .p1e(p1e), .p2(p2), .sleep(sleep), .out(out)
  );

  function automatic bit finite(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  function automatic real level_at(input int index);
    return VREF + FULL_SCALE / GAIN * (real'(index % LEVEL_COUNT) / (LEVEL_COUNT - 1) - 0.5);
  endfunction

  always @(posedge p2) begin
    if (rst_n) begin
      vin = level_at(level_index);
      level_index++;
    end
  end

  always @(negedge p1) begin
    if (rst_n) vin_sampled = vin;
  end

  // Settled output at each p2 fall, the first after reset or wake-up included
  always @(negedge p2) begin
    if (armed && rst_n) check_output();
  end

  task automatic check_output;
    real error;
    error = out - (VREF + GAIN * (vin_sampled - VREF));
    model_samples++;
    if (error > worst_error) worst_error = error;
    if (-error > worst_error) worst_error = -error;
    expect_true(error <= OUTPUT_TOLERANCE && error >= -OUTPUT_TOLERANCE,
                $sformatf("model out %.4g V at vin %.4f V", out, vin_sampled));
  endtask

  // Follower at vcm in test mode, once the first ticks have settled it
  always @(negedge clk) begin
    if (armed && rst_n && model_test) begin
      test_ticks++;
      if (test_ticks > FOLLOWER_SETTLE_TICKS) check_follower();
    end else begin
      test_ticks = 0;
    end
  end

  task automatic check_follower;
    real error;
    error = out - vcm;
    follower_checks++;
    if (error > worst_follower) worst_follower = error;
    if (-error > worst_follower) worst_follower = -error;
    expect_true(error <= FOLLOWER_TOLERANCE && error >= -FOLLOWER_TOLERANCE,
                $sformatf("model out %.4g V at vcm in test mode", out));
  endtask
`endif

  // Unknown outputs
  // Checked at every clock edge once reset has been asserted, and right after each assertion.
  task automatic check_known(input string when);
    if ((^{p1, p1e, p2, en_out, en_vbn, sleep}) === 1'bx) begin
      unknown_outputs++;
      expect_true(1'b0, {"unknown output ", when});
    end
`ifdef STAGE_MODEL
    if (!finite(out)) begin
      unknown_outputs++;
      expect_true(1'b0, {"model out not a finite number ", when});
    end
`endif
  endtask

  always @(clk) begin
    if (armed) check_known("at a clock edge");
  end

  always @(negedge rst_n) begin
    #(RESET_SETTLE);
    check_known("right after reset");
  end

  // Stimulus helpers
  // Inputs change on falling edges, well away from the rising edge that samples them.
  task automatic wait_tick(input int tick);
    do @(negedge clk); while (model_tick != tick);
  endtask

  task automatic wait_frame_end;
    wait_tick(15);
  endtask

  // Frame checks start at the next tick 0 and end in tick 15
  task automatic check_frame_pattern(input string label);
    wait_tick(0);
    record_frame(label);
  endtask

  // Takes the present falling edge as tick 0
  task automatic record_ticks(input string label, input string p1_expected, input string p1e_expected,
                              input string p2_expected);
    string p1_seen;
    string p1e_seen;
    string p2_seen;
    p1_seen = "";
    p1e_seen = "";
    p2_seen = "";
    for (int tick = 0; tick < FRAME_TICKS; tick++) begin
      if (tick > 0) @(negedge clk);
      p1_seen = {p1_seen, p1 === 1'b1 ? "1" : "0"};
      p1e_seen = {p1e_seen, p1e === 1'b1 ? "1" : "0"};
      p2_seen = {p2_seen, p2 === 1'b1 ? "1" : "0"};
      expect_true(en_out === 1'b0 && en_vbn === 1'b0, {label, ": bus released"});
      expect_true(sleep === 1'b0, {label, ": awake"});
    end
    expect_true(p1_seen == p1_expected, {label, ": p1 ticks ", p1_seen});
    expect_true(p1e_seen == p1e_expected, {label, ": p1e ticks ", p1e_seen});
    expect_true(p2_seen == p2_expected, {label, ": p2 ticks ", p2_seen});
  endtask

  task automatic record_frame(input string label);
    record_ticks(label, P1_PATTERN, P1E_PATTERN, P2_PATTERN);
  endtask

  // The frame after reset or wake-up: phase 1 throughout, no p2
  task automatic record_first_frame(input string label);
    expect_true(model_tick == 0, {label, ": starts at tick 0"});
    record_ticks(label, HOLD_PATTERN, HOLD_PATTERN, LOW_PATTERN);
  endtask

  task automatic check_static_test_frame(input string label, input bit out_expected, input bit vbn_expected);
    wait_tick(0);
    check_static_test_ticks(label, out_expected, vbn_expected);
  endtask

  // Takes the present falling edge as tick 0
  task automatic check_static_test_ticks(input string label, input bit out_expected, input bit vbn_expected);
    for (int tick = 0; tick < FRAME_TICKS; tick++) begin
      if (tick > 0) @(negedge clk);
      expect_true(p1 === 1'b1 && p1e === 1'b1 && p2 === 1'b0, {label, ": test mode phases static"});
      expect_true(en_out === out_expected && en_vbn === vbn_expected, {label, ": bus enables"});
    end
  endtask

  // Requested in mid-frame, so nothing may change up to tick 15 inclusive
  task automatic check_no_change_until_boundary(input string label);
    bit test_before;
    bit out_before;
    bit vbn_before;
    test_before = model_hold();
    out_before = en_out;
    vbn_before = en_vbn;
    while (model_tick != 15) begin
      @(negedge clk);
      expect_true(p1 === (test_before || pattern_bit(P1_PATTERN, model_tick)), {label, ": p1 unchanged before tick 15"});
      expect_true(p2 === (!test_before && pattern_bit(P2_PATTERN, model_tick)), {label, ": p2 unchanged before tick 15"});
      expect_true(en_out === out_before && en_vbn === vbn_before, {label, ": enables unchanged before tick 15"});
      expect_true(sleep === 1'b0, {label, ": awake before tick 15"});
    end
  endtask

  // Power-down helpers
  task automatic check_asleep(input string label, input int ticks);
    for (int tick = 0; tick < ticks; tick++) begin
      @(negedge clk);
      expect_true(sleep === 1'b1, {label, ": sleep high"});
      expect_true(p1 === 1'b0 && p1e === 1'b0 && p2 === 1'b0, {label, ": phases low while asleep"});
      expect_true(en_out === 1'b0 && en_vbn === 1'b0, {label, ": bus released while asleep"});
    end
  endtask

  // pd raised at a falling edge in the given tick: the frame runs to its end, then sleep
  task automatic enter_sleep(input string label, input int tick, input int asleep_ticks);
    wait_tick(tick);
    pd = 1'b1;
    check_no_change_until_boundary(label);
    check_asleep(label, asleep_ticks);
  endtask

  // Bounded wait, so that a design which never gives the edge fails a check instead of the watchdog
  task automatic wait_p2_fall(input int max_ticks, output bit seen);
    seen = 1'b0;
    fork
      begin
        @(negedge p2);
        seen = 1'b1;
      end
      repeat (max_ticks) @(negedge clk);
    join_any
    disable fork;
  endtask

  // pd dropped at a falling edge while asleep: the next edge takes sleep low and is tick 0 of a
  // phase-1 frame, and normal frames follow
  task automatic wake(input string label);
    realtime released;
    bit      seen;
    pd = 1'b0;
    released = $realtime;
    @(negedge clk);
    record_first_frame({label, ": first frame after wake"});
    wait_p2_fall(2 * FRAME_TICKS, seen);
    expect_true(seen && $realtime - released < WAKE_LIMIT,
                $sformatf("%s: first p2 fall %.0f ns after pd falls", label, $realtime - released));
  endtask

  // Scenarios
  task automatic run_reset;
    #10;
    rst_n = 1'b0;
    armed = 1'b1;
    #(RESET_SETTLE);
    expect_true(p1 === 1'b0 && p1e === 1'b0 && p2 === 1'b0 && en_out === 1'b0 && en_vbn === 1'b0 && sleep === 1'b0,
                "reset: outputs low without a clock edge");
    repeat (3) @(negedge clk);
    expect_true(p1 === 1'b0 && p1e === 1'b0 && p2 === 1'b0 && en_out === 1'b0 && en_vbn === 1'b0 && sleep === 1'b0,
                "reset: outputs held low");

    // Release between edges, then tick 0 after exactly one rising edge
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    @(posedge clk);
    expect_true(p1 === 1'b0 && p1e === 1'b0 && p2 === 1'b0, "reset: low up to the first edge after release");
    @(negedge clk);
    expect_true(p1 === 1'b1 && p1e === 1'b1 && p2 === 1'b0 && model_tick == 0,
                "reset: tick 0 one clock after release");
    record_first_frame("first frame after reset");
    @(negedge clk);
    record_frame("second frame after reset");
  endtask

  task automatic run_pattern;
    check_frame_pattern("normal frame 1");
    check_frame_pattern("normal frame 2");
  endtask

  // One frame a level, each level once
  task automatic run_levels;
    repeat (LEVEL_COUNT) @(negedge p2);
  endtask

  // Asynchronous reset in mid-tick, inputs cleared while it is held
  task automatic assert_reset(input string label);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #(RESET_SETTLE);
    expect_true(p1 === 1'b0 && p1e === 1'b0 && p2 === 1'b0 && en_out === 1'b0 && en_vbn === 1'b0 && sleep === 1'b0,
                {label, ": outputs and sleep low at once"});
    test_en = 1'b0;
    test_sel = 2'b00;
  endtask

  task automatic pulse_reset(input string label, input int tick);
    wait_tick(tick);
    assert_reset(label);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    expect_true(model_tick == 0 && p1 === 1'b1 && p1e === 1'b1 && p2 === 1'b0,
                {label, ": tick 0 one clock after release"});
    record_first_frame({label, ": first frame"});
    check_frame_pattern({label, ": next frame"});
  endtask

  task automatic run_reset_in_phase_2;
    pulse_reset("reset in phase 2", 10);
  endtask

  task automatic run_midframe_request;
    int falls_before;

    // Entry requested at tick 3 is taken at the end of tick 15
    wait_tick(3);
    test_en = 1'b1;
    test_sel = 2'b00;
    check_no_change_until_boundary("late entry");
    check_static_test_frame("late entry, first test frame", 1'b0, 1'b0);

    // Exit requested at tick 7 is taken at the end of tick 15
    wait_tick(7);
    test_en = 1'b0;
    check_no_change_until_boundary("late exit");
    falls_before = p1_falls;
    check_frame_pattern("first frame after exit");
    expect_true(p1_falls == falls_before + 1, "first frame after exit: p1 falls once");
  endtask

  task automatic run_bus_select;
    // Selection in normal mode is ignored
    wait_tick(2);
    test_sel = 2'b01;
    wait_frame_end;
    check_frame_pattern("select without test mode");

    // Enter with out selected
    wait_tick(9);
    test_en = 1'b1;
    check_no_change_until_boundary("enter with out");
    check_static_test_frame("out on the bus", 1'b1, 1'b0);

    // out to vbn: one frame released
    wait_tick(5);
    test_sel = 2'b10;
    check_no_change_until_boundary("out to vbn");
    check_static_test_frame("out to vbn, break frame", 1'b0, 1'b0);
    check_static_test_frame("vbn on the bus", 1'b0, 1'b1);

    // vbn to out: one frame released
    wait_tick(12);
    test_sel = 2'b01;
    check_no_change_until_boundary("vbn to out");
    check_static_test_frame("vbn to out, break frame", 1'b0, 1'b0);
    check_static_test_frame("out on the bus again", 1'b1, 1'b0);

    // 11 releases the bus at once, then vbn needs no break frame
    wait_tick(4);
    test_sel = 2'b11;
    check_no_change_until_boundary("out to 11");
    check_static_test_frame("11 releases the bus", 1'b0, 1'b0);
    wait_tick(4);
    test_sel = 2'b10;
    check_no_change_until_boundary("11 to vbn");
    check_static_test_frame("vbn after release", 1'b0, 1'b1);

    // 00 releases the bus
    wait_tick(8);
    test_sel = 2'b00;
    check_no_change_until_boundary("vbn to 00");
    check_static_test_frame("00 releases the bus", 1'b0, 1'b0);

    // Leaving test mode drops both enables at the boundary
    wait_tick(1);
    test_sel = 2'b01;
    wait_frame_end;
    check_static_test_frame("out before exit", 1'b1, 1'b0);
    wait_tick(10);
    test_en = 1'b0;
    check_no_change_until_boundary("exit with out");
    check_frame_pattern("normal after exit with out");
    test_sel = 2'b00;
  endtask

  task automatic run_reset_in_test_mode;
    wait_tick(6);
    test_en = 1'b1;
    test_sel = 2'b10;
    wait_frame_end;
    check_static_test_frame("vbn before reset", 1'b0, 1'b1);
    pulse_reset("reset in test mode", 8);
  endtask

  // pd at every tick of a normal frame, asleep for a little longer each time. A pd pulse that ends
  // before tick 15 is not seen.
  task automatic run_pd_every_tick;
    for (int tick = 0; tick < FRAME_TICKS; tick++) begin
      enter_sleep($sformatf("pd at tick %0d", tick), tick, 3 + tick);
      wake($sformatf("wake after pd at tick %0d", tick));
    end

    wait_tick(3);
    pd = 1'b1;
    wait_tick(12);
    pd = 1'b0;
    check_frame_pattern("pd pulse inside a frame is not taken");
  endtask

  // pd in test mode with each bus selection: the test frame ends, then sleep with the bus released.
  // With out on the bus, test mode is kept through sleep and the bus comes back in the first frame.
  task automatic run_pd_in_test_mode;
    for (int code = 0; code < 4; code++) begin
      string label;
      label = $sformatf("pd in test mode, select %02b", code[1:0]);
      wait_tick(2);
      test_en = 1'b1;
      test_sel = code[1:0];
      wait_frame_end;
      check_static_test_frame(label, code == 1, code == 2);
      enter_sleep(label, 6 + code, FRAME_TICKS);
      if (code == 1) begin
        pd = 1'b0;
        @(negedge clk);
        expect_true(sleep === 1'b0 && model_tick == 0, {label, ": awake at tick 0 one edge after pd falls"});
        check_static_test_ticks({label, ", first frame after wake"}, 1'b1, 1'b0);
        wait_tick(5);
        test_en = 1'b0;
        test_sel = 2'b00;
        check_no_change_until_boundary({label, ", exit"});
        check_frame_pattern({label, ", normal after exit"});
      end else begin
        test_en = 1'b0;
        test_sel = 2'b00;
        wake(label);
      end
    end
  endtask

  // Reset and power-down together
  task automatic run_pd_with_reset;
    int rises_before;

    // pd released while reset is held
    enter_sleep("pd released in reset", 9, 5);
    assert_reset("pd released in reset");
    @(negedge clk);
    pd = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    record_first_frame("pd released in reset: first frame");
    check_frame_pattern("pd released in reset: next frame");

    // Reset pulsed while asleep, pd kept high: asleep again at the first edge, no phase pulse
    enter_sleep("reset while asleep", 4, 7);
    rises_before = phase_rises;
    assert_reset("reset while asleep");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #(HALF_PERIOD / 2);
    expect_true(sleep === 1'b1, "reset while asleep: asleep at the first edge");
    check_asleep("reset while asleep", FRAME_TICKS);
    expect_true(phase_rises == rises_before, "reset while asleep: no phase pulse");
    wake("reset while asleep");

    // pd high through reset release, from a running frame
    wait_tick(11);
    rises_before = phase_rises;
    assert_reset("pd through reset release");
    pd = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    check_asleep("pd through reset release", 2 * FRAME_TICKS);
    expect_true(phase_rises == rises_before, "pd through reset release: no phase pulse");
    wake("pd through reset release");
  endtask

  // Watchdog in clock cycles
  // A hang ends the run without a summary, so it cannot be read as a count of failed checks.
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "watchdog: more than %0d cycles", MAX_CYCLES);
  end

  // Summary one step later, so that checks on the last edge are counted
  task automatic finish_run;
    #1;
    armed = 1'b0;
    $display("scenario %s", scenario);
    $display("checks %0d", checks);
`ifdef STAGE_MODEL
    $display("model_samples %0d", model_samples);
    $display("worst_error_mv %.3f", worst_error * 1e3);
    $display("follower_checks %0d", follower_checks);
    $display("worst_follower_mv %.3f", worst_follower * 1e3);
`endif
    $display("p2_pulses %0d", p2_pulses);
    $display("sleep_intervals %0d", sleep_intervals);
    $display("unknown_outputs %0d", unknown_outputs);
    $display("failures %0d", failures);
    $finish;
  endtask

  initial begin
    void'($value$plusargs("scenario=%s", scenario));

    run_reset;
    if (scenario == "all") begin
      run_pattern;
      run_levels;
      run_midframe_request;
      run_bus_select;
      run_reset_in_phase_2;
      run_reset_in_test_mode;
      run_pd_every_tick;
      run_pd_in_test_mode;
      run_pd_with_reset;
      run_levels;
    end else if (scenario == "midframe_request") begin
      run_midframe_request;
    end else if (scenario == "power_down") begin
      run_pd_every_tick;
      run_pd_in_test_mode;
      run_pd_with_reset;
    end else begin
      failures++;
      $display("FAIL unknown scenario %s", scenario);
    end
    finish_run();
  end

endmodule
