// Sequencer frame workload for power

`timescale 1ns / 1ps

module workload_tb;

  reg clk = 1'b0, rst_n = 1'b0, sync = 1'b0, test = 1'b0, dec = 1'b0, qmode = 1'b1;
  reg [5:0] delay = 6'd32, qcode = 6'd63;
  wire az_track, pk_track, th_sel, cmp_strobe, probe_en, hit, bot_ground, q_on, q_reset;
  wire [5:0] q_bit;
  integer frame;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .sync(sync), .test(test), .delay(delay), .qmode(qmode), .qcode(qcode),
      .dec(dec), .az_track(az_track), .pk_track(pk_track), .th_sel(th_sel), .cmp_strobe(cmp_strobe),
      .probe_en(probe_en), .hit(hit), .bot_ground(bot_ground), .q_on(q_on), .q_reset(q_reset), .q_bit(q_bit)
  );

  always #12.5 clk = ~clk;

  // Record ten frames of 4 us after reset, with a hit in every other frame
  // The frames run in QTH mode at QCODE 63, where every output line moves, so the figure bounds VTH mode too.
  initial begin
    #200 rst_n = 1'b1;
    #1000;
    $dumpfile("workload.vcd");
    $dumpvars(0, workload_tb.dut);
    for (frame = 0; frame < 10; frame = frame + 1) begin
      #7 sync = 1'b1;
      #100 sync = 1'b0;
      dec = frame % 2;
      #3893;
    end
    $display("workload done: %0d frames, %0d hits, QTH mode %b at QCODE %0d", frame, frame / 2, q_on, qcode);
    $finish;
  end

endmodule
