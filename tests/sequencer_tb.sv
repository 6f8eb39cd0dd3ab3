// Sequencer frame and sequence test

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 25.0;
  localparam integer REARM_CYCLE = 150;

  logic clk = 1'b0, rst_n = 1'b1, sync = 1'b0, test = 1'b0, dec = 1'b0;
  logic [5:0] delay = 6'd36;
  logic qmode = 1'b0;
  logic [5:0] qcode = 6'd0;
  logic az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;
  logic bot_ground, q_on, q_reset;
  logic [5:0] q_bit;

  integer passed = 0, failed = 0;
  integer cycle = 0;
  integer az_falls = 0;
  integer start_cycle = -1;
  real sync_time = 0.0, start_time = 0.0;

  integer th_rise, pk_fall, strobe_rise, strobe_fall, th_fall, track_rise, hit_change;
  integer bot_fall, bot_rise, reset_fall, reset_rise, bits_rise, bits_fall, bits_changes;
  logic [5:0] bits_value;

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
  always @(negedge bot_ground) if (rst_n) bot_fall = cycle - start_cycle;
  always @(posedge bot_ground) if (rst_n) bot_rise = cycle - start_cycle;
  always @(negedge q_reset) if (rst_n) reset_fall = cycle - start_cycle;
  always @(posedge q_reset) if (rst_n) reset_rise = cycle - start_cycle;
  always @(q_bit) if (rst_n === 1'b1) begin
    bits_changes = bits_changes + 1;
    if (q_bit !== 6'd0) begin
      bits_rise  = cycle - start_cycle;
      bits_value = q_bit;
    end else bits_fall = cycle - start_cycle;
  end

  // Count outputs that move between clock edges, or break the rules of the two modes
  real last_edge = -1.0;
  bit watching = 1'b0;
  integer unclocked = 0, bot_wrong = 0, step_wrong = 0;
  always @(posedge clk) last_edge = $realtime;
  always @({az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit})
    if (watching && rst_n === 1'b1 && $realtime != last_edge) begin
      unclocked = unclocked + 1;
      $display("FAIL at %0t ns: an output moved %.3f ns after the clock edge", $time, $realtime - last_edge);
    end
  always @(negedge clk) if (watching) begin
    if (bot_ground !== ~(th_sel | q_on)) begin
      bot_wrong = bot_wrong + 1;
      $display("FAIL at %0t ns: bot_ground %b with th_sel %b and q_on %b", $time, bot_ground, th_sel, q_on);
    end
    if ((q_bit !== 6'd0 && (q_reset !== 1'b0 || !q_on)) || (!q_on && q_reset !== 1'b1)) begin
      step_wrong = step_wrong + 1;
      $display("FAIL at %0t ns: q_bit %b with q_reset %b and q_on %b", $time, q_bit, q_reset, q_on);
    end
  end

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
    bot_fall = -1; bot_rise = -1; reset_fall = -1; reset_rise = -1;
    bits_rise = -1; bits_fall = -1; bits_changes = 0; bits_value = 6'd0;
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
    check({name, ": bot_ground falls at cycle 1"}, bot_fall == 1);
    check({name, ": bot_ground rises at D+5"}, bot_rise == peak + 5);
    check({name, ": integrator stays off and in reset"}, q_on === 1'b0 && reset_fall == -1 && q_reset === 1'b1);
    check({name, ": every q_bit stays low"}, bits_changes == 0 && q_bit === 6'd0);
  endtask

  // Check one charge threshold frame
  task automatic check_charge_frame(input string name, input integer peak, input bit decision,
                                    input [5:0] code);
    check({name, ": cycle 0 two to three cycles after SYNC"},
          start_time - sync_time >= 2 * PERIOD - 1 && start_time - sync_time <= 3 * PERIOD + 1);
    check({name, ": integrator on"}, q_on === 1'b1);
    check({name, ": th_sel and bot_ground stay low"},
          th_rise == -1 && th_fall == -1 && bot_rise == -1 && th_sel === 1'b0 && bot_ground === 1'b0);
    check({name, ": q_reset falls at cycle 1"}, reset_fall == 1);
    if (code != 6'd0) begin
      check($sformatf("%s: q_bit rises to %b at cycle 2 (%b at cycle %0d)", name, code, bits_value, bits_rise),
            bits_rise == 2 && bits_value === code);
      check($sformatf("%s: q_bit falls at cycle 18 (cycle %0d)", name, bits_fall), bits_fall == 18);
      check({name, ": q_bit moves exactly twice"}, bits_changes == 2);
    end else check({name, ": q_bit stays low at code 0"}, bits_changes == 0 && q_bit === 6'd0);
    check($sformatf("%s: peak held at cycle D = %0d (cycle %0d)", name, peak, pk_fall), pk_fall == peak);
    check({name, ": strobe at D+2"}, strobe_rise == peak + 2);
    check({name, ": strobe falls at D+5"}, strobe_fall == peak + 5);
    check({name, ": tracking again at D+6"}, track_rise == peak + 6);
    check({name, ": q_reset rises at D+6"}, reset_rise == peak + 6);
    check({name, ": HIT carries the decision"}, hit === decision);
  endtask

  task automatic run_charge_frame(input string name, input [5:0] delay_code, input integer peak,
                                  input bit decision, input [5:0] code);
    clear_marks();
    delay = delay_code;
    qcode = code;
    dec = decision;
    pulse_sync(100.0);
    wait_cycles(160 - 5);
    check_charge_frame($sformatf("%s (DELAY %0d, QCODE %0d)", name, delay_code, code), peak, decision, code);
  endtask

  // Set QMODE while idle and check that q_on follows on the third edge
  task automatic change_mode(input bit mode);
    integer edges;
    @(posedge clk);
    #7 qmode = mode;
    edges = 0;
    while (q_on !== mode && edges < 10) begin
      @(posedge clk);
      #1 edges = edges + 1;
    end
    check($sformatf("q_on follows QMODE %b while idle on the third edge (edge %0d)", mode, edges), edges == 3);
    check($sformatf("bot_ground follows QMODE %b while idle", mode), bot_ground === ~mode);
    wait_cycles(2);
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
    check({name, ": integrator in reset with no step"}, q_reset === 1'b1 && q_bit === 6'd0);
    check({name, ": bot_ground set by the mode"}, bot_ground === ~q_on);
  endtask

  task automatic check_reset_values(input string name);
    check({name, ": outputs at their reset values"},
          {az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit}
          === {6'b110000, 3'b101, 6'd0});
  endtask

  integer falls_before;

  initial begin
    clear_marks();

    // Reset and check every output is known
    $display("reset");
    #1 rst_n = 1'b0;
    #40 check("outputs known during reset",
              ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit}) !== 1'bx));
    check_reset_values("during reset");
    qmode = 1'b1;
    #60 rst_n = 1'b1;
    watching = 1'b1;
    #1 check_reset_values("at the release of reset with QMODE high");
    wait_cycles(2);
    check("QMODE not followed while reset is released", q_on === 1'b0);
    qmode = 1'b0;
    wait_cycles(4);
    check("outputs known after reset",
          ((^{az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset, q_bit}) !== 1'bx));
    check_reset_values("after reset");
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
    check("TEST in VTH mode grounds the bottom plate", bot_ground === 1'b1 && q_on === 1'b0);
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
    check_reset_values("reset mid-frame");
    #200 rst_n = 1'b1;
    #1 check("reset still held one cycle after release", az_track === 1'b1 && th_sel === 1'b0);
    wait_cycles(5);
    check_idle_outputs("after reset mid-frame");
    run_frame("frame after reset", 6'd36, 36, 1'b1, 100.0);

    // Follow QMODE while idle
    $display("charge threshold mode");
    change_mode(1'b1);
    check_idle_outputs("idle in QTH mode");

    // Run charge frames across the DELAY codes
    run_charge_frame("QTH frame", 6'd36, 36, 1'b1, 6'd15);
    run_charge_frame("QTH frame", 6'd19, 19, 1'b0, 6'd15);
    run_charge_frame("QTH frame", 6'd18, 19, 1'b1, 6'd15);
    run_charge_frame("QTH frame", 6'd10, 19, 1'b0, 6'd15);
    run_charge_frame("QTH frame", 6'd4, 19, 1'b1, 6'd15);
    run_charge_frame("QTH frame", 6'd0, 19, 1'b0, 6'd15);
    run_charge_frame("QTH frame", 6'd20, 20, 1'b1, 6'd15);
    run_charge_frame("QTH frame", 6'd63, 63, 1'b0, 6'd15);

    // Check the bit window at several codes
    $display("bit window");
    run_charge_frame("bit window", 6'd32, 32, 1'b1, 6'd0);
    run_charge_frame("bit window", 6'd32, 32, 1'b0, 6'd1);
    run_charge_frame("bit window", 6'd32, 32, 1'b1, 6'd15);
    run_charge_frame("bit window", 6'd32, 32, 1'b0, 6'd50);
    run_charge_frame("bit window", 6'd19, 19, 1'b1, 6'd63);
    run_charge_frame("bit window", 6'd5, 19, 1'b0, 6'd63);

    // Change QCODE and DELAY at cycle 1, before the bits rise at cycle 2
    $display("QCODE and QMODE changed mid-frame");
    clear_marks();
    delay = 6'd25;
    qcode = 6'd50;
    dec = 1'b1;
    pulse_sync(100.0);
    qcode = 6'd13;
    delay = 6'd40;
    wait_cycles(160 - 5);
    check_charge_frame("QCODE moved to 13 at cycle 1", 25, 1'b1, 6'd50);
    run_charge_frame("frame after the QCODE change", 6'd40, 40, 1'b0, 6'd13);

    // Drop QMODE mid-frame; the frame stays in QTH mode and the mode follows after the re-arm
    clear_marks();
    delay = 6'd30;
    qcode = 6'd7;
    dec = 1'b1;
    pulse_sync(100.0);
    wait_cycles(5);
    qmode = 1'b0;
    wait_cycles(REARM_CYCLE - 10);
    check_charge_frame("QMODE dropped at cycle 6", 30, 1'b1, 6'd7);
    check("q_on held until the re-arm", q_on === 1'b1);
    wait_cycles(8);
    check("q_on follows QMODE after the re-arm", q_on === 1'b0 && bot_ground === 1'b1);
    wait_cycles(5);
    run_frame("VTH frame after QTH", 6'd30, 30, 1'b0, 100.0);

    // Raise QMODE mid-frame; the frame stays in VTH mode
    clear_marks();
    delay = 6'd12;
    qcode = 6'd63;
    dec = 1'b1;
    pulse_sync(100.0);
    qmode = 1'b1;
    wait_cycles(REARM_CYCLE - 5);
    check_frame("QMODE raised at cycle 1", 12, 1'b1);
    check("q_on stays low until the re-arm", q_on === 1'b0);
    wait_cycles(8);
    check("q_on follows QMODE after the re-arm", q_on === 1'b1 && bot_ground === 1'b0);
    wait_cycles(5);
    run_charge_frame("QTH frame after VTH", 6'd12, 19, 1'b1, 6'd63);

    // Change QMODE with the SYNC edge; cycle 0 registers the pin
    clear_marks();
    delay = 6'd24;
    dec = 1'b0;
    @(posedge clk);
    #7 qmode = 1'b0;
    sync_time = $realtime;
    sync = 1'b1;
    #100 sync = 1'b0;
    wait_cycles(160 - 5);
    check_frame("QMODE dropped with SYNC", 24, 1'b0);
    clear_marks();
    delay = 6'd24;
    qcode = 6'd21;
    dec = 1'b1;
    @(posedge clk);
    #7 qmode = 1'b1;
    sync_time = $realtime;
    sync = 1'b1;
    #100 sync = 1'b0;
    wait_cycles(160 - 5);
    check_charge_frame("QMODE raised with SYNC", 24, 1'b1, 6'd21);

    // Enter TEST in QTH mode and change QMODE inside it
    $display("test mode in QTH mode");
    test = 1'b1;
    wait_cycles(5);
    check("TEST in QTH mode turns the probe on", probe_en === 1'b1 && hit === 1'b0);
    check_idle_outputs("TEST in QTH mode");
    check("TEST in QTH mode keeps the integrator on", q_on === 1'b1 && bot_ground === 1'b0);
    falls_before = az_falls;
    clear_marks();
    pulse_sync(100.0);
    wait_cycles(30);
    check("SYNC in TEST holds nothing in QTH mode",
          az_falls == falls_before && reset_fall == -1 && bits_changes == 0 && th_rise == -1);
    qmode = 1'b0;
    wait_cycles(10);
    check("QMODE not followed in TEST", q_on === 1'b1 && bot_ground === 1'b0);
    qmode = 1'b1;
    test = 1'b0;
    wait_cycles(5);
    check_idle_outputs("TEST released in QTH mode");
    run_charge_frame("QTH frame after TEST", 6'd33, 33, 1'b1, 6'd15);

    // Reset in the bit window
    clear_marks();
    delay = 6'd33;
    qcode = 6'd63;
    pulse_sync(100.0);
    wait_cycles(8);
    #3 rst_n = 1'b0;
    #1 check_reset_values("reset in the bit window");
    #200 rst_n = 1'b1;
    #1 check_reset_values("one cycle after the release in QTH mode");
    wait_cycles(8);
    check("q_on follows QMODE after reset", q_on === 1'b1);
    run_charge_frame("QTH frame after reset", 6'd33, 33, 1'b0, 6'd63);

    // Return to VTH mode
    change_mode(1'b0);
    check_idle_outputs("idle in VTH mode again");
    run_frame("VTH frame after QTH", 6'd36, 36, 1'b1, 100.0);

    check($sformatf("outputs move only on clock edges (%0d moves between edges)", unclocked), unclocked == 0);
    check($sformatf("bot_ground is the complement of th_sel, and low in QTH mode (%0d cycles wrong)", bot_wrong),
          bot_wrong == 0);
    check($sformatf("no charge step outside the QTH bit window (%0d cycles wrong)", step_wrong), step_wrong == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
