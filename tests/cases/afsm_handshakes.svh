// Delay lines, gate acknowledges and state checks around afsm
// The including module defines AFSM_CASE and declares the ports of afsm before this file.

// Delay lines delay only the rising edge; gate acknowledges follow the switches
wire ack1, ack2, dack, back;
assign #(2, 0.1) dack = dreq;
assign #(10, 0.1) back = breq;
assign #(1, 1) ack1 = on1;
assign #(1, 1) ack2 = on2;

task automatic fail(input string what);
  $display("%s: FAIL, %s at %0t (state %b, on1..on5 %b%b%b%b%b)", `AFSM_CASE, what, $time, state,
           on1, on2, on3, on4, on5);
  $finish;
endtask

task automatic expect_state(input int bit_index, input string name, input time limit);
  time start = $time;
  while (!state[bit_index] && $time - start < limit) #0.1;
  if (!state[bit_index]) fail($sformatf("no %s within %0t ns", name, limit));
  $display("%s: %s at %0t", `AFSM_CASE, name, $time);
endtask
