// Knitag logic testbench around the channel model

`timescale 1ns / 1ps

// Power-up of a bare sequencer
module power_up_test;

  localparam integer OUTPUTS = 6;

  // Start with every input undriven, as the supplies come up
  logic clk = 1'bx, rst_n = 1'bx, sync = 1'bz, test = 1'bz, dec = 1'bx;
  logic [5:0] delay = 6'bz;
  logic az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;

  integer unknown_outputs = 0, failures = 0;
  bit done = 1'b0, clock_on = 1'b0;
  logic [OUTPUTS-1:0] ever_unknown = '0;

  sequencer sequencer (.*);

  always begin
    wait (clock_on);
    clk = 1'b1;
    #12.5 clk = 1'b0;
    #12.5;
  end

  // Compare every output with its reset value
  task automatic look(input string when);
    logic [OUTPUTS-1:0] outputs, reset_values;
    string names[OUTPUTS];
    names = '{"hit", "probe_en", "cmp_strobe", "th_sel", "pk_track", "az_track"};
    outputs = {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit};
    reset_values = 6'b110000;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        $display("reset test: %s is %b %s", names[bit_index], outputs[bit_index], when);
        ever_unknown[bit_index] = 1'b1;
      end else if (outputs[bit_index] !== reset_values[bit_index]) begin
        $display("FAIL reset test: %s is %b %s, its reset value is %b", names[bit_index], outputs[bit_index], when,
                 reset_values[bit_index]);
        failures++;
      end
    end
  endtask

  initial begin
    $display("reset test: power-up with CLK stopped and SYNC, TEST, DELAY floating");

    // Pull RST_N low as the supplies come up
    #1 rst_n = 1'b0;
    #99 look("in reset with CLK stopped");

    // Start CLK while reset is held
    clock_on = 1'b1;
    #300 look("in reset with CLK running");

    // Drive the tester's inputs, leave DEC unknown and release reset between edges
    sync = 1'b0;
    test = 1'b0;
    delay = 6'd32;
    #111.3 rst_n = 1'b1;
    #0.5 look("just after RST_N rises");
    for (int cycles = 1; cycles <= 40; cycles++) begin
      @(posedge clk);
      #1 if (cycles <= 4 || cycles % 10 == 0) look($sformatf("at cycle %0d after RST_N rises", cycles));
    end

    unknown_outputs = $countones(ever_unknown);
    clock_on = 1'b0;
    done = 1'b1;
  end

endmodule

// Frames of the sequencer and the channel model
module logic_tb;

  localparam real PERIOD = 25.0;
  localparam real PE_CHARGE = 0.144e-12;
  localparam real K_TH = 0.2 / 0.945;
  localparam real THRESHOLD_PE = 0.3;
  localparam real PULSE_LEAD = 20.0;
  localparam real PROBE_DELAY = 10.0;
  localparam integer SYNC_LATENCY = 3;
  localparam integer MIN_DELAY = 4;
  localparam integer REARM_CYCLE = 150;
  localparam real SPACING = REARM_CYCLE * PERIOD + 100.0;
  localparam integer RANDOM_FRAMES = 240;
  localparam real TIME_LIMIT = 5.0e6;

  // Guard bands around each DELAY's trip charge.
  // At the tester's DELAY the model trips at 0.29 pe, and SYNC phase and a 5 pe frame one re-arm earlier move that
  // by under 0.01 pe. The 0.1 pe band also covers the 0.08 pe threshold error that the limits allow.
  localparam real GUARD_PE = 0.1;
  // At DELAY 63 the peak is held at about a fifth of its top, so the model trips at 1.32 to 1.44 pe over the
  // SYNC phase. Charges stay out of 1.0 to 2.0 pe.
  localparam real LATE_LOW_PE = 1.0;
  localparam real LATE_HIGH_PE = 2.0;
  // At cycle 4 the shaper has barely left its baseline (0.5 to 1.1 mV/pe held against 58 mV), so up to
  // 5 pe never trips.
  localparam real EARLY_MAX_PE = 5.0;

  logic clk = 1'b0, rst_n = 1'bx, sync = 1'b0, test = 1'b0;
  logic [5:0] delay = 6'd0;
  logic dec, az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;
  real anode_current = 0.0, vth = K_TH * THRESHOLD_PE;
  real shaper_out, held_baseline, held_peak, probe;

  sequencer sequencer (
      .clk, .rst_n, .sync, .test, .delay, .dec,
      .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en, .hit
  );

  knitag_channel channel (
      .anode_current, .vth, .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en,
      .dec, .shaper_out, .held_baseline, .held_peak, .probe
  );

  power_up_test power_up ();

  // Clock edges as in the model's own testbench
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #12.5 clk = 1'b0;
      #12.5;
    end
  end

  integer failures = 0, checks = 0, decisions = 0;
  integer seed = 1;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Phase marks of the running frame, in cycles from cycle 0
  localparam integer TH_RISE = 0, PK_FALL = 1, STROBE_RISE = 2, STROBE_FALL = 3, TH_FALL = 4, AZ_RISE = 5,
                     PK_RISE = 6, MARKS = 7;
  integer mark[MARKS], mark_count[MARKS];
  integer frames_started = 0, expected_peak = MIN_DELAY;
  real start_time = -1.0e9, sync_time = 0.0;
  bit hit_may_clear = 1'b0;

  function automatic integer cycle_now();
    real elapsed;
    integer cycles;
    elapsed = $realtime - start_time;
    cycles = $rtoi(elapsed / PERIOD + 0.5);
    if (elapsed - cycles * PERIOD > 0.01 || cycles * PERIOD - elapsed > 0.01) return -2;
    return cycles;
  endfunction

  task automatic note(input integer which);
    if (rst_n !== 1'b1) return;
    if (mark_count[which] == 0) mark[which] = cycle_now();
    mark_count[which]++;
  endtask

  always @(negedge az_track) if (rst_n === 1'b1) begin
    frames_started++;
    start_time = $realtime;
    for (int which = 0; which < MARKS; which++) begin
      mark[which] = -1;
      mark_count[which] = 0;
    end
  end
  always @(posedge th_sel) note(TH_RISE);
  always @(negedge pk_track) note(PK_FALL);
  always @(posedge cmp_strobe) note(STROBE_RISE);
  always @(negedge cmp_strobe) note(STROBE_FALL);
  always @(negedge th_sel) note(TH_FALL);
  always @(posedge az_track) note(AZ_RISE);
  always @(posedge pk_track) note(PK_RISE);

  // HIT may change at cycle D+4 alone, apart from reset and TEST
  always @(hit) if (rst_n === 1'b1 && !(hit_may_clear && hit === 1'b0))
    check($sformatf("HIT changes to %b only at cycle D+4 = %0d, not at cycle %0d", hit, expected_peak + 4, cycle_now()),
          frames_started > 0 && cycle_now() == expected_peak + 4);

  // Anode pulse of 5 ns with 1 ns ramps, in 0.1 ns steps
  real pulse_charge = 0.0, sync_width = 100.0;
  event sync_go, pulse_go;

  task automatic inject(input real charge);
    real amplitude;
    amplitude = charge * PE_CHARGE / 5e-9;
    repeat (10) #0.1 anode_current = anode_current + amplitude / 10.0;
    #4;
    repeat (10) #0.1 anode_current = anode_current - amplitude / 10.0;
    anode_current = 0.0;
  endtask

  always @(sync_go) begin
    sync = 1'b1;
    #(sync_width) sync = 1'b0;
  end
  always @(pulse_go) begin
    #(PULSE_LEAD);
    inject(pulse_charge);
  end

  // Raise SYNC phase ns after a CLK edge, with the laser pulse 20 ns later
  task automatic fire(input real phase, input real width, input bit with_pulse, input real charge);
    @(posedge clk);
    #(phase);
    sync_time = $realtime;
    sync_width = width;
    pulse_charge = charge;
    ->sync_go;
    if (with_pulse) ->pulse_go;
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // Wait until 1 ns after the given cycle of the running frame
  task automatic at_cycle(input integer cycle);
    real wait_time;
    wait_time = start_time + cycle * PERIOD + 1.0 - $realtime;
    if (wait_time > 0.0) #(wait_time);
  endtask

  task automatic wait_for_time(input real target);
    if (target > $realtime) #(target - $realtime);
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * (($random(seed) & 32'h7fff_ffff) / 2147483648.0);
  endfunction

  integer tester_code = 32;

  // Decision that the model must give: 0 or 1, or -1 inside a guard band
  function automatic integer expected_hit(input real charge, input integer code);
    if (code <= MIN_DELAY) return (charge <= EARLY_MAX_PE) ? 0 : -1;
    if (code == 63) return (charge < LATE_LOW_PE) ? 0 : (charge > LATE_HIGH_PE) ? 1 : -1;
    if (code == tester_code) begin
      if (charge < THRESHOLD_PE - GUARD_PE) return 0;
      if (charge > THRESHOLD_PE + GUARD_PE) return 1;
    end
    return -1;
  endfunction

  // Draw a charge clear of the guard band of a DELAY code
  function automatic real draw_charge(input integer code);
    real charge;
    for (int tries = 0; tries < 100; tries++) begin
      if (code <= MIN_DELAY) charge = uniform(0.0, EARLY_MAX_PE);
      else if (code == 63) charge = uniform(0.0, 4.0);
      else charge = uniform(0.0, 2.0);
      if (expected_hit(charge, code) >= 0) return charge;
    end
    $fatal(1, "logic bench: no charge drawn clear of the guard band at DELAY %0d", code);
  endfunction

  string frame_label;
  real frame_charge;
  integer frame_code;
  bit frame_started;

  // Start a frame and check its SYNC latency
  task automatic frame_begin(input string label, input real charge, input integer code, input real phase,
                             input real width);
    integer count;
    frame_label = $sformatf("%s (DELAY %0d, %.3f pe, SYNC %.1f ns after CLK, %.0f ns wide)", label, code, charge,
                            phase, width);
    frame_charge = charge;
    frame_code = code;
    count = frames_started;
    delay = code;
    expected_peak = (code < MIN_DELAY) ? MIN_DELAY : code;
    fire(phase, width, 1'b1, charge);
    frame_started = 1'b0;
    repeat (4) if (!frame_started) begin
      @(posedge clk);
      #1 frame_started = frames_started > count;
    end
    check({frame_label, ": SYNC starts a frame"}, frame_started && frames_started == count + 1);
    if (frame_started)
      check($sformatf("%s: cycle 0 comes %.1f ns after SYNC, two to three cycles", frame_label, start_time - sync_time),
            start_time - sync_time > 2 * PERIOD && start_time - sync_time <= 3 * PERIOD);
  endtask

  // Check the decision at D+4 and every phase edge at D+6
  task automatic frame_end();
    integer expected, peak;
    integer cycles[MARKS];
    string names[MARKS];
    if (!frame_started) begin
      check({frame_label, ": no decision"}, 1'b0);
      return;
    end
    expected = expected_hit(frame_charge, frame_code);
    if (expected < 0) $fatal(1, "logic bench: %s lies inside a guard band", frame_label);
    peak = expected_peak;

    at_cycle(peak + 4);
    decisions++;
    check($sformatf("%s: HIT %b, expected %0d", frame_label, hit, expected), hit === expected[0]);

    at_cycle(peak + 6);
    cycles = '{1, peak, peak + 2, peak + 5, peak + 5, peak + 6, peak + 6};
    names = '{"th_sel rises", "pk_track falls", "cmp_strobe rises", "cmp_strobe falls", "th_sel falls",
              "az_track rises", "pk_track rises"};
    for (int which = 0; which < MARKS; which++)
      check($sformatf("%s: %s once at cycle %0d (cycle %0d, %0d times)", frame_label, names[which], cycles[which],
                      mark[which], mark_count[which]),
            mark[which] == cycles[which] && mark_count[which] == 1);
  endtask

  task automatic run_frame(input string label, input real charge, input integer code, input real phase,
                           input real width);
    frame_begin(label, charge, code, phase, width);
    frame_end();
  endtask

  // Check the idle outputs
  task automatic check_idle(input string when, input bit in_test);
    check($sformatf("%s: both holds track", when), az_track === 1'b1 && pk_track === 1'b1);
    check($sformatf("%s: th_sel and cmp_strobe low", when), th_sel === 1'b0 && cmp_strobe === 1'b0);
    check($sformatf("%s: probe_en %b", when, in_test), probe_en === in_test);
  endtask

  // Time the probe peak in TEST and set DELAY, as the tester does
  task automatic tester_procedure();
    real probe_start, probe_peak, probe_peak_time;
    integer count;
    test = 1'b1;
    hit_may_clear = 1'b1;
    wait_cycles(5);
    check_idle("TEST after reset", 1'b1);
    check("TEST holds HIT low", hit === 1'b0);

    count = frames_started;
    fire(7.0, 100.0, 1'b1, 2.0);
    probe_start = probe;
    probe_peak = probe;
    probe_peak_time = 0.0;
    repeat (1800) begin
      #1;
      if (probe > probe_peak) begin
        probe_peak = probe;
        probe_peak_time = $realtime - sync_time;
      end
    end
    check("SYNC in TEST starts no frame", frames_started == count && az_track === 1'b1);
    check($sformatf("probe follows the 2 pe pulse in TEST (%.3f V over %.3f V)", probe_peak - probe_start, probe_start),
          probe_peak - probe_start > 0.2);

    tester_code = $rtoi((probe_peak_time - PROBE_DELAY) / PERIOD + 0.5) - SYNC_LATENCY;
    if (tester_code < 0) tester_code = 0;
    if (tester_code > 63) tester_code = 63;
    $display("tester procedure: probe peak %.0f ns after SYNC, DELAY %0d", probe_peak_time, tester_code);
    check($sformatf("tester DELAY %0d lies between 8 and 56, clear of the other DELAY classes", tester_code),
          tester_code >= 8 && tester_code <= 56);
    delay = tester_code;

    test = 1'b0;
    wait_cycles(5);
    hit_may_clear = 1'b0;
    check_idle("TEST released", 1'b0);
  endtask

  real next_sync = 0.0;
  real phases[8] = '{0.1, 3.0, 7.0, 11.0, 12.5, 18.0, 22.0, 24.9};
  real widths[4] = '{50.0, 100.0, 400.0, 1500.0};

  // Keep SYNC edges 100 ns clear of the re-arm
  task automatic spaced_frame(input string label, input real charge, input integer code, input real phase,
                              input real width);
    wait_for_time(next_sync);
    run_frame(label, charge, code, phase, width);
    next_sync = sync_time + SPACING;
  endtask

  task automatic spaced_begin(input string label, input real charge, input integer code, input real phase,
                              input real width);
    wait_for_time(next_sync);
    frame_begin(label, charge, code, phase, width);
    next_sync = sync_time + SPACING;
  endtask

  // Groups of frames
  task automatic sync_phases();
    $display("SYNC phases: 8 phases against CLK, 50 and 100 ns wide");
    foreach (phases[index]) begin
      spaced_frame("SYNC phase", index % 2 ? 0.1 : 0.6, tester_code, phases[index], 50.0);
      spaced_frame("SYNC phase", index % 2 ? 0.6 : 0.1, tester_code, phases[index], 100.0);
    end
  endtask

  task automatic rearm();
    integer count;
    real first_sync;
    $display("re-arm: SYNC edges before cycle %0d ignored, after it taken", REARM_CYCLE);
    for (int index = 0; index < 3; index++) begin
      spaced_frame("frame before the spurious SYNC", 1.0, tester_code, phases[3 * index], 100.0);
      first_sync = sync_time;
      count = frames_started;

      // Spurious SYNC edges carry no laser pulse
      at_cycle(REARM_CYCLE - 11);
      fire(phases[3 * index + 1], 50.0, 1'b0, 0.0);
      wait_cycles(5);
      check($sformatf("SYNC after cycle %0d starts no frame", REARM_CYCLE - 10), frames_started == count);
      at_cycle(REARM_CYCLE - 5);
      fire(phases[3 * index + 2], 50.0, 1'b0, 0.0);
      wait_cycles(5);
      check($sformatf("SYNC seen at cycle %0d starts no frame", REARM_CYCLE - 1), frames_started == count);
      check("HIT kept through the ignored SYNC edges", hit === 1'b1);
    end

    // SYNC seen at the re-arm cycle, exactly REARM_CYCLE cycles after the last
    for (int index = 0; index < 3; index++) begin
      spaced_frame("frame before the shortest period", 0.5, tester_code, phases[3 * index + 1], 100.0);
      at_cycle(REARM_CYCLE - 4);
      run_frame("SYNC one shortest period after the last", 0.1, tester_code, phases[3 * index + 1], 50.0);
      next_sync = sync_time + SPACING;
    end
    for (int index = 0; index < 3; index++) begin
      spaced_frame("frame before the re-arm", 0.5, tester_code, phases[(3 * index + 2) % 8], 100.0);
      at_cycle(REARM_CYCLE - 1);
      run_frame("SYNC just after the re-arm", 0.1, tester_code, phases[3 * index + 1], 50.0);
      next_sync = sync_time + SPACING;
    end

    // Spurious SYNC while the peak is held
    spaced_begin("frame with SYNC at cycle D", 0.7, tester_code, 12.5, 100.0);
    count = frames_started;
    at_cycle(expected_peak);
    fire(5.0, 100.0, 1'b0, 0.0);
    frame_end();
    check("SYNC at cycle D starts no frame", frames_started == count);
  endtask

  task automatic delay_codes();
    $display("DELAY codes 0, 3, 4 and 63, and DELAY changed mid-frame");
    spaced_frame("hit before DELAY 0", 1.0, tester_code, 3.0, 100.0);
    spaced_frame("DELAY 0", 5.0, 0, 18.0, 50.0);
    spaced_frame("hit before DELAY 4", 1.5, tester_code, 7.0, 100.0);
    spaced_frame("DELAY 4", 2.0, 4, 24.9, 100.0);
    spaced_frame("DELAY 3", 0.5, 3, 0.1, 50.0);
    spaced_frame("DELAY 63", 3.0, 63, 11.0, 100.0);
    spaced_frame("DELAY 63", 0.7, 63, 22.0, 50.0);
    spaced_frame("DELAY 63", 2.5, 63, 0.1, 400.0);
    spaced_frame("DELAY 63", 0.0, 63, 24.9, 50.0);

    // DELAY is registered at cycle 0, so later changes wait for the next frame
    spaced_begin("DELAY moved to 63 at cycle 2", 0.8, tester_code, 12.5, 100.0);
    at_cycle(2);
    delay = 6'd63;
    frame_end();
    spaced_begin("DELAY moved to 0 at cycle 2", 3.5, 63, 3.0, 100.0);
    at_cycle(2);
    delay = 6'd0;
    frame_end();
  endtask

  task automatic test_mid_frame();
    integer count;
    real probe_start, probe_peak;
    $display("TEST asserted and released mid-frame");

    // TEST high and low again within one frame is never taken
    spaced_begin("frame with a TEST pulse", 0.9, tester_code, 7.0, 100.0);
    at_cycle(10);
    test = 1'b1;
    at_cycle(60);
    test = 1'b0;
    frame_end();
    at_cycle(REARM_CYCLE + 6);
    check("TEST pulse within a frame never reaches probe_en", probe_en === 1'b0);
    spaced_frame("frame after the TEST pulse", 0.05, tester_code, 18.0, 50.0);

    // TEST raised mid-frame is taken after the re-arm
    spaced_frame("hit before TEST", 1.2, tester_code, 22.0, 100.0);
    spaced_begin("frame with TEST raised at cycle 10", 0.45, tester_code, 3.0, 100.0);
    at_cycle(10);
    test = 1'b1;
    frame_end();
    at_cycle(REARM_CYCLE - 2);
    check("TEST waits while the frame runs", probe_en === 1'b0 && hit === 1'b1);
    hit_may_clear = 1'b1;
    at_cycle(REARM_CYCLE + 6);
    check_idle("TEST after the frame", 1'b1);
    check("TEST clears HIT", hit === 1'b0);

    // SYNC in TEST holds nothing, and TEST falls during its pulse
    wait_for_time(next_sync);
    count = frames_started;
    fire(12.5, 100.0, 1'b1, 1.0);
    next_sync = sync_time + SPACING;
    probe_start = probe;
    probe_peak = probe;
    repeat (500) begin
      #1;
      if (probe > probe_peak) probe_peak = probe;
    end
    test = 1'b0;
    wait_cycles(5);
    check("SYNC in TEST starts no frame", frames_started == count);
    check($sformatf("probe rises with the pulse in TEST (%.3f V)", probe_peak - probe_start), probe_peak - probe_start > 0.05);
    check_idle("TEST released mid-frame", 1'b0);
    check("HIT stays low after TEST", hit === 1'b0);
    hit_may_clear = 1'b0;
    spaced_frame("frame after TEST", 1.1, tester_code, 11.0, 100.0);
    spaced_frame("frame after TEST", 0.15, tester_code, 24.9, 50.0);
  endtask

  task automatic reset_mid_frame();
    integer cycles[3];
    $display("reset mid-frame at cycles 1, D+3 and D+5");
    for (int index = 0; index < 3; index++) begin
      spaced_frame("hit before reset", 1.4, tester_code, phases[index + 4], 100.0);
      spaced_begin("frame cut by reset", 1.6, tester_code, phases[index + 1], 50.0);
      cycles = '{1, expected_peak + 3, expected_peak + 5};
      at_cycle(cycles[index]);
      #3 rst_n = 1'b0;
      #1 check($sformatf("reset at cycle %0d: outputs back to their reset values at once", cycles[index]),
               {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit} === 6'b110000);
      #104.3 rst_n = 1'b1;
      wait_cycles(3);
      check_idle($sformatf("after reset at cycle %0d", cycles[index]), 1'b0);
      check("HIT low after reset", hit === 1'b0);
      spaced_frame("frame after reset", index == 1 ? 0.0 : 0.55, tester_code, phases[index + 5], 100.0);
    end
  endtask

  task automatic random_frames();
    integer code, choice;
    real charge;
    $display("random frames: %0d, seed %0d", RANDOM_FRAMES, seed);
    for (int index = 1; index <= RANDOM_FRAMES; index++) begin
      choice = $unsigned($random(seed)) % 20;
      code = (choice < 14) ? tester_code : (choice < 17) ? 63 : (choice < 19) ? 4 : 0;
      charge = draw_charge(code);
      wait_for_time(next_sync + uniform(0.0, 900.0));
      run_frame($sformatf("random frame %0d", index), charge, code, uniform(0.05, 24.95),
                widths[$unsigned($random(seed)) % 4]);
      next_sync = sync_time + SPACING;
      if (index % 40 == 0) $display("random frames: %0d of %0d, %0d failures so far", index, RANDOM_FRAMES, failures);
    end
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // Time-out that leaves no closing line
    fork
      begin
        #(TIME_LIMIT);
        $display("logic bench: time-out at %0.0f ns", $realtime);
        $finish;
      end
    join_none

    // Hold this sequencer in reset through the power-up test
    #1 rst_n = 1'b0;
    wait (power_up.done);
    failures += power_up.failures;
    $display("unknown_outputs = %0d", power_up.unknown_outputs);
    @(posedge clk);
    #7.3 rst_n = 1'b1;
    wait_cycles(3);
    check_idle("after the first reset", 1'b0);
    check("HIT low after the first reset", hit === 1'b0);

    $display("tester procedure in TEST");
    tester_procedure();
    next_sync = $realtime + SPACING;

    sync_phases();
    rearm();
    delay_codes();
    test_mid_frame();
    reset_mid_frame();
    random_frames();

    $display("%0d frames decided, %0d checks, %0d failed", decisions, checks, failures);
    $display("failures = %0d", failures);
    $display("logic bench done");
    $finish;
  end

endmodule
