// Knitag frame sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       test,
    input  logic [5:0] delay,
    input  logic       qmode,
    input  logic [5:0] qcode,
    input  logic       dec,
    output logic       az_track,
    output logic       pk_track,
    output logic       th_sel,
    output logic       cmp_strobe,
    output logic       probe_en,
    output logic       hit,
    output logic       bot_ground,
    output logic       q_on,
    output logic       q_reset,
    output logic [5:0] q_bit
);

  localparam logic [7:0] REARM_CYCLE = 8'd150;
  localparam logic [5:0] MIN_DELAY = 6'd4;
  localparam logic [5:0] MIN_CHARGE_DELAY = 6'd19;
  localparam logic [7:0] BITS_ON_CYCLE = 8'd2;
  localparam logic [7:0] BITS_OFF_CYCLE = 8'd18;

  logic       reset_meta, reset_n;
  logic       sync_meta, sync_stage2, sync_stage3;
  logic       test_meta, test_sync;
  logic       qmode_meta, qmode_sync;
  logic       running, test_mode, charge_mode;
  logic [7:0] cycle, next_cycle;
  logic [5:0] peak_cycle, min_peak_cycle, charge_code;
  logic       sync_rise, armed, frame_start, idle, mode_follow;
  logic       at_threshold, at_bits_on, at_bits_off, at_peak, at_strobe, at_hit, at_release, at_track;
  logic       phase_edge, phase_clock_on, frame_clock_on, phase_clk, frame_clk;

  // Release reset synchronously
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // Synchronise SYNC, TEST and QMODE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_meta   <= 1'b0;
      sync_stage2 <= 1'b0;
      sync_stage3 <= 1'b0;
      test_meta   <= 1'b0;
      test_sync   <= 1'b0;
      qmode_meta  <= 1'b0;
      qmode_sync  <= 1'b0;
    end else begin
      sync_meta   <= sync;
      sync_stage2 <= sync_meta;
      sync_stage3 <= sync_stage2;
      test_meta   <= test;
      test_sync   <= test_meta;
      qmode_meta  <= qmode;
      qmode_sync  <= qmode_meta;
    end
  end

  // Take a SYNC seen at the re-arm cycle, so that SYNC edges exactly that many cycles apart are all taken
  assign sync_rise   = sync_stage2 & ~sync_stage3;
  assign armed       = ~running | (next_cycle == REARM_CYCLE);
  assign frame_start = sync_rise & armed & ~test_mode;
  assign next_cycle  = cycle + 8'd1;

  // Count the frame and re-arm
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      cycle   <= 8'd0;
    end else if (frame_start) begin
      running <= 1'b1;
      cycle   <= 8'd0;
    end else if (running) begin
      cycle <= next_cycle;
      if (next_cycle == REARM_CYCLE) running <= 1'b0;
    end
  end

  // Take TEST only while idle and armed
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) test_mode <= 1'b0;
    else if (!running && !frame_start) test_mode <= test_sync;
  end

  // Follow QMODE while idle, so that the integrator settles before the next baseline is held
  assign idle        = ~running & ~test_mode & ~frame_start;
  assign mode_follow = idle & (qmode_sync ^ charge_mode);

  // Register DELAY, QMODE and QCODE at cycle 0
  assign min_peak_cycle = qmode ? MIN_CHARGE_DELAY : MIN_DELAY;
  always_ff @(posedge frame_clk or negedge reset_n) begin
    if (!reset_n) begin
      peak_cycle  <= MIN_DELAY;
      charge_code <= 6'd0;
      charge_mode <= 1'b0;
    end else if (frame_start) begin
      peak_cycle  <= (delay < min_peak_cycle) ? min_peak_cycle : delay;
      charge_code <= qcode;
      charge_mode <= qmode;
    end else if (mode_follow) begin
      charge_mode <= qmode_sync;
    end
  end

  // Mark the cycles at which a phase may move
  assign at_threshold = next_cycle == 8'd1;
  assign at_bits_on   = charge_mode & (next_cycle == BITS_ON_CYCLE);
  assign at_bits_off  = charge_mode & (next_cycle == BITS_OFF_CYCLE);
  assign at_peak      = next_cycle == {2'b0, peak_cycle};
  assign at_strobe    = next_cycle == peak_cycle + 8'd2;
  assign at_hit       = next_cycle == peak_cycle + 8'd4;
  assign at_release   = next_cycle == peak_cycle + 8'd5;
  assign at_track     = next_cycle == peak_cycle + 8'd6;
  assign phase_edge   = at_threshold | at_bits_on | at_bits_off | at_peak | at_strobe | at_hit | at_release |
                        at_track;
  assign frame_clock_on = frame_start | mode_follow;
  assign phase_clock_on = test_mode | frame_clock_on | (running & phase_edge);

  // Gate the clock of the frame and phase registers, which move on a few cycles of a frame.
  // The flow maps OPENROAD_CLKGATE onto the kit's latch clock gate; simulation uses the same latch and AND.
`ifdef SYNTHESIS
  OPENROAD_CLKGATE frame_gate (.CK(clk), .E(frame_clock_on), .GCK(frame_clk));
  OPENROAD_CLKGATE phase_gate (.CK(clk), .E(phase_clock_on), .GCK(phase_clk));
`else
  logic frame_enable, phase_enable;
  always_latch begin
    if (!clk) begin
      frame_enable <= frame_clock_on;
      phase_enable <= phase_clock_on;
    end
  end
  assign frame_clk = clk & frame_enable;
  assign phase_clk = clk & phase_enable;
`endif

  // Drive the phases of the frame
  // The AZ bottom plate is grounded only while th_sel is low in VTH mode, so bot_ground always moves with th_sel
  // or with the mode register.
  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      az_track   <= 1'b1;
      pk_track   <= 1'b1;
      th_sel     <= 1'b0;
      cmp_strobe <= 1'b0;
      hit        <= 1'b0;
      bot_ground <= 1'b1;
      q_reset    <= 1'b1;
      q_bit      <= 6'd0;
    end else if (test_mode) begin
      az_track   <= 1'b1;
      pk_track   <= 1'b1;
      th_sel     <= 1'b0;
      cmp_strobe <= 1'b0;
      hit        <= 1'b0;
      bot_ground <= ~charge_mode;
      q_reset    <= 1'b1;
      q_bit      <= 6'd0;
    end else if (frame_start) begin
      az_track   <= 1'b0;
      bot_ground <= ~qmode;
    end else if (mode_follow) begin
      bot_ground <= ~qmode_sync;
    end else if (running) begin
      if (at_threshold) begin
        if (charge_mode) q_reset <= 1'b0;
        else begin
          th_sel     <= 1'b1;
          bot_ground <= 1'b0;
        end
      end
      if (at_bits_on) q_bit <= charge_code;
      if (at_bits_off) q_bit <= 6'd0;
      if (at_peak) pk_track <= 1'b0;
      if (at_strobe) cmp_strobe <= 1'b1;
      if (at_hit) hit <= dec;
      if (at_release) begin
        cmp_strobe <= 1'b0;
        th_sel     <= 1'b0;
        bot_ground <= ~charge_mode;
      end
      if (at_track) begin
        az_track <= 1'b1;
        pk_track <= 1'b1;
        q_reset  <= 1'b1;
      end
    end
  end

  assign probe_en = test_mode;
  assign q_on     = charge_mode;

endmodule
