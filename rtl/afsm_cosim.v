// d_cosim wrapper of the mapped state machine
`timescale 1ns/1ps

// One input vector and one output vector, first list entry is the top bit
module afsm_cosim (
  input  wire [9:0]  in,
  output wire [15:0] out
);
  afsm u_afsm (
    .rst(in[9]), .en(in[8]), .lo(in[7]), .hi(in[6]), .hsc(in[5]), .lsc(in[4]),
    .ack1(in[3]), .ack2(in[2]), .dack(in[1]), .back(in[0]),
    .on1(out[15]), .on2(out[14]), .on3(out[13]), .on4(out[12]), .on5(out[11]),
    .selh(out[10]), .sell(out[9]), .dreq(out[8]), .breq(out[7]), .damp(out[6]), .state(out[5:0])
  );
endmodule
