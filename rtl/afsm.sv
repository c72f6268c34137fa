// Varirail asynchronous state machine
`timescale 1ns/1ps

// Generalised C element, set and reset never overlap by construction
// Hold the state in the kit's latch with reset, set on its gate and D tied high, instead of in a keeper loop of
// gates. A runt on set, as when ls_cmp recovers just as the blank acknowledge rises, then either sets the latch
// or leaves it alone, where the loop that abc built from an inverter, a nand2b and an a21oi let it circulate.
// D is tied high so that no data edge can race the closing gate.
(* keep_hierarchy *)
module afsm_gc (
  input  logic set,
  input  logic reset,
  input  logic clear,
  output logic q
);
`ifdef SYNTHESIS
  sg13g2_dlhrq_1 u_latch (.D(1'b1), .GATE(set), .RESET_B(~(clear | reset)), .Q(q));
`else
  always_latch begin
    if (clear | reset)
      q = 1'b0;
    else if (set)
      q = 1'b1;
  end
`endif
endmodule

module afsm (
  input  logic rst,     // por reset, forces Idle
  input  logic en,
  input  logic lo,      // output below the window
  input  logic hi,      // output above the window
  input  logic hsc,     // hs_cmp: peak reached (ChgL) or zero current (DisL)
  input  logic lsc,     // ls_cmp: zero current (LtoC, LtoV) or reverse limit (CtoL)
  input  logic ack1,    // gate of M1 is on
  input  logic ack2,    // gate of M2 is on
  input  logic dack,    // dead delay line acknowledge
  input  logic back,    // blank delay line acknowledge
  output logic on1,
  output logic on2,
  output logic on3,
  output logic on4,
  output logic on5,
  output logic selh,    // REFH from the M1 replica (else VIN)
  output logic sell,    // REFL from the M2 replica (else ground)
  output logic dreq,
  output logic breq,
  output logic damp,    // lx_damper across the coil
  output logic [5:0] state  // Idle ChgL LtoC LtoV CtoL DisL, for the benches
);
  logic idle, chgl, ltoc, ltov, ctol, disl;
  logic idle_d, chgl_d, ltoc_d, ltov_d, ctol_d, disl_d;
  logic lo_s, hi_s, lsc_s, hsc_s;
  logic dead;
  logic go_chgl, go_ltoc, go_ltov, go_ctol, go_disl, go_idle;
  logic leave_idle, leave_chgl, leave_ltoc, leave_ltov, leave_ctol, leave_disl;

  // Sample window and comparators while no state is in its dead time
  assign dead = idle_d | chgl_d | ltoc_d | ltov_d | ctol_d | disl_d;

  always_latch begin
    if (!dead) begin
      lo_s  = lo;
      hi_s  = hi;
      lsc_s = lsc;
      hsc_s = hsc;
    end
  end

  // Process substate exits, each after its blank acknowledge
  // Leave Idle only once the dead time that entered it has ended. Otherwise LO rising during that dead time
  // sets the Idle dead time before the latches above reopen, the stale sample sends Idle back to itself, and
  // the machine stops.
  assign leave_idle = idle & ~dead & en & (lo | hi);
  assign leave_chgl = chgl & back & hsc;
  assign leave_ltoc = ltoc & back & (lsc | hi);
  assign leave_ltov = ltov & back & lsc;
  assign leave_ctol = ctol & back & (lsc | ~hi);
  assign leave_disl = disl & back & hsc;

  // Dead-time substates
  afsm_gc u_idle_d (.set(leave_idle), .reset(~idle), .clear(rst), .q(idle_d));
  afsm_gc u_chgl_d (.set(leave_chgl), .reset(~chgl), .clear(rst), .q(chgl_d));
  afsm_gc u_ltoc_d (.set(leave_ltoc), .reset(~ltoc), .clear(rst), .q(ltoc_d));
  afsm_gc u_ltov_d (.set(leave_ltov), .reset(~ltov), .clear(rst), .q(ltov_d));
  afsm_gc u_ctol_d (.set(leave_ctol), .reset(~ctol), .clear(rst), .q(ctol_d));
  afsm_gc u_disl_d (.set(leave_disl), .reset(~disl), .clear(rst), .q(disl_d));

  // Next state, taken when the dead delay line acknowledges
  logic run_lo, run_hi;
  assign run_lo = en & lo_s;
  assign run_hi = en & hi_s & ~lo_s;

  assign go_chgl = dack & ((idle_d & run_lo)
                         | (ltoc_d & lsc_s & run_lo)
                         | (ltov_d & run_lo)
                         | (disl_d & run_lo));
  assign go_ltoc = dack & chgl_d;
  assign go_ltov = dack & ltoc_d & ~lsc_s;
  assign go_ctol = dack & ((idle_d & run_hi)
                         | (ltov_d & run_hi)
                         | (disl_d & run_hi));
  assign go_disl = dack & ctol_d;
  assign go_idle = dack & ((idle_d & ~run_lo & ~run_hi)
                         | (ltoc_d & lsc_s & ~run_lo)
                         | (ltov_d & ~run_lo & ~run_hi)
                         | (disl_d & ~run_lo & ~run_hi));

  // States, each cleared once its successor holds
  afsm_gc u_chgl (.set(go_chgl), .reset(chgl_d & (ltoc)), .clear(rst), .q(chgl));
  afsm_gc u_ltoc (.set(go_ltoc), .reset(ltoc_d & (chgl | ltov | idle)), .clear(rst), .q(ltoc));
  afsm_gc u_ltov (.set(go_ltov), .reset(ltov_d & (chgl | ctol | idle)), .clear(rst), .q(ltov));
  afsm_gc u_ctol (.set(go_ctol), .reset(ctol_d & disl), .clear(rst), .q(ctol));
  afsm_gc u_disl (.set(go_disl), .reset(disl_d & (chgl | ctol | idle)), .clear(rst), .q(disl));
  afsm_gc u_idle (.set(go_idle | rst), .reset(idle_d & (chgl | ctol)), .clear(1'b0), .q(idle));

  // Switches, off during every dead time
  logic chgl_on, ltoc_on, ltov_on, ctol_on, disl_on;
  assign chgl_on = chgl & ~chgl_d;
  assign ltoc_on = ltoc & ~ltoc_d;
  assign ltov_on = ltov & ~ltov_d;
  assign ctol_on = ctol & ~ctol_d;
  assign disl_on = disl & ~disl_d;

  assign on1 = chgl_on | disl_on;
  assign on3 = chgl_on | disl_on;
  assign on2 = ltoc_on | ltov_on | ctol_on;
  assign on4 = ltoc_on | ctol_on;
  assign on5 = ltov_on;

  // Damper on in Idle once its entry dead time has passed. It drops with the exit request, a dead time and a
  // level shifter plus driver ahead of the next state's switches.
  assign damp = idle & ~dead;

  // Comparator references
  assign selh = ~disl;
  assign sell = ctol;

  // Blank starts once the state's sense switch gate is on
  assign breq = ((chgl_on | disl_on) & ack1) | ((ltoc_on | ltov_on | ctol_on) & ack2);
  assign dreq = dead;

  assign state = {disl, ctol, ltov, ltoc, chgl, idle};
endmodule
