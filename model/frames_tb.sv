// Knitag model frames

`timescale 1ns / 1ps

module frames_tb;

  localparam real PERIOD = 25.0;
  localparam real FRAME = 4000.0;
  localparam real SYNC_FIRST = 507.0;
  localparam real PULSE_LEAD = 20.0;
  localparam real PE_CHARGE = 0.144e-12;
  localparam real K_TH = 0.2 / 0.945;
  localparam real PROBE_DELAY = 10.0;
  localparam real CODE_PE = 0.02;
  localparam integer SYNC_LATENCY = 3;
  localparam integer MAX_FRAMES = 4096;

  logic clk = 1'b0, rst_n = 1'b0, sync = 1'b0, test = 1'b0;
  logic [5:0] delay = 6'd0;
  logic qmode = 1'b0;
  logic [5:0] qcode = 6'd0;
  logic dec, az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;
  logic bot_ground, q_on, q_reset;
  logic [5:0] q_bit;
  real anode_current = 0.0, vth = 0.0;
  real shaper_out, held_baseline, held_peak, az_top, probe;

  sequencer sequencer (
      .clk, .rst_n, .sync, .test, .delay, .qmode, .qcode, .dec,
      .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en, .hit, .bot_ground, .q_on, .q_reset, .q_bit
  );

  knitag_channel channel (
      .anode_current, .vth, .az_track, .pk_track, .th_sel, .cmp_strobe, .probe_en, .bot_ground, .q_on, .q_reset,
      .q_bit, .dec, .shaper_out, .held_baseline, .held_peak, .az_top, .probe
  );

  // Clock edges where the benches' 1 ns ramps cross half the supply
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #12.5 clk = 1'b0;
      #12.5;
    end
  end

  real charges[0:MAX_FRAMES-1];
  integer frame_count = 0;
  real threshold_pe = 0.3;
  integer bisect_steps = 0;

  // Read one charge in pe a line
  task automatic read_charges(input string file);
    integer fd, fields;
    string line;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "frames: cannot open charge file %s", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() <= 1 || line[0] == "#") continue;
      fields = $sscanf(line, "%f", value);
      if (fields != 1) $fatal(1, "frames: unreadable charge line: %s", line);
      if (frame_count == MAX_FRAMES) $fatal(1, "frames: more than %0d frames", MAX_FRAMES);
      charges[frame_count] = value;
      frame_count = frame_count + 1;
    end
    $fclose(fd);
    if (frame_count == 0) $fatal(1, "frames: no charges in %s", file);
  endtask

  // Anode pulse of 5 ns with 1 ns ramps, in 0.1 ns steps
  task automatic inject(input real charge);
    real amplitude;
    amplitude = charge * PE_CHARGE / 5e-9;
    repeat (10) #0.1 anode_current = anode_current + amplitude / 10.0;
    #4 ;
    repeat (10) #0.1 anode_current = anode_current - amplitude / 10.0;
    anode_current = 0.0;
  endtask

  // SYNC edge of frame k, with the pulse 20 ns later
  task automatic run_frame(input integer k, input real charge);
    #(SYNC_FIRST + 0.5 + k * FRAME - $realtime);
    sync = 1'b1;
    fork
      #100 sync = 1'b0;
      begin
        #(PULSE_LEAD - 0.5);
        inject(charge);
      end
    join
  endtask

  // Tester procedure: time the probe peak in TEST and set DELAY
  real probe_peak = 0.0, probe_peak_time = 0.0;
  task automatic tester_procedure;
    integer code;
    test = 1'b1;
    #(SYNC_FIRST - 100.0 - $realtime);
    fork
      run_frame(0, 2.0);
      begin
        #(900.0 - $realtime);
        repeat (1400) begin
          #1;
          if (probe > probe_peak) begin
            probe_peak = probe;
            probe_peak_time = $realtime - SYNC_FIRST;
          end
        end
      end
    join
    code = $rtoi((probe_peak_time - PROBE_DELAY) / PERIOD + 0.5) - SYNC_LATENCY;
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    delay = code;
    test = 1'b0;
    $display("delay_code = %0d", code);
    $display("probe_peak_time = %.4e", probe_peak_time * 1e-9);
  endtask

  // Measure one frame's held values, as the transistor testbenches do
  real frame_baseline, frame_peak, frame_top, frame_top_time, frame_sync, frame_step;
  task automatic measure_frame(input integer k, input real charge);
    frame_sync = SYNC_FIRST + k * FRAME;
    frame_top = shaper_out;
    frame_top_time = 0.0;
    fork
      run_frame(k, charge);
      begin
        @(negedge az_track);
        #20 frame_baseline = held_baseline;
      end
      begin
        @(posedge cmp_strobe);
        frame_peak = held_peak;
        frame_step = az_top - held_baseline;
      end
      begin
        #(frame_sync + 3000.0 - $realtime);
      end
      while ($realtime < frame_sync + 3000.0) begin
        #1;
        if (shaper_out > frame_top) begin
          frame_top = shaper_out;
          frame_top_time = $realtime - frame_sync;
        end
      end
    join
    @(posedge clk);
    $display("frame %0d charge_pe = %.4f baseline_v = %.6f peak_v = %.6f amplitude_v = %.6f hit = %b top_v = %.6f top_time_ns = %.1f",
             k, charge, frame_baseline, frame_peak, frame_peak - frame_baseline, hit,
             frame_top, frame_top_time);
    if (qmode) $display("step %0d step_v = %.7f", k, frame_step);
  endtask

  initial begin
    string file;
    integer code, k, step;
    real low, high, middle;

    // Take the charge threshold of +qcode=N, or the VTH threshold of +threshold_pe=X
    if ($value$plusargs("qcode=%d", code)) begin
      if (code < 0 || code > 63) $fatal(1, "frames: QCODE %0d outside 0 to 63", code);
      qmode = 1'b1;
      qcode = code;
      threshold_pe = CODE_PE * code;
      $display("frames: QTH mode at QCODE %0d", code);
    end else void'($value$plusargs("threshold_pe=%f", threshold_pe));
    vth = K_TH * threshold_pe;
    #200.5 rst_n = 1'b1;

    if ($value$plusargs("delay=%d", code)) delay = code;
    else tester_procedure();

    // Bisect the trip charge, or run the listed frames
    if ($value$plusargs("bisect_steps=%d", bisect_steps)) begin
      low = 0.0;
      high = 2.0 * threshold_pe + 0.2;
      for (step = 0; step < bisect_steps; step = step + 1) begin
        middle = (low + high) / 2.0;
        measure_frame(step + 1, middle);
        #(SYNC_FIRST + (step + 1) * FRAME + 3100.0 - $realtime);
        if (hit) high = middle;
        else low = middle;
      end
      $display("trip_pe = %.5f", (low + high) / 2.0);
    end else begin
      if (!$value$plusargs("charges=%s", file)) $fatal(1, "frames: no +charges=FILE given");
      read_charges(file);
      for (k = 0; k < frame_count; k = k + 1) begin
        measure_frame(k + 1, charges[k]);
        #(SYNC_FIRST + (k + 1) * FRAME + 3100.0 - $realtime);
      end
    end
    $display("frames done");
    $finish;
  end

endmodule
