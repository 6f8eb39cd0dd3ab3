// Sequencer frame and sequence test

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 25.0;
  localparam integer REARM_CYCLE = 150;

  logic clk = 1'b0, rst_n = 1'b1, sync = 1'b0, test = 1'b0, dec = 1'b0;
  logic [5:0] delay = 6'd36;
  logic az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;

  integer passed = 0, failed = 0;
  integer cycle = 0;
  integer az_falls = 0;
  integer start_cycle = -1;
  real sync_time = 0.0, start_time = 0.0;

  integer th_rise, pk_fall, strobe_rise, strobe_fall, th_fall, track_rise, hit_change;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // Record the cycle of every phase edge
  always @(negedge az_track) if (rst_n) begin
    az_falls    = az_falls + 1;
    start_cycle = cycle;
    start_time  = $realtime;
  end
  always @(posedge th_sel) th_rise = cycle - start_cycle;
  always @(negedge th_sel) th_fall = cycle - start_cycle;
  always @(negedge pk_track) pk_fall = cycle - start_cycle;
  always @(posedge cmp_strobe) strobe_rise = cycle - start_cycle;
  always @(negedge cmp_strobe) strobe_fall = cycle - start_cycle;
  always @(posedge az_track) if (start_cycle >= 0) track_rise = cycle - start_cycle;
  always @(hit) hit_change = cycle - start_cycle;

  task automatic check(input string what, input bit ok);
    if (ok) passed = passed + 1;
    else begin
      failed = failed + 1;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic clear_marks;
    th_rise = -1; pk_fall = -1; strobe_rise = -1; strobe_fall = -1;
    th_fall = -1; track_rise = -1; hit_change = -1;
  endtask

  // Raise SYNC a few ns after a clock edge, for a given time
  task automatic pulse_sync(input real high_ns);
    @(posedge clk);
    #7;
    sync_time = $realtime;
    sync = 1'b1;
    #(high_ns);
    sync = 1'b0;
  endtask

  // Check one frame's edges against the frame table
  task automatic check_frame(input string name, input integer peak, input bit decision);
    check({name, ": cycle 0 two to three cycles after SYNC"},
          start_time - sync_time >= 2 * PERIOD - 1 && start_time - sync_time <= 3 * PERIOD + 1);
    check({name, ": th_sel rises at cycle 1"}, th_rise == 1);
    check({name, ": peak held at cycle D"}, pk_fall == peak);
    check({name, ": strobe at D+2"}, strobe_rise == peak + 2);
    check({name, ": strobe falls at D+5"}, strobe_fall == peak + 5);
    check({name, ": th_sel falls at D+5"}, th_fall == peak + 5);
    check({name, ": tracking again at D+6"}, track_rise == peak + 6);
    check({name, ": HIT carries the decision"}, hit === decision);
  endtask

  task automatic run_frame(input string name, input [5:0] code, input integer peak, input bit decision,
                           input real high_ns);
    clear_marks();
    delay = code;
    dec = decision;
    pulse_sync(high_ns);
    wait_cycles(160 - $rtoi(high_ns / PERIOD) - 1);
    check_frame(name, peak, decision);
  endtask

  task automatic wait_cycles(input integer count);
    repeat (count) @(posedge clk);
  endtask

  task automatic check_idle_outputs(input string name);
    check({name, ": both holds track"}, az_track === 1'b1 && pk_track === 1'b1);
    check({name, ": th_sel and strobe low"}, th_sel === 1'b0 && cmp_strobe === 1'b0);
  endtask

  integer falls_before;

  initial begin
    clear_marks();

    // Reset and check every output is known
    $display("reset");
    #1 rst_n = 1'b0;
    #40 check("outputs known during reset", ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit}) !== 1'bx));
    #60 rst_n = 1'b1;
    wait_cycles(4);
    check("outputs known after reset", ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit}) !== 1'bx));
    check_idle_outputs("after reset");
    check("HIT low after reset", hit === 1'b0);

    // Run ordinary frames with both decisions
    $display("ordinary frames");
    run_frame("frame with a hit", 6'd36, 36, 1'b1, 100.0);
    run_frame("frame without a hit", 6'd36, 36, 1'b0, 100.0);

    // Clamp the delay code at both ends
    $display("delay codes 0 and 63");
    run_frame("DELAY 0", 6'd0, 4, 1'b1, 100.0);
    run_frame("DELAY 63", 6'd63, 63, 1'b0, 100.0);
    run_frame("DELAY 3", 6'd3, 4, 1'b1, 100.0);

    // Take a 50 ns SYNC
    $display("short SYNC");
    run_frame("50 ns SYNC", 6'd36, 36, 1'b0, 50.0);
    clear_marks();
    falls_before = az_falls;
    dec = 1'b1;
    @(posedge clk);
    #20 sync = 1'b1;
    sync_time = $realtime;
    #50 sync = 1'b0;
    wait_cycles(157);
    check("50 ns SYNC ending 2 ns before an edge starts one frame", az_falls == falls_before + 1);
    check_frame("50 ns SYNC late in the cycle", 36, 1'b1);

    // Run four frames at 50% duty
    $display("SYNC at 50%% duty");
    falls_before = az_falls;
    for (int frame = 0; frame < 4; frame++) begin
      run_frame("50% duty SYNC", 6'd36, 36, frame % 2 == 0, 2000.0);
    end
    check("50% duty SYNC gives one frame each", az_falls == falls_before + 4);

    // Run two frames with SYNC high past the re-arm cycle
    falls_before = az_falls;
    run_frame("SYNC high past the re-arm", 6'd36, 36, 1'b1, (REARM_CYCLE + 4) * PERIOD);
    run_frame("SYNC high past the re-arm", 6'd36, 36, 1'b0, (REARM_CYCLE + 4) * PERIOD);
    check("SYNC high past the re-arm gives one frame each", az_falls == falls_before + 2);

    // Ignore a SYNC one cycle short of the re-arm, take one exactly at it
    // pulse_sync returns 4.3 cycles after its edge, so REARM_CYCLE - 5 cycles of waiting place the next SYNC
    // exactly REARM_CYCLE cycles after the last.
    $display("re-arm at cycle %0d", REARM_CYCLE);
    clear_marks();
    falls_before = az_falls;
    dec = 1'b1;
    pulse_sync(100.0);
    wait_cycles(REARM_CYCLE - 6);
    pulse_sync(100.0);
    wait_cycles(20);
    check("SYNC one cycle short of the re-arm starts no frame", az_falls == falls_before + 1);
    check("HIT kept through the early SYNC", hit === 1'b1);
    wait_cycles(160 - REARM_CYCLE);
    clear_marks();
    falls_before = az_falls;
    dec = 1'b0;
    pulse_sync(100.0);
    wait_cycles(REARM_CYCLE - 5);
    clear_marks();
    pulse_sync(100.0);
    wait_cycles(80);
    check("SYNC exactly at the re-arm starts a frame", az_falls == falls_before + 2);
    check_frame("frame at the re-arm", 36, 1'b0);
    wait_cycles(80);

    // Ignore a spurious SYNC 1.5 us after a hit
    $display("spurious SYNC");
    clear_marks();
    falls_before = az_falls;
    delay = 6'd36;
    dec = 1'b1;
    pulse_sync(100.0);
    wait_cycles(55);
    dec = 1'b0;
    #(1500.0 - 100.0 - 56 * PERIOD);
    sync = 1'b1;
    #100 sync = 1'b0;
    wait_cycles(96);
    check("spurious SYNC starts no frame", az_falls == falls_before + 1);
    check("spurious SYNC keeps the hit", hit === 1'b1);
    check_idle_outputs("after the spurious SYNC");
    run_frame("frame after the spurious SYNC", 6'd36, 36, 1'b0, 100.0);

    // Enter test mode while idle
    $display("test mode");
    test = 1'b1;
    wait_cycles(5);
    check("TEST turns the probe on", probe_en === 1'b1);
    check("TEST holds HIT low", hit === 1'b0);
    check_idle_outputs("in TEST");
    falls_before = az_falls;
    pulse_sync(100.0);
    wait_cycles(30);
    check("SYNC in TEST holds nothing", az_falls == falls_before && az_track === 1'b1);

    // Release TEST mid-frame
    test = 1'b0;
    wait_cycles(60);
    check("TEST released: probe off", probe_en === 1'b0);
    check("TEST released mid-frame starts no frame", az_falls == falls_before);
    wait_cycles(70);
    run_frame("frame after TEST", 6'd36, 36, 1'b1, 100.0);

    // Assert TEST during a frame
    clear_marks();
    dec = 1'b0;
    pulse_sync(100.0);
    wait_cycles(10);
    test = 1'b1;
    wait_cycles(60);
    check("TEST during a frame waits for its end", probe_en === 1'b0);
    check_frame("frame with TEST asserted", 36, 1'b0);
    wait_cycles(REARM_CYCLE - 76);
    check("TEST still waits two cycles before the re-arm", probe_en === 1'b0);
    wait_cycles(10);
    check("TEST taken after re-arm", probe_en === 1'b1);
    test = 1'b0;
    wait_cycles(10);

    // Reset mid-frame
    $display("reset mid-frame");
    clear_marks();
    dec = 1'b1;
    pulse_sync(100.0);
    wait_cycles(20);
    #3 rst_n = 1'b0;
    #1 check("reset asserts at once", az_track === 1'b1 && pk_track === 1'b1 && th_sel === 1'b0 && hit === 1'b0);
    check("outputs known in reset mid-frame", ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit}) !== 1'bx));
    if ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit}) === 1'bx)
      $display("outputs %b", {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit});
    #200 rst_n = 1'b1;
    #1 check("reset still held one cycle after release", az_track === 1'b1 && th_sel === 1'b0);
    wait_cycles(5);
    check_idle_outputs("after reset mid-frame");
    run_frame("frame after reset", 6'd36, 36, 1'b1, 100.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
