// Idle entered while LO rises in the dead time before it
`timescale 1ns/1ps
`define AFSM_CASE "afsm_idle_race"

module afsm_idle_race;
  logic rst = 1, en = 1, lo = 0, hi = 0, hsc = 0, lsc = 0;
  wire on1, on2, on3, on4, on5, selh, sell, dreq, breq;
  wire [5:0] state;
  `include "afsm_handshakes.svh"

  afsm dut (.rst, .en, .lo, .hi, .hsc, .lsc, .ack1, .ack2, .dack, .back,
            .on1, .on2, .on3, .on4, .on5, .selh, .sell, .dreq, .breq, .state);

  initial begin
    // Start a pulse from Idle
    #10 rst = 0;
    #10 lo = 1;
    expect_state(1, "ChgL", 20);
    lo = 0;

    // Reach the peak, then zero current with LO low
    #15 hsc = 1;
    expect_state(2, "LtoC", 20);
    hsc = 0;
    #15 lsc = 1;

    // LO rises inside the LtoC dead time, after the sample was latched, and the machine must reach ChgL,
    // through Idle or straight from LtoC, instead of stopping in Idle
    wait (dreq);
    #1 lo = 1;
    expect_state(1, "ChgL", 50);
    $display("afsm_idle_race: PASS");
    $finish;
  end
endmodule
