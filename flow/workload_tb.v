// Sequencer frame workload for power

`timescale 1ns / 1ps

module workload_tb;

  reg clk = 1'b0, rst_n = 1'b0, sync = 1'b0, test = 1'b0, dec = 1'b0;
  reg [5:0] delay = 6'd32;
  wire az_track, pk_track, th_sel, cmp_strobe, probe_en, hit;
  integer frame;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .sync(sync), .test(test), .delay(delay), .dec(dec),
      .az_track(az_track), .pk_track(pk_track), .th_sel(th_sel), .cmp_strobe(cmp_strobe),
      .probe_en(probe_en), .hit(hit)
  );

  always #12.5 clk = ~clk;

  // Record ten frames of 4 us after reset, with a hit in every other frame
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
    $display("workload done: %0d frames, %0d hits", frame, frame / 2);
    $finish;
  end

endmodule
