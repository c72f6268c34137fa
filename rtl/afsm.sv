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
  input  logic buck,    // zone_cmp: output below about 0.5 VIN
  input  logic boost,   // zone_cmp: output above about 1.15 VIN
  input  logic room,    // zone_cmp: output below 0.6 VIN, unfiltered
  output logic on1,
  output logic on2,
  output logic on3,
  output logic on4,
  output logic on5,
  output logic selh,    // REFH from the M1 replica (else VIN)
  output logic sell,    // REFL from the M2 replica (else ground)
  output logic selv,    // ls_cmp trips at the valley current (else at zero)
  output logic selvh,   // with selh, REFH at the boost valley level
  output logic dreq,
  output logic breq,
  output logic damp,    // lx_damper across the coil
  output logic [5:0] state  // Idle ChgL LtoC LtoV CtoL DisL, for the benches
);
  logic idle, chgl, ltoc, ltov, ctol, disl;
  logic idle_d, chgl_d, ltoc_d, ltov_d, ctol_d, disl_d;
  logic lo_s, hi_s, lsc_s, hsc_s, valley_s, boost_s, buck_s, direct_s;
  logic buck_in, ccm, valley, buck_z, boost_z, buck_on, boost_on, ltoc_end, ltoc_end_s, zone_take;
  logic dead;
  logic go_chgl, go_ltoc, go_ltov, go_ctol, go_disl, go_idle;
  logic leave_idle, leave_chgl, leave_ltoc, leave_ltov, leave_ctol, leave_disl;

  // Sample window and comparators while no state is in its dead time
  assign dead = idle_d | chgl_d | ltoc_d | ltov_d | ctol_d | disl_d;

  // Buck zone only with room for a direct charge
  // BUCK lags a rising output by its ripple filter, about 0.6 V at 1 V/us. ROOM has no filter and falls where
  // a direct charge still reaches the peak, so it ends the buck zone in time whatever BUCK does.
  assign buck_in = buck & room;

  always_latch begin
    if (!dead) begin
      lo_s  = lo;
      hi_s  = hi;
      lsc_s = lsc;
      hsc_s = hsc;
      valley_s = valley;
      direct_s = boost_on;
      buck_s = buck_in;
      boost_s = boost;
    end
  end

  // Zones
  // Take a new zone only in the dead time of Idle or after a zero-current exit, where no switch is held, and from
  // the samples above, which that dead time has frozen. The zone then holds through the pulse and the valley loop.
  assign zone_take = rst | idle_d | (ltoc_d & ~valley_s) | ltov_d | disl_d;

  always_latch begin
    if (zone_take) begin
      buck_z = buck_s;
      boost_z = boost_s;
    end
  end

  // The direct charges run only on demand, in the valley loop, since a direct pulse carries up to four times
  // the charge of a buck-boost one.
  assign buck_on = buck_z & ccm;
  assign boost_on = boost_z & ccm;

  // LtoC ends at zero or at the valley, by ls_cmp, or in the boost zone by hs_cmp as the M1 current falls
  assign ltoc_end = boost_on ? ~hsc : lsc;
  assign ltoc_end_s = direct_s ? ~hsc_s : lsc_s;

  // Process substate exits, each after its blank acknowledge
  // Leave Idle only once the dead time that entered it has ended. Otherwise LO rising during that dead time
  // sets the Idle dead time before the latches above reopen, the stale sample sends Idle back to itself, and
  // the machine stops.
  assign leave_idle = idle & ~dead & en & (lo | hi);
  // A direct buck charge also ends once the zone inputs leave the buck zone, since its drive, VIN less the
  // output, shrinks as it charges the output and may run out before the peak.
  assign leave_chgl = chgl & back & (hsc | (buck_on & ~buck_in));
  assign leave_ltoc = ltoc & back & (ltoc_end | hi);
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

  // A valley exit leaves current in the coil, so it always charges again, even if LO or EN fell meanwhile.
  // LO or EN falling before the trip turns the valley off, so the running LtoC ends at zero instead.
  assign go_chgl = dack & ((idle_d & run_lo)
                         | (ltoc_d & ltoc_end_s & (run_lo | valley_s))
                         | (ltov_d & run_lo)
                         | (disl_d & run_lo));
  assign go_ltoc = dack & chgl_d;
  assign go_ltov = dack & ltoc_d & ~ltoc_end_s;
  assign go_ctol = dack & ((idle_d & run_hi)
                         | (ltov_d & run_hi)
                         | (disl_d & run_hi));
  assign go_disl = dack & ctol_d;
  assign go_idle = dack & ((idle_d & ~run_lo & ~run_hi)
                         | (ltoc_d & ltoc_end_s & ~run_lo & ~valley_s)
                         | (ltov_d & ~run_lo & ~run_hi)
                         | (disl_d & ~run_lo & ~run_hi));

  // States, each cleared once its successor holds
  afsm_gc u_chgl (.set(go_chgl), .reset(chgl_d & (ltoc)), .clear(rst), .q(chgl));
  afsm_gc u_ltoc (.set(go_ltoc), .reset(ltoc_d & (chgl | ltov | idle)), .clear(rst), .q(ltoc));
  afsm_gc u_ltov (.set(go_ltov), .reset(ltov_d & (chgl | ctol | idle)), .clear(rst), .q(ltov));
  afsm_gc u_ctol (.set(go_ctol), .reset(ctol_d & disl), .clear(rst), .q(ctol));
  afsm_gc u_disl (.set(go_disl), .reset(disl_d & (chgl | ctol | idle)), .clear(rst), .q(disl));
  afsm_gc u_idle (.set(go_idle | rst), .reset(idle_d & (chgl | ctol)), .clear(1'b0), .q(idle));

  // Continuous conduction on demand
  // A pulse that ended at zero with LO still asserted shows that pulses ending at zero cannot carry the load, so
  // from the next LtoC on the coil runs between the valley and the peak while LO holds. Set the mode early in
  // that dead time, so that it and the zone are settled before the next ChgL picks its switches.
  logic ccm_set, ccm_reset;
  assign ccm_set = ltoc_d & ltoc_end_s & run_lo & ~valley_s;
  assign ccm_reset = idle | ltov | ctol | ~en;
  afsm_gc u_ccm (.set(ccm_set), .reset(ccm_reset), .clear(rst), .q(ccm));
  // Drop the valley as soon as the zone inputs leave the held zone, so that the loop ends at zero and the new zone
  // is taken with no switch held. A direct charge held past its zone can stall: near the buck edge ChgL no longer
  // reaches the peak, and near the boost edge LtoC no longer reaches the valley.
  assign valley = ltoc & ccm & lo & en & (buck_in == buck_z) & (boost == boost_z);
  assign selv = valley & ~boost_z;
  assign selvh = valley & boost_z;

  // Switches, off during every dead time
  logic chgl_on, ltoc_on, ltov_on, ctol_on, disl_on;
  assign chgl_on = chgl & ~chgl_d;
  assign ltoc_on = ltoc & ~ltoc_d;
  assign ltov_on = ltov & ~ltov_d;
  assign ctol_on = ctol & ~ctol_d;
  assign disl_on = disl & ~disl_d;

  // A switch that both states of a direct pulse use stays on through the dead time between them: M1 in the boost
  // zone, M4 in the buck zone, from ChgL into LtoC and across a valley exit.
  logic held;
  assign held = chgl_d | (ltoc_d & valley_s);
  assign on1 = chgl_on | disl_on | (boost_on & (ltoc_on | held));
  assign on3 = (chgl_on & ~buck_on) | disl_on;
  assign on2 = (ltoc_on & ~boost_on) | ltov_on | ctol_on;
  assign on4 = ltoc_on | ctol_on | (buck_on & (chgl_on | held));
  assign on5 = ltov_on;

  // Damper on in Idle once its entry dead time has passed. It drops with the exit request, a dead time and a
  // level shifter plus driver ahead of the next state's switches.
  assign damp = idle & ~dead;

  // Comparator references
  // REFH at the peak in ChgL, at the valley in the boost LtoC while the valley holds, else at VIN for a zero
  // exit. The valley, not LO alone, decides: once the zone inputs leave the held zone the valley drops, and
  // REFH must then leave the peak level, which hs_cmp would meet at once in a falling LtoC current.
  assign selh = ~disl & ~(ltoc & boost_on & ~valley);
  assign sell = ctol;

  // Blank starts once the state's sense switch gate is on
  assign breq = ((chgl_on | disl_on | (ltoc_on & boost_on)) & ack1)
              | (((ltoc_on & ~boost_on) | ltov_on | ctol_on) & ack2);
  assign dreq = dead;

  assign state = {disl, ctol, ltov, ltoc, chgl, idle};
endmodule
