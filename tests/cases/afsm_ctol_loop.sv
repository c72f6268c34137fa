// CtoL blank ending as ls_cmp recovers
`timescale 1ns/1ps

module afsm_ctol_loop;
  logic rst, en, lo, hi, hsc, lsc, ack1, ack2, dack, back;
  wire on1, on2, on3, on4, on5, selh, sell, dreq, breq;
  wire [5:0] state;

  afsm dut (.rst, .en, .lo, .hi, .hsc, .lsc, .ack1, .ack2, .dack, .back,
            .on1, .on2, .on3, .on4, .on5, .selh, .sell, .dreq, .breq, .state);

  // Count changes of the C elements within one instant
  wire [11:0] elements = {dut.idle, dut.chgl, dut.ltoc, dut.ltov, dut.ctol, dut.disl,
                          dut.idle_d, dut.chgl_d, dut.ltoc_d, dut.ltov_d, dut.ctol_d, dut.disl_d};
  int changes = 0;
  realtime instant = -1.0;

  always @(elements) begin
    if ($realtime != instant) begin
      changes = 0;
      instant = $realtime;
    end
    changes++;
    if (changes > 1000) begin
      $display("afsm_ctol_loop: FAIL, the C elements oscillate at %0t ns (%b)", $realtime, elements);
      $finish;
    end
  end

  // Replay the inputs that the ss_cold transient gave the machine
  // Each line holds a time in ps, the inputs {rst en lo hi hsc lsc ack1 ack2 dack back} and the state
  // {disl ctol ltov ltoc chgl idle} that the transient showed before the next line, or xx where the next line
  // follows too soon to tell. The last line is the blank acknowledge of the second CtoL, which the transient
  // never reached, with ls_cmp leaving its stale reverse-limit trip at the same instant.
  int file, fields, mismatches = 0;
  longint at_ps;
  logic [9:0] inputs;
  logic [5:0] expected;
  bit known = 0;
  realtime applied = 0.0;
  string seen, path;
  bit reset_seen = 0;

  initial begin
    if (!$value$plusargs("events=%s", path)) path = "afsm_ctol_loop.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("afsm_ctol_loop: FAIL, cannot open %s", path);
      $finish;
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %h %s\n", at_ps, inputs, seen);
      if (fields != 3) break;
      #(at_ps * 1ps - $realtime);

      // Compare the state that the last inputs left with the transient
      // Skip a state that had less than 2 ns to settle, because the cells of the mapped view take about 1 ns from
      // dack to the next state, where the transient ran the machine without delays.
      if (reset_seen && known && $realtime - applied >= 2.0 && state !== expected) begin
        $display("afsm_ctol_loop: state %b at %0t ns, the transient had %b", state, $realtime, expected);
        mismatches++;
      end

      {rst, en, lo, hi, hsc, lsc, ack1, ack2, dack, back} = inputs;
      reset_seen |= rst;
      applied = $realtime;
      known = seen != "xx" && $sscanf(seen, "%h", expected) == 1;
    end
    $fclose(file);

    // Check that the machine settles in CtoL or its dead time
    #5;
    $display("afsm_ctol_loop: state %b, ctol_d %b after the last blank acknowledge", state, dut.ctol_d);
    if (mismatches != 0)
      $display("afsm_ctol_loop: FAIL, %0d states differ from the transient", mismatches);
    else if (state !== 6'b010000)
      $display("afsm_ctol_loop: FAIL, left CtoL without a dead time (state %b)", state);
    else
      $display("afsm_ctol_loop: PASS");
    $finish;
  end
endmodule
