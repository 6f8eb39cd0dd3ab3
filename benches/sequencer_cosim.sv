// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// The first node of each d_cosim list is the vector's leftmost bit, so the ranges ascend.
// d_cosim holds every output low in the operating point, so the two track phases leave
// inverted and are restored in the deck; both holds then track before reset.
module sequencer_cosim (
    input  logic [0:10] inputs,
    output logic [0:5]  outputs
);

  logic az_track, pk_track;

  assign outputs[0] = ~az_track;
  assign outputs[1] = ~pk_track;

  sequencer core (
      .clk       (inputs[0]),
      .rst_n     (inputs[1]),
      .sync      (inputs[2]),
      .test      (inputs[3]),
      .delay     ({inputs[9], inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
      .dec       (inputs[10]),
      .az_track  (az_track),
      .pk_track  (pk_track),
      .th_sel    (outputs[2]),
      .cmp_strobe(outputs[3]),
      .probe_en  (outputs[4]),
      .hit       (outputs[5])
  );

endmodule
