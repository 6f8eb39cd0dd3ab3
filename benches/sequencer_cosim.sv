// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// The first node of each d_cosim list is the vector's leftmost bit, so the ranges ascend.
// d_cosim holds every output low in the operating point, so the outputs that reset high (both track phases,
// bot_ground and q_reset) leave inverted and are restored in the deck; the holds then track and the AZ bottom
// plate is grounded before reset.
module sequencer_cosim (
    input  logic [0:17] inputs,
    output logic [0:14] outputs
);

  logic az_track, pk_track, bot_ground, q_reset;

  assign outputs[0] = ~az_track;
  assign outputs[1] = ~pk_track;
  assign outputs[6] = ~bot_ground;
  assign outputs[8] = ~q_reset;

  sequencer core (
      .clk       (inputs[0]),
      .rst_n     (inputs[1]),
      .sync      (inputs[2]),
      .test      (inputs[3]),
      .delay     ({inputs[9], inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
      .qmode     (inputs[10]),
      .qcode     ({inputs[16], inputs[15], inputs[14], inputs[13], inputs[12], inputs[11]}),
      .dec       (inputs[17]),
      .az_track  (az_track),
      .pk_track  (pk_track),
      .th_sel    (outputs[2]),
      .cmp_strobe(outputs[3]),
      .probe_en  (outputs[4]),
      .hit       (outputs[5]),
      .bot_ground(bot_ground),
      .q_on      (outputs[7]),
      .q_reset   (q_reset),
      .q_bit     ({outputs[14], outputs[13], outputs[12], outputs[11], outputs[10], outputs[9]})
  );

endmodule
