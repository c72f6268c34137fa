// d_cosim wrapper of the mapped state machine
`timescale 1ns/1ps

// One input vector and one output vector, first list entry is the top bit
module afsm_cosim (
  input  wire [12:0] in,
  output wire [17:0] out
);
  afsm u_afsm (
    .rst(in[12]), .en(in[11]), .lo(in[10]), .hi(in[9]), .hsc(in[8]), .lsc(in[7]),
    .ack1(in[6]), .ack2(in[5]), .dack(in[4]), .back(in[3]), .buck(in[2]), .boost(in[1]), .room(in[0]),
    .on1(out[17]), .on2(out[16]), .on3(out[15]), .on4(out[14]), .on5(out[13]),
    .selh(out[12]), .sell(out[11]), .selv(out[10]), .selvh(out[9]), .dreq(out[8]), .breq(out[7]), .damp(out[6]),
    .state(out[5:0])
  );
endmodule
