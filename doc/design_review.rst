Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
by hand and with small event models of the coil and output capacitor. The table keeps every finding that
survived checking, with its fix and the run that covers it. Findings DR1 to DR9 are from the first review,
R2.1 to R2.6 from the second, R3.1 to R3.4 from the runs of the first circuit, DR10 to DR14 from the
review of the switching-node clamps and the zones, and R4.1, R4.4 to R4.6 and DR15 from the runs and the
review of the closed and drawn circuit, with R4.3 and DR16 to DR18 from the same review, and R5.1 from a
step run with the input settled. R4.2 belongs to the wire loads, which are not built yet. "Pending" names a
part of the project that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One heavy pulse (about 12 nC, 120 mV) is larger than a 20 mV window, so every pulse at 1.2 V and
       20 mA runs LtoV, CtoL and DisL and efficiency falls to 55 to 60%.
     - Blocks efficiency
     - The window is wider than a pulse. LO and HI now follow the pulse of the range in use (see R4.3).
     - Efficiency bench prints entries of every state after 10 us; own rows hold LtoV, CtoL and DisL
       entries at zero. Model sweep of the FB pole is pending.
   * - DR2
     - The loss budget gives about 69% with 4 ns of dead time.
     - Blocks efficiency_tt
     - Peak with overshoot near 120 mA, dead time 1 to 2 ns, M1 near 0.55 ohm.
     - efficiency_tt, with the loss split in the design notes.
   * - DR3
     - The peak current followed the beta multiplier (x0.4 to x3 over corners).
     - Blocks step and corner efficiency
     - The replicas are fed from iref, a separate flat reference; the beta multiplier biases only the
       comparator tails.
     - trip bench (limit_ref with hs_cmp) in both ranges; step and efficiency at the corners.
   * - DR4
     - SNSL held at ground equals the zero reference, so a stale "zero" from ls_cmp can end LtoC before the
       comparator has seen the real current.
     - Blocks efficiency at ss_cold
     - The blank request is raised only when the acknowledge of the sense switch's gate (gate_ack on G1
       and G2) is high, and the blank delay line then outlasts the comparator.
     - Every converter bench prints stale_exits (exits of LtoC, LtoV or DisL within blank plus 5 ns with
       more than 20 mA left); own row at zero on the efficiency bench. The mismatch sample runs with
       `make dr4` (pending until it has run to its end).
   * - DR5
     - In the dead time after M3 turns off, LX2 rises a diode drop above VMAX and charge goes into VMAX
       and VIN.
     - Efficiency, device overstress
     - Dead time of 1 to 2 ns; vmax_sel drives both of its switches from a comparator of VIN against VOUT
       (0.7 ohm each, 103 pF of hold).
     - Every converter bench prints lx2_peak_v and vmax_over_v; own rows hold them. The efficiency bench
       prints the gate dead time from M3 off to M4 on.
   * - DR6
     - With no supply-order interlock, VIN up before VDDL leaves the level shifters undefined.
     - Destructive
     - por forces every level shifter off until VDDL and the bias are good, and resets the state machine.
     - Supply-order bench pending.
   * - DR7
     - The model lacked dead time, diode clamps and the FB pole.
     - Blocks model agreement
     - The model must carry them.
     - Pending with the model.
   * - DR8
     - The CI time budget did not close on two cores.
     - Blocks CI
     - Efficiency is one command bench that will also run the model, and short benches carry the faults.
     - CPU seconds per simulated microsecond printed by the efficiency bench.
   * - DR9
     - The buck-boost sequence cannot carry 40 mA heavy above about 1.2 V out, nor 10 mA light above
       2.5 V.
     - Range short of the specification
     - Highest load per output voltage from the model in the datasheet; direct buck and boost modes.
     - Pending (model sweep, direct modes).
   * - R2.1
     - No reset reaches the state machine, so its C elements wake in arbitrary states, possibly with M1
       and M2 on together.
     - Destructive
     - por drives RST at VDDL level; it forces Idle, clears every dead-time flag and with them both delay-
       line requests, and is released after OFF.
     - Every converter transient starts from por; the supply-order bench is pending.
   * - R2.2
     - LO and HI are asynchronous to the zero-current event, so two next states can be chosen at once.
     - Destructive at some loads
     - The next state is decided from latched copies of LO, HI and the comparators, closed for the whole
       dead time, and the choices are exclusive by construction. A mutual-exclusion element that settles
       a metastable sample is not built.
     - Still open and listed.
   * - R2.3
     - The buck-boost sequence cannot carry 40 mA heavy at 3.3 V out from 2.5 V in.
     - Range short of the specification
     - Direct buck and boost modes with their own zero-current sensing.
     - Still open and listed, with benches at 40 mA heavy and 10 mA light.
   * - R2.4
     - Every dead time drives LX2 above the 3.3 V rating.
     - Device overstress
     - No fix in the first circuit. A kit Schottky from LX2 to VOUT clamps LX2 to 1.7 V but takes the
       current that M5 must return in LtoV.
     - Own rows on lx2_peak_v of every converter bench; still open and listed.
   * - R2.5
     - Delay lines biased from the beta multiplier move 7.5 to 1 over corners.
     - Overlap, stale decisions
     - Both delay lines are biased from iref; blanking starts from the gate acknowledge. The dead time
       does not yet start from an acknowledge that the outgoing gates are off.
     - Partly fixed; the rest is listed.
   * - R2.6
     - Signed errors and a last-entry settling time let failed runs pass.
     - Rows pass on failures
     - error_mv is the absolute error; settle_us fails unless the output stays in the band to the end
       of the run. The model's figures must follow the same rule.
     - Tests of the measurement code; model rule pending.
   * - R3.1
     - The blank delay line recharged its starved node through a 1 um PMOS, so a request 3.6 ns after the
       last one gave 0.8 ns of blank instead of 10 ns; stale ls_cmp decisions then ended LtoC, and at the
       top of the light range the pulses shrank until the output fell.
     - Range short of the specification, blocks ripple at the corners
     - The delay line charges its ramp from an always-on mirror and resets it through an NMOS scaled with
       the load, so the delay is the same after a 1 ns gap and after a long one.
     - delay_line bench with own rows (dead and blank after a 1 ns and a 1 us gap, every corner); light
       bench (10 mA, 1.2 V, light range) with light_mean; stale_exits of every converter bench now counts
       short ChgL and LtoC, LtoV or DisL that end away from zero, relative to the range.
   * - R3.2
     - DisL ended 13 to 20 mA past zero, and CtoL and DisL then chattered in 5 ns states until the
       simulation stopped.
     - The converter cannot follow the reference down
     - hs_cmp trips early in DisL by a designed offset (ZERO input, a stacked current into one preamp
       load, about 6 mV at tt) for the loop delay; the blank of the repaired delay line keeps every state
       longer than its blank plus its dead time.
     - downstep bench (3.0 to 1.2 V, 2.8 V in, heavy, 10 mA) with own rows downstep_settle,
       downstep_disl_end, downstep_shortest and stale_downstep; hs_zero_early on the cmp_hs bench.
   * - R3.3
     - In every ChgL to LtoC dead time LX1 fell to -1.96 V and LX2 rose to 4.09 V, so M1 saw 4.8 V and M3
       4.1 V.
     - Device overstress
     - lx_clamp, four kit Schottky diodes of 2000 units each at LX1 and LX2 in both directions.
     - Every converter bench prints the extremes of LX1 and LX2, vds_max_v and lx_beyond_v; own rows
       vds_* (every power device within 3.3 V up to 3.0 V out) and lx_beyond_track at 3.3 V out; the
       lx_clamp block bench.
   * - R3.4
     - A clean-clone CI took 86 minutes; the light-range ripple at ss_cold and ff_hot did not finish.
     - Blocks CI
     - 2 ns maximum step in the converter decks, the preset ramp moved away from the release of por, the
       R3.1 repair that ended the chatter of the light range, and every signoff configuration run side by
       side.
     - Every converter bench is a command (benches/converter.py, benches/efficiency.py) that prints
       cpu_s_per_us and its attempts, and the block benches have a maximum step. A run that ngspice stops on
       its time step is replayed with reltol 1e-4 around the stop. The clean-clone CI run of 5b668b4 took 52
       minutes, not the 30 of the target (see the design notes); open as ci_time.
   * - DR10
     - LX2 had no clamp to ground, so the reverse current of CtoL pulled it near -2 V.
     - Destructive
     - The PGND to LX2 Schottky of lx_clamp.
     - downstep bench (lx2_min_v, vds_max_v) and the lx_clamp bench.
   * - DR11
     - A dead time started from an acknowledge that the outgoing gate is off adds the incoming level
       shifter and driver to it, about 8 ns.
     - Blocks efficiency
     - The dead time stays a timed delay (1.25 um line, 1.4 ns), so the incoming chain starts at once. Three
       gate-off interlocks at the last stage of the incoming driver were tried and none is in the circuit.
     - efficiency bench prints the gate dead time, M3 off to M4 on, and dead_gate_min_ns and
       dead_gate_max_ns; the interlock stays pending (dead_ack).
   * - DR12
     - Direct boost pulses would break the step band.
     - Blocks step_settle
     - The direct LtoC runs only in the valley loop, after a pulse that ended at zero with LO asserted.
     - step bench, row step_settle at every corner.
   * - DR13
     - Direct boost alone cannot carry 40 mA at 3.3 V from 2.5 V.
     - Range short of the specification
     - In the boost zone LtoC ends at a valley by hs_cmp against a second REFH level and returns to ChgL
       while LO holds.
     - load_heavy_33 bench, row load_heavy_33_mean at every corner; trip_valley rows of limit_ref.
   * - DR14
     - The Schottky drop takes M1 and M3 above 3.3 V at 3.0 V in.
     - Device overstress over life
     - Clamps sized for the margin, else cascoded switches.
     - lx_clamp bench rows clamp_m1_vds to clamp_m5_vds at 3.0 V in: 3.41 to 3.60 V, pending. A cascoded
       M1 and M3 were tried on the schematic (2.12 to 2.55 V, 70.92% at tt) and are not in the circuit,
       for the reasons in the design notes; cascode stays pending.
   * - R4.1
     - Every Idle rang undamped (Q near 200), so hs_cmp and ls_cmp toggled in it and ngspice stopped the
       light-range run at an Idle to ChgL edge.
     - Blocks CI time
     - lx_damper, 410 ohm rppd through two transmission gates across the coil, closed in Idle once its entry
       dead time has passed.
     - ring and efficiency benches: ring_light, ring_efficiency, idle_edges_hs_light, idle_edges_ls_light,
       idle_edges_hs_efficiency, idle_edges_ls_efficiency; the attempts_* rows of every converter bench.
   * - R4.4
     - From a checkout whose path holds capitals, ngspice lowercased the co-simulator path, the machine got
       no ports, every converter bench failed and some hung.
     - Product benches fail for a user
     - The runner links the co-simulator into the run folder under a lowercase name and stops a run at once
       when ngspice reports that the co-simulator did not load.
     - tests/test_checkout_path.py and the co-simulator cases of tests/test_transient.py.
   * - R4.5
     - The output followed 200 kHz on the input at 12.3 dB, because the window comparators' input wells on
       VIN coupled the ripple into FB through the body effect.
     - Misses the specification's 20 dB
     - Each input pair sits in a well tied to its tail; the divider's speed-up capacitor follows.
     - psrr bench, row psrr_transistor at every corner; window_pickup rows. The model's own row is pending
       with the model.
   * - R4.6
     - The mapped machine oscillated at one instant in the second CtoL of a light-range down-step at
       ss_cold, when a runt on the set of the CtoL dead-time element circulated in its gate loop.
     - Stalls the transient, a ring on silicon
     - Each C element is a kit latch with reset (sg13g2_dlhrq_1), so a runt sets it or leaves it alone.
     - tests/test_afsm_ctol_loop.py replays the inputs on the RTL and the mapped netlist; downstep_light
       bench, row downstep_light_settle at every corner.
   * - DR15
     - An open damper holds about 4 V across the coil in either polarity, and an NMOS alone does not conduct
       at an Idle common mode near 2.9 V.
     - Device overstress; a damper that does not conduct
     - Two transmission gates with the resistor between them, the middle held near VMAX/2 while open. The
       damper's level shifter is closed in its forced-off state, so the coil is held from power-up to the
       first Idle.
     - lx_damper bench rows damper_vds_pos, damper_vds_neg, damper_ron_low, damper_ron_mid,
       damper_ron_high; damper_vds_* rows of the converter benches.
   * - R4.3
     - HI sat a fixed 11% above the reference, below a heavy pulse at 0.8 V and 330 mV above the output at
       3.0 V, so LtoV, CtoL and DisL ran in steady state at low output and downstep_settle was 21.5 to 21.8 us.
     - Slow downward tracking, chatter at low output
     - Each window comparator has its own divider string with a fixed offset, half of VDDL held across an
       rhigh resistor by a small loop in the divider, switched by HEAVY. LO centres the heavy pulse at 1.2 V
       and HI falls with the output as the top of a pulse does.
     - window bench rows window_lo_light, window_lo_heavy and window_height_* at every corner; steady_08,
       steady_12 and steady_30 benches, rows steady_*_guard; downstep bench, row downstep_settle.
   * - DR16
     - The boost LtoC holds M1 with M4, so a blank started from the M2 acknowledge never came and the machine
       hung; the choice of LtoV read ls_cmp, whose node is held in that zone.
     - Machine hangs
     - The blank starts from the gate that the watched comparator's sense switch follows (G1 in the boost
       LtoC), a gate held on counts as acknowledged, the request drops in every dead time, and every boost
       LtoC decision comes from hs_cmp.
     - load_heavy_33 and step benches at every corner. The logic bench case with ack1 held and ack2 low
       through LtoC belongs to the logic's own bench, which is pending (logic).
   * - DR17
     - Pulses that end at zero carry at most half the peak times VIN / (VIN + VOUT), short of 40 mA heavy
       and 10 mA light over the middle of the output range.
     - Range short of the specification
     - The valley loop in every zone: after a pulse that ended at zero with LO asserted, LtoC ends at a valley
       and returns to ChgL while LO holds. The direct buck charge runs only in that loop.
     - load_heavy_12, load_heavy_33, load_step, light (at 2.5 V in), load_light_25 and load_light_33 benches,
       rows load_*_mean at every corner; ls_valley rows of ls_cmp.
   * - DR18
     - A zone taken inside a pulse ends a held switch as the other zone's switch turns on, shorting VIN or
       the output through two switches for about 1 ns.
     - Destructive
     - The zone is taken only in the dead time of Idle or after a zero exit, from samples that the dead time
       froze, and held through the pulse and the valley loop. The valley drops when the zone inputs leave
       the held zone, so the loop ends at zero before the new zone is taken.
     - step bench crosses both zone edges at every corner. The logic bench case that flips the zone at the
       start, middle and end of every dead time belongs to the logic's own bench, which is pending (logic).
   * - R5.1
     - Step 0.9 to 3.0 V, 2.5 V in, input settled: BUCK fell late and a direct ChgL stalled at 2.46 V.
     - Blocks step_settle
     - Unfiltered ROOM at 0.6 VIN ends the buck zone and a running direct ChgL.
     - step_settle, step_chgl, zone_room rows.
