// Direct buck charge ended by ROOM, then a buck-boost charge
`timescale 1ns/1ps
`define AFSM_CASE "afsm_room_exit"

module afsm_room_exit;
  logic rst = 1, en = 1, lo = 0, hi = 0, hsc = 0, lsc = 0, buck = 1, boost = 0, room = 1;
  wire on1, on2, on3, on4, on5, selh, sell, selv, selvh, dreq, breq, damp;
  wire [5:0] state;
  `include "afsm_handshakes.svh"

  afsm dut (.rst, .en, .lo, .hi, .hsc, .lsc, .ack1, .ack2, .dack, .back, .buck, .boost, .room,
            .on1, .on2, .on3, .on4, .on5, .selh, .sell, .selv, .selvh, .dreq, .breq, .damp, .state);

  // Wait for the state's switches, after its dead time
  task automatic expect_switches(input logic want1, want3, want4, input string name);
    #5;
    if ({on1, on3, on4} !== {want1, want3, want4}) fail($sformatf("%s switches wrong", name));
    $display("afsm_room_exit: %s with M1 %b, M3 %b, M4 %b", name, on1, on3, on4);
  endtask

  initial begin
    // First pulse from Idle is buck-boost, since the valley loop starts only after a zero exit with LO held
    #10 rst = 0;
    #10 lo = 1;
    expect_state(1, "ChgL", 20);
    expect_switches(1, 1, 0, "first ChgL");
    #15 hsc = 1;
    expect_state(2, "LtoC", 20);
    hsc = 0;

    // Zero exit with LO held: the loop takes the buck zone and charges directly through M1 and M4
    #15 lsc = 1;
    expect_state(1, "ChgL", 20);
    lsc = 0;
    expect_switches(1, 0, 1, "direct ChgL");

    // ROOM falls: the direct charge ends without hs_cmp, and its LtoC ends at zero, not at the valley
    #30;
    if (!state[1]) fail("the direct ChgL ended with ROOM still high");
    room = 0;
    expect_state(2, "LtoC", 20);
    #12;
    if (selv) fail("the valley holds after ROOM fell");
    lsc = 1;

    // The zone is taken again without ROOM, so the next charge is buck-boost
    expect_state(1, "ChgL", 20);
    lsc = 0;
    expect_switches(1, 1, 0, "ChgL after ROOM fell");
    $display("afsm_room_exit: PASS");
    $finish;
  end
endmodule
