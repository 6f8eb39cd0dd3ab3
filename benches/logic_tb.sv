// Knitag logic testbench around the channel model

`timescale 1ns / 1ps

// Power-up of a bare sequencer
module power_up_test;

  localparam integer OUTPUTS = 15;

  // Start with every input undriven, as the supplies come up
  logic clk = 1'bx, rst_n = 1'bx, sync = 1'bz, test = 1'bz, dec = 1'bx, qmode = 1'bz;
  logic [5:0] delay = 6'bz, qcode = 6'bz;
  logic az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset;
  logic [5:0] q_bit;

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

  // Compare every output with its reset value, or with QTH mode once QMODE has been followed
  task automatic look(input string when, input bit charge_mode = 1'b0);
    logic [OUTPUTS-1:0] outputs, reset_values;
    string names[OUTPUTS];
    names = '{"q_bit[0]", "q_bit[1]", "q_bit[2]", "q_bit[3]", "q_bit[4]", "q_bit[5]", "q_reset", "q_on", "bot_ground",
              "hit", "probe_en", "cmp_strobe", "th_sel", "pk_track", "az_track"};
    outputs = {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit};
    reset_values = {6'b110000, ~charge_mode, charge_mode, 1'b1, 6'd0};
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        $display("reset test: %s is %b %s", names[bit_index], outputs[bit_index], when);
        ever_unknown[bit_index] = 1'b1;
      end else if (outputs[bit_index] !== reset_values[bit_index]) begin
        $display("FAIL reset test: %s is %b %s, %b expected", names[bit_index], outputs[bit_index], when,
                 reset_values[bit_index]);
        failures++;
      end
    end
  endtask

  initial begin
    $display("reset test: power-up with CLK stopped and SYNC, TEST, DELAY, QMODE and QCODE floating");

    // Pull RST_N low as the supplies come up
    #1 rst_n = 1'b0;
    #99 look("in reset with CLK stopped");

    // Start CLK while reset is held
    clock_on = 1'b1;
    #300 look("in reset with CLK running");

    // Drive the tester's inputs in QTH mode, leave DEC unknown and release reset between edges
    sync = 1'b0;
    test = 1'b0;
    delay = 6'd32;
    qmode = 1'b1;
    qcode = 6'd15;
    #111.3 rst_n = 1'b1;
    #0.5 look("just after RST_N rises");
    for (int cycles = 1; cycles <= 40; cycles++) begin
      @(posedge clk);
      // QMODE reaches q_on three cycles after the internal reset is released, two cycles after RST_N
      #1 if (cycles <= 5 || cycles % 10 == 0) look($sformatf("at cycle %0d after RST_N rises", cycles), cycles >= 5);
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
  localparam integer MIN_CHARGE_DELAY = 19;
  localparam real CODE_PE = 0.02;
  localparam integer BITS_ON = 2, BITS_OFF = 18;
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
  // In QTH mode the model trips within 0.01 pe of the programmed charge at the tester's DELAY (0.091, 0.291 and
  // 0.990 pe at codes 5, 15 and 50). The band is 0.03 pe plus 10% of the programmed charge.
  localparam real CHARGE_GUARD_PE = 0.03;
  localparam real CHARGE_GUARD_FRACTION = 0.1;
  // DELAY codes up to 19 hold the peak at cycle 19, on the pulse's rise, where code 15 trips near 0.62 pe.
  // Charges stay out of 0.4 to 1.0 pe there.
  localparam real RISE_LOW_PE = 0.4;
  localparam real RISE_HIGH_PE = 1.0;

  logic clk = 1'b0, rst_n = 1'bx, sync = 1'b0, test = 1'b0, qmode = 1'b0;
  logic [5:0] delay = 6'd0, qcode = 6'd15;
  logic dec, az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset;
  logic [5:0] q_bit;
  real anode_current = 0.0, vth = K_TH * THRESHOLD_PE;
  real shaper_out, held_baseline, held_peak, az_top, probe;

  sequencer sequencer (
      .clk, .rst_n, .sync, .test, .delay, .qmode, .qcode, .dec,
      .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en, .hit, .bot_ground, .q_on, .q_reset, .q_bit
  );

  knitag_channel channel (
      .anode_current, .vth, .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en, .bot_ground, .q_on, .q_reset,
      .q_bit, .dec, .shaper_out, .held_baseline, .held_peak, .az_top, .probe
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
                     PK_RISE = 6, BOT_FALL = 7, BOT_RISE = 8, RESET_FALL = 9, RESET_RISE = 10, BITS_RISE = 11,
                     BITS_FALL = 12, MARKS = 13;
  integer mark[MARKS], mark_count[MARKS];
  integer frames_started = 0, expected_peak = MIN_DELAY;
  real start_time = -1.0e9, sync_time = 0.0;
  bit hit_may_clear = 1'b0;
  logic [5:0] bits_seen = 6'd0;

  // Running frame as the bench started it
  string frame_label;
  real frame_charge;
  integer frame_code, frame_step_code;
  bit frame_started, frame_mode;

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
    bits_seen = 6'd0;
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
  always @(negedge bot_ground) note(BOT_FALL);
  always @(posedge bot_ground) note(BOT_RISE);
  always @(negedge q_reset) note(RESET_FALL);
  always @(posedge q_reset) note(RESET_RISE);
  always @(q_bit) if (q_bit !== 6'd0) begin
    note(BITS_RISE);
    bits_seen = q_bit;
  end else note(BITS_FALL);

  // HIT may change at cycle D+4 alone, apart from reset and TEST
  always @(hit) if (rst_n === 1'b1 && !(hit_may_clear && hit === 1'b0))
    check($sformatf("HIT changes to %b only at cycle D+4 = %0d, not at cycle %0d", hit, expected_peak + 4, cycle_now()),
          frames_started > 0 && cycle_now() == expected_peak + 4);

  // Check at every strobe that the comparator decides from its inputs, on the step of the frame's mode.
  // The preamplifier is never gated. In QTH mode th_sel stays low, so a preamplifier enabled by th_sel would leave
  // these decisions to the latch's own offset, and frames on both sides of the threshold would read alike.
  localparam real DECISION_MARGIN = 0.002;
  integer charge_strobes = 0, charge_hits = 0, threshold_strobes = 0;
  always @(posedge cmp_strobe) if (rst_n === 1'b1) begin : strobe_check
    real difference, step, expected_step;
    #0.1;
    difference = held_peak - az_top;
    step = az_top - held_baseline;
    if (frame_mode)
      expected_step = channel.alpha * frame_step_code * channel.q_unit * (BITS_OFF - BITS_ON) * PERIOD * 1e-9
                      / channel.q_cap;
    else expected_step = channel.threshold_pedestal + channel.alpha * vth;
    check($sformatf("%s: step %.4f mV on the AZ top plate at the strobe, %.4f mV expected", frame_label, 1e3 * step,
                    1e3 * expected_step),
          step - expected_step < 1e-6 + 1e-4 * expected_step && expected_step - step < 1e-6 + 1e-4 * expected_step);
    if (difference > DECISION_MARGIN || difference < -DECISION_MARGIN)
      check($sformatf("%s: comparator decides %b with the peak %.2f mV over the AZ top plate and th_sel %b",
                      frame_label, dec, 1e3 * difference, th_sel),
            dec === (difference > 0.0));
    if (frame_mode) begin
      charge_strobes++;
      if (dec === 1'b1) charge_hits++;
    end else threshold_strobes++;
  end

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

  // Decision that the model must give in VTH mode: 0 or 1, or -1 inside a guard band
  function automatic integer expected_hit(input real charge, input integer code);
    if (code <= MIN_DELAY) return (charge <= EARLY_MAX_PE) ? 0 : -1;
    if (code == 63) return (charge < LATE_LOW_PE) ? 0 : (charge > LATE_HIGH_PE) ? 1 : -1;
    if (code == tester_code) begin
      if (charge < THRESHOLD_PE - GUARD_PE) return 0;
      if (charge > THRESHOLD_PE + GUARD_PE) return 1;
    end
    return -1;
  endfunction

  // The same in QTH mode, where QCODE sets the threshold
  function automatic integer expected_charge_hit(input real charge, input integer code, input integer step_code);
    real threshold, guard;
    threshold = CODE_PE * step_code;
    guard = CHARGE_GUARD_PE + CHARGE_GUARD_FRACTION * threshold;
    if (step_code == 15 && code <= MIN_CHARGE_DELAY)
      return (charge < RISE_LOW_PE) ? 0 : (charge > RISE_HIGH_PE) ? 1 : -1;
    if (step_code == 15 && code == 63) return (charge < LATE_LOW_PE) ? 0 : (charge > LATE_HIGH_PE) ? 1 : -1;
    if (code == tester_code) begin
      if (charge < threshold - guard) return 0;
      if (charge > threshold + guard) return 1;
    end
    return -1;
  endfunction

  function automatic integer expected_decision(input real charge, input integer code, input bit mode,
                                               input integer step_code);
    return mode ? expected_charge_hit(charge, code, step_code) : expected_hit(charge, code);
  endfunction

  // Draw a charge clear of the guard band of a DELAY code
  function automatic real draw_charge(input integer code, input bit mode = 1'b0, input integer step_code = 15);
    real charge;
    for (int tries = 0; tries < 100; tries++) begin
      if (code <= MIN_DELAY && !mode) charge = uniform(0.0, EARLY_MAX_PE);
      else if (code == 63) charge = uniform(0.0, 4.0);
      else if (mode) charge = uniform(0.0, 2.0 * CODE_PE * step_code + 0.3);
      else charge = uniform(0.0, 2.0);
      if (expected_decision(charge, code, mode, step_code) >= 0) return charge;
    end
    $fatal(1, "logic bench: no charge drawn clear of the guard band at DELAY %0d", code);
  endfunction

  // Start a frame and check its SYNC latency
  task automatic frame_begin(input string label, input real charge, input integer code, input real phase,
                             input real width);
    integer count;
    frame_mode = qmode;
    frame_step_code = qcode;
    if (frame_mode)
      frame_label = $sformatf("%s (QTH mode, QCODE %0d, DELAY %0d, %.3f pe, SYNC %.1f ns after CLK, %.0f ns wide)",
                              label, frame_step_code, code, charge, phase, width);
    else
      frame_label = $sformatf("%s (DELAY %0d, %.3f pe, SYNC %.1f ns after CLK, %.0f ns wide)", label, code, charge,
                              phase, width);
    frame_charge = charge;
    frame_code = code;
    count = frames_started;
    delay = code;
    if (frame_mode) expected_peak = (code < MIN_CHARGE_DELAY) ? MIN_CHARGE_DELAY : code;
    else expected_peak = (code < MIN_DELAY) ? MIN_DELAY : code;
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
  // A cycle of -1 means that the edge must not come at all.
  task automatic frame_end();
    integer expected, peak, bits_on, bits_off;
    integer cycles[MARKS];
    string names[MARKS];
    if (!frame_started) begin
      check({frame_label, ": no decision"}, 1'b0);
      return;
    end
    expected = expected_decision(frame_charge, frame_code, frame_mode, frame_step_code);
    if (expected < 0) $fatal(1, "logic bench: %s lies inside a guard band", frame_label);
    peak = expected_peak;

    at_cycle(peak + 4);
    decisions++;
    check($sformatf("%s: HIT %b, expected %0d", frame_label, hit, expected), hit === expected[0]);

    at_cycle(peak + 6);
    bits_on = (frame_mode && frame_step_code != 0) ? BITS_ON : -1;
    bits_off = (frame_mode && frame_step_code != 0) ? BITS_OFF : -1;
    if (frame_mode)
      cycles = '{-1, peak, peak + 2, peak + 5, -1, peak + 6, peak + 6, -1, -1, 1, peak + 6, bits_on, bits_off};
    else
      cycles = '{1, peak, peak + 2, peak + 5, peak + 5, peak + 6, peak + 6, 1, peak + 5, -1, -1, -1, -1};
    names = '{"th_sel rises", "pk_track falls", "cmp_strobe rises", "cmp_strobe falls", "th_sel falls",
              "az_track rises", "pk_track rises", "bot_ground falls", "bot_ground rises", "q_reset falls",
              "q_reset rises", "q_bit rises", "q_bit falls"};
    for (int which = 0; which < MARKS; which++)
      if (cycles[which] < 0)
        check($sformatf("%s: %s never (%0d times)", frame_label, names[which], mark_count[which]),
              mark_count[which] == 0);
      else
        check($sformatf("%s: %s once at cycle %0d (cycle %0d, %0d times)", frame_label, names[which],
                        cycles[which], mark[which], mark_count[which]),
              mark[which] == cycles[which] && mark_count[which] == 1);
    if (frame_mode)
      check($sformatf("%s: q_bit %b during the window", frame_label, bits_seen),
            bits_seen === frame_step_code[5:0]);
    check($sformatf("%s: integrator %s", frame_label, frame_mode ? "on" : "off"), q_on === frame_mode);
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
    check($sformatf("%s: integrator in reset with every q_bit low", when), q_reset === 1'b1 && q_bit === 6'd0);
    check($sformatf("%s: bot_ground %b with q_on %b", when, bot_ground, q_on), bot_ground === ~q_on);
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
               {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit}
               === {6'b110000, 3'b101, 6'd0});
      #104.3 rst_n = 1'b1;
      wait_cycles(3);
      check_idle($sformatf("after reset at cycle %0d", cycles[index]), 1'b0);
      check("HIT low after reset", hit === 1'b0);
      spaced_frame("frame after reset", index == 1 ? 0.0 : 0.55, tester_code, phases[index + 5], 100.0);
    end
  endtask

  // Set QMODE while idle and check that q_on follows on the third edge, before the next SYNC
  task automatic set_mode(input bit mode);
    integer edges;
    wait_for_time(next_sync);
    check($sformatf("sequencer idle when QMODE is set to %b", mode), az_track === 1'b1 && probe_en === 1'b0);
    qmode = mode;
    edges = 0;
    while (q_on !== mode && edges < 10) begin
      @(posedge clk);
      #1 edges++;
    end
    check($sformatf("q_on follows QMODE %b on the third edge while idle (edge %0d)", mode, edges), edges == 3);
    check_idle($sformatf("idle after QMODE %b", mode), 1'b0);
  endtask

  task automatic charge_frames();
    integer codes[3] = '{5, 15, 50};
    real threshold, guard;
    $display("QTH mode: frames on both sides of the threshold at QCODE 5, 15 and 50");
    set_mode(1'b1);
    foreach (codes[index]) begin
      qcode = codes[index];
      threshold = CODE_PE * codes[index];
      guard = CHARGE_GUARD_PE + CHARGE_GUARD_FRACTION * threshold;
      spaced_frame("QTH frame", 0.0, tester_code, phases[index], 100.0);
      if (threshold - guard > 0.015)
        spaced_frame("QTH frame just below the threshold", threshold - guard - 0.01, tester_code, phases[index + 1],
                     50.0);
      spaced_frame("QTH frame just above the threshold", threshold + guard + 0.01, tester_code, phases[index + 2],
                   100.0);
      spaced_frame("QTH frame at half the threshold", (threshold - guard) / 2.0, tester_code, phases[index + 3],
                   400.0);
      spaced_frame("QTH frame at twice the threshold", 2.0 * threshold + 0.1, tester_code, phases[index + 4], 50.0);
      spaced_frame("QTH frame at 5 pe", 5.0, tester_code, phases[index + 5], 100.0);
    end

    $display("QTH mode: QCODE 0, 1 and 63, and DELAY codes 0, 18, 19 and 63");
    qcode = 6'd0;
    spaced_frame("QTH frame at QCODE 0", 0.1, tester_code, 3.0, 100.0);
    qcode = 6'd1;
    spaced_frame("QTH frame at QCODE 1", 0.3, tester_code, 11.0, 100.0);
    qcode = 6'd63;
    spaced_frame("QTH frame at QCODE 63", 0.9, tester_code, 18.0, 100.0);
    spaced_frame("QTH frame at QCODE 63", 1.8, tester_code, 22.0, 50.0);
    qcode = 6'd15;
    spaced_frame("QTH DELAY 0", 0.2, 0, 0.1, 100.0);
    spaced_frame("QTH DELAY 0", 1.5, 0, 12.5, 50.0);
    spaced_frame("QTH DELAY 18", 0.3, 18, 7.0, 100.0);
    spaced_frame("QTH DELAY 18", 2.0, 18, 24.9, 100.0);
    spaced_frame("QTH DELAY 19", 0.1, 19, 18.0, 400.0);
    spaced_frame("QTH DELAY 19", 1.2, 19, 3.0, 100.0);
    spaced_frame("QTH DELAY 63", 0.8, 63, 11.0, 100.0);
    spaced_frame("QTH DELAY 63", 2.5, 63, 22.0, 50.0);

    // QCODE is registered at cycle 0, so a change at cycle 1 waits for the next frame
    $display("QTH mode: QCODE and QMODE changed mid-frame");
    qcode = 6'd50;
    spaced_begin("QCODE moved from 50 to 5 at cycle 1", 0.5, tester_code, 12.5, 100.0);
    at_cycle(1);
    qcode = 6'd5;
    frame_end();
    spaced_frame("frame after the QCODE change", 0.5, tester_code, 7.0, 100.0);

    // QMODE dropped mid-frame takes effect after the re-arm
    qcode = 6'd15;
    spaced_begin("QMODE dropped at cycle 2", 0.6, tester_code, 3.0, 100.0);
    at_cycle(2);
    qmode = 1'b0;
    frame_end();
    at_cycle(REARM_CYCLE - 2);
    check("q_on held while the frame runs", q_on === 1'b1 && bot_ground === 1'b0);
    at_cycle(REARM_CYCLE + 2);
    check("q_on follows QMODE one edge after the re-arm", q_on === 1'b0 && bot_ground === 1'b1);
    spaced_frame("VTH frame after QTH", 0.15, tester_code, 24.9, 100.0);

    // QMODE raised mid-frame takes effect after the re-arm
    qcode = 6'd5;
    spaced_begin("QMODE raised at cycle 2", 0.15, tester_code, 11.0, 100.0);
    at_cycle(2);
    qmode = 1'b1;
    frame_end();
    at_cycle(REARM_CYCLE - 2);
    check("q_on stays low while the frame runs", q_on === 1'b0 && bot_ground === 1'b1);
    at_cycle(REARM_CYCLE + 2);
    check("q_on follows QMODE one edge after the re-arm", q_on === 1'b1 && bot_ground === 1'b0);
    spaced_frame("QTH frame after VTH", 0.15, tester_code, 0.1, 100.0);
  endtask

  task automatic charge_test_and_reset();
    integer count;
    integer cycles[2];
    $display("QTH mode: TEST and reset");

    // TEST holds both modes in track with no step
    wait_for_time(next_sync);
    test = 1'b1;
    hit_may_clear = 1'b1;
    wait_cycles(5);
    check_idle("TEST in QTH mode", 1'b1);
    check("TEST in QTH mode keeps the integrator on", q_on === 1'b1 && bot_ground === 1'b0);
    count = frames_started;
    fire(7.0, 100.0, 1'b1, 1.0);
    next_sync = sync_time + SPACING;
    wait_cycles(60);
    check("SYNC in TEST starts no frame in QTH mode", frames_started == count);
    check_idle("SYNC in TEST in QTH mode", 1'b1);
    test = 1'b0;
    wait_cycles(5);
    hit_may_clear = 1'b0;
    check_idle("TEST released in QTH mode", 1'b0);
    check("QTH mode kept through TEST", q_on === 1'b1);
    spaced_frame("QTH frame after TEST", 0.9, tester_code, 18.0, 100.0);

    // Reset in the bit window and after the strobe
    for (int index = 0; index < 2; index++) begin
      spaced_frame("QTH hit before reset", 1.4, tester_code, phases[index + 2], 100.0);
      spaced_begin("QTH frame cut by reset", 1.6, tester_code, phases[index + 6], 50.0);
      cycles = '{5, expected_peak + 3};
      at_cycle(cycles[index]);
      #3 rst_n = 1'b0;
      #1 check($sformatf("reset at cycle %0d in QTH mode: outputs back to their reset values at once", cycles[index]),
               {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit}
               === {6'b110000, 3'b101, 6'd0});
      #104.3 rst_n = 1'b1;
      wait_cycles(6);
      check_idle($sformatf("after reset at cycle %0d in QTH mode", cycles[index]), 1'b0);
      check("QMODE followed again after reset", q_on === 1'b1);
      check("HIT low after reset", hit === 1'b0);
      spaced_frame("QTH frame after reset", index == 1 ? 0.0 : 0.55, tester_code, phases[index + 5], 100.0);
    end
  endtask

  task automatic random_frames();
    integer code, choice, step_code;
    bit mode;
    real charge;
    $display("random frames: %0d, seed %0d", RANDOM_FRAMES, seed);
    for (int index = 1; index <= RANDOM_FRAMES; index++) begin
      // Pick the mode and set its pins while the last frame still runs
      mode = ($unsigned($random(seed)) % 3) == 0;
      choice = $unsigned($random(seed)) % 20;
      if (mode) begin
        choice = $unsigned($random(seed)) % 20;
        step_code = (choice < 6) ? 5 : (choice < 14) ? 15 : 50;
        code = tester_code;
        if (step_code == 15 && choice >= 11) code = (choice < 13) ? 63 : (choice == 13) ? 19 : 4;
      end else begin
        step_code = $unsigned($random(seed)) % 64;
        code = (choice < 14) ? tester_code : (choice < 17) ? 63 : (choice < 19) ? 4 : 0;
      end
      qmode = mode;
      qcode = step_code;
      charge = draw_charge(code, mode, step_code);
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
    charge_frames();
    charge_test_and_reset();
    random_frames();

    // Both decisions at the strobes in QTH mode, where th_sel stays low
    check($sformatf("QTH strobes decide both ways (%0d hits in %0d strobes), VTH strobes %0d", charge_hits,
                    charge_strobes, threshold_strobes),
          charge_hits > 0 && charge_hits < charge_strobes && threshold_strobes > 0);

    $display("%0d frames decided, %0d checks, %0d failed", decisions, checks, failures);
    $display("failures = %0d", failures);
    $display("logic bench done");
    $finish;
  end

endmodule
