# Design notes

Each entry records a failure met while bringing the converter up, its cause and its fix. Figures name the run
that produced them; all are from the schematic at the typical corner unless stated otherwise.

## State machine and co-simulation

**The mapped state machine came up unknown in Icarus.** The kit's cell models drive the data and gate of their
latches through `delayed_*` nets that only their specify blocks assign, and Icarus rejects those specify blocks
(ifnone on edge paths). `scripts/icarus_cells.py` writes a copy of the models without specify blocks and ties
every `delayed_*` net to its pin, which keeps the cells' zero-delay behaviour.

**Idle never asserted after reset.** The reset only cleared the C elements, so the Idle element kept its unknown
initial value. The reset now sets Idle.

**Every state went unknown after the first handover.** The adc bridges report an unknown value while a
comparator output passes between `in_low` and `in_high`, and an unknown value latched into the C elements for
good. The bridges now switch at a single threshold of VDDL/2.

**The logic did not reset when the supplies were up from the start.** With VIN and VDDL constant, por is
released in the operating point and never pulses RST. The benches now ramp VDDL after VIN, as a real power-up
does, so por resets the machine. An unknown output of the logic is driven low by the bridge until then, and the
level shifters are held off by OFF for the whole interval.

**The co-simulation slowed the transient by half.** XSPICE devices lower the transient tolerance `trtol` to 1.
`xtrtol=7` restores the default for them and cut a 1.5 us run from 36 s to 22 s with the same waveforms.

**The machine stopped in Idle when LO rose in the dead time before it.** In the 0.9 to 3.0 V step at ss_cold the
first pulse ended at zero current just as the reference stepped, and LO rose during the LtoC dead time, after
the sample latches had closed (CI run on a clean clone, step bench, ss_cold, extracted core). Idle was entered
with LO already high, its exit set the Idle dead time before the LtoC dead time had cleared, so the latches
never reopened. The stale sample then sent Idle back to itself, and the output fell to -0.59 V by 20 us. Idle
now waits for the dead time that entered it to end before it can be left. `tests/cases/afsm_idle_race.sv`
replays the sequence on the RTL and the mapped netlist, and the state machine before the change stops in Idle
there. The latches still reopen while a dead time ends, so a window bit that changes at that instant is the
metastable sample that the mutual-exclusion elements of the zones are to settle.

**The mapped machine oscillated at one instant in a light-range down-step (R4.6).** In the 3.3 to 0.8 V step at
2.5 V in, 5 mA, light range, ss_cold, the second CtoL was entered from DisL with 5 mA of forward current while
ls_cmp still showed a stale reverse-limit trip. It dropped that trip at about 3.097 us, in the same input
vector in which the blank acknowledge rose, with HI high, so `leave_ctol = ctol & back & (lsc | ~hi)` gave a
zero-width pulse on the set of the CtoL dead-time element. abc had built each C element as a loop of three
gates (an inverter on set, a nand2b of q and reset, an a21oi back to q). With zero cell delays the pulse went
round that loop for good, `ctol_d` and `dead` toggled at one instant, and Icarus never handed back to ngspice.
The RTL takes the pulse as a set, so only the mapped netlist hung, and on silicon the same runt can leave the
loop half-set. Each C element is now the kit's latch with reset (sg13g2_dlhrq_1): set drives its gate with D
tied high, and reset and clear drive RESET_B, so a runt on set either sets the latch or leaves it alone. Note
that reset now wins over set, where set used to win; the two never overlap in the replay. The sample latches
of LO, HI and the comparators were left behavioural by the mapping and are now sg13g2_dlhq_1 cells.
`tests/cases/afsm_ctol_loop.sv` replays the inputs of that ss_cold run on the RTL and the mapped netlist, with
and without cell delays, and fails on the machine before the change ("the C elements oscillate at
3097000 ns"). Leakage of the mapped machine rose from 9.3 to 13.5 nW and its area from 735 to 1205 um2 (typical
Liberty).

**The Liberty cell delays brought time-step stops back into the co-simulation.** `scripts/icarus_cells.py`
can give each cell output its slowest typical rise and fall delay (inv_1 0.056 and 0.054 ns at 0.1 ns slew and
5 fF). With those delays d_cosim's Icarus shim runs the machine ahead of ngspice while cell events are pending,
and every step that ngspice then rejects reaches the machine late ("time reversal in Icarus Shim VPI", inputs
late by a median of 17 ps and up to 0.65 ns, 622 times in the light run at tt). The ripple run at tt then
stopped at 3.448 us in the first ChgL after an Idle, 0.3 ns into the rise of G3, and the efficiency run at
ss_cold at 8.85 us. The first 3.6 us of the ripple deck at tt ran past that instant with zero-delay cells, and
with every cell at the Icarus tick of 1 ps, with no time reversal (debug runs outside CI).
The co-simulated machine therefore carries that unit delay on every cell, so a loop that remains still rings
in time instead of stalling, and the logic tests run the Liberty delays in Icarus alone. A scan of all 1024
input vectors at the failing instant found 12 that still loop with zero-delay cells, all with dack and back
high together in CtoL, which the delay lines never produce, and none that loop with delays.

**Every converter bench failed from a checkout whose path holds capitals (R4.4).** ngspice lowercases the
netlist, and with it the co-simulator path that `benches/transient.py` wrote into each converter deck. The
file was not found ("Unable to open input file"), d_cosim came up with no ports ("mismatched
XSPICE/co-simulator input counts: 10/0"), the machine never left Idle, and the light runs waited in ngspice's
Icarus shim until their time limit. The runner now links the co-simulator into each run folder under a
lowercase name and names that link in the deck, as signoff does for a plain deck. It also reads the log while
ngspice runs and stops the run at once on either message. `tests/test_checkout_path.py` copies the checkout
into a folder named with capitals and runs 2.8 us of the light range there (29 s of CPU at tt, schematic).
Without the link it stops in about a second with the co-simulator's message.

## Converter

**The output collapsed at the first time step.** The `.ic` of the output also named the node between the
capacitor and its ESR, which set the capacitor to zero volts. Only VOUT and the capacitor's top plate are now
preset, and each ESR sits on the supply side of its capacitor so the inner node carries a large voltage.

**Time step too small at the board capacitor.** With the ESR node of the 4.7 uF board capacitor near ground,
steps of the input current stalled the time step. Putting the ESR on the supply side fixed it.

**Time step too small when HEAVY was high during power-up.** The heavy-range switch of limit_ref leaves the
node between it and its mirror without a DC path while it is off, and the time step stalled there. The node
shunt described below removed the stall.

**VMAX collapsed at 3.3 V out.** The cross-coupled pair of vmax_sel had only VIN - VOUT of gate drive on the
switch from VOUT (7.5 ohm) and 29 pF of hold, so the gate charge of the VMAX-domain drivers pulled VMAX from 3.25
to 2.2 V in LtoC and M5 returned coil current to VIN. vmax_sel now drives both switches from a comparator of VIN
against VOUT with full gate drive (0.7 ohm) and holds VMAX with 103 pF. Its block bench shows at most 0.11 V of
droop at tt and ss_cold.

**Reverse coil current after LtoC at 3.3 V out.** ls_cmp and the logic take about 12 ns, and at 3.3 V out the
coil current falls by 1.5 A/us, so LtoC ended with 19 mA flowing backwards. One load resistor of ls_cmp is now
2% shorter, which moves its trip point to -2.2 mV (13 mA at 0.17 ohm). The current left at the end of LtoC is
then a few mA forward at 0.8 and 1.2 V and a few mA backwards at 3.3 V.

**The peak current was 136 mA instead of about 120 mA.** hs_cmp takes 7.5 ns on the ChgL ramp, which adds about
10 mA, and the level shifter and driver add 4 mA more. limit_ref now sinks 4 uA instead of 6.7 uA in the light
range. The trip bench gives 117.9 mA (heavy) and 35.6 mA (light) at the comparator output.

**The operating point failed at some corners.** With VIN up and the output preset by `.ic`, the operating point
of the whole converter has several solutions (bias start-up, the vmax_sel comparator, latches held by OFF) and
floating switch nodes held only by junction leakage. It failed to NaN at ss_cold with 0.8 and 1.2 V out, and
after an unrelated change also at tt with 0.8 V out. Every converter bench now starts from all nodes at zero and
presets the output from the board through a switch, after which the converter holds it. The present timing is
given under "Start of the converter benches" below. A 10 GOhm shunt on every node (`rshunt`, well under 1 uA in
all) stays in, because it also removed time-step stalls at switched-off mirror nodes.

**por never released OFF at ss_cold with 3.0 V in.** Its bias-good sense was a 1u/6u device meant to trip at a
third of the unit current against a 0.2 uA pull-up. At ss, -20 C and 3.0 V the pull-up won and OFF stayed high.
The sense device is now a unit device, twenty times the pull-up once the bias runs.

**The output settled just outside the step band at 3.0 V.** LO sat 1.67% below the reference, which is 50 mV at
3.0 V, so the output dipped to 2.936 V between pulses and the step bench read 23.0 us (step, tt). The FB tap moved
from 0.2542 to 0.2521 of the output, so LO is now 0.83% below the reference (10 mV at 1.2 V, 25 mV at 3.0 V).
The divider's speed-up capacitor was also returned to the 5.5 um square that matches about 50 fF of comparator
input. The 6.5 um square that had been left in overshot FB by 17% after a step (divider bench, tt).

## Switching nodes, delay lines and the downward step

**The blank was lost after a short gap (R3.1).** The starved node of the delay line recharged through a 1 um
PMOS, so a request that came 3.6 ns after the last one fell gave 0.8 ns of blank instead of 10 ns. A stronger
reset PMOS alone was too weak at 1.1 V and ss_cold, a switched ramp source kicked its own bias by 40 mV for
about 10 ns, and a cascode on the ramp took the headroom at 1.1 V. The line now charges its ramp upward from an
always-on 12 uA mirror of DBIAS, resets it through an NMOS whose width grows with the load, and detects the
trip with a latch held by ACK. The delay after a 1 ns gap is within 1.2% of the delay after a 1 us gap at tt,
ss_cold, ff_hot and at both temperature crossings (delay_line bench). The dead line uses a 1.25 um load
(1.42 ns at tt, 1.71 ns at ss_cold, 1.31 ns at ff_hot) and the blank line a 9.45 um load (11.8, 14.7 and
9.9 ns). The always-on sources draw 28 uA from VDDL for both lines, above the 10 uA a line of the plan.

**With the clamps in and the old delay line, LtoC ended after 4.5 ns on every pulse.** LtoC started 1.5 ns
after the blank of ChgL fell, the lost blank let the stale "zero" of ls_cmp end it with 115 mA in the coil, and
ChgL ran a second time. Efficiency fell to 65.7% with 68 stale exits in 40 us (efficiency bench, tt, schematic,
`signoff sim signoff/varirail.toml efficiency --corner tt`). The repaired delay line removed it: 71.8% and no
stale exit in the same run after the repair.

**DisL passed zero by 13 to 20 mA (R3.2).** hs_cmp and the logic take about 12 ns, and in DisL the current
rises at VIN/L. A designed offset was first made by shortening one preamp load resistor of hs_cmp by 10 to 19%,
which gave -4.4 to -9.7 mV at tt, but the offset grows with temperature (-6.8 mV at ss_cold, -9.7 mV at ff_hot
for the same resistor) and moves the ChgL trip as well: the light-range trip fell to 28.9 mA at ff_hot (trip
bench). That was dropped. hs_cmp now has a ZERO input from the select level shifter, and while it is high
(DisL only) a current of three stacked bias units is drawn from one preamp load, which moves the trip to
-6.1 mV at tt, -5.4 mV at ss_cold and -7.8 mV at ff_hot (cmp_hs bench, `zero_trip_mv`) and leaves the ChgL
trip where it was.

**LX1 and LX2 left the rails by up to 2 V in every dead time (R3.3, DR10).** lx_clamp puts four kit Schottky
diodes of 2000 units at the switching nodes. At 140 mA each drops 0.45 V at tt, 0.48 V at ss_cold and 0.41 V at
ff_hot, against 1.96 V for the MOS body diodes, and the clamp adds 4.9 pF to each node over a full swing
(0.13 mW at 1.7 MHz) and 8.5 uA of leakage from VIN at rest (lx_clamp bench). The LX2 current also lifts VMAX
by 0.1 V through the vmax_sel switch. At 3.0 V in this still leaves M1, M2 and M5 at 3.45 V and M3 at 3.55 V
(DR14). Holding 0.3 V at -20 C takes 71,000 to 152,000 units a diode (0.4 to 0.9 mm2), and twice the units buy
only 0.03 V while doubling the leakage, so the 3.3 V rows at 3.0 V in need cascoded switches, which are not
designed yet.

**A cascoded M1 and M3 hold the stress on the schematic (DR14).** A copy of power_stage was tried in which M1 sits over a PMOS cascode M1C with its gate on PGND, and M3 under an NMOS cascode M3C with
its gate on VIN. M1 and M1C are each twice the plain M1 (0.544 ohm together), and M3 is 1.5 times and M3C three
times the plain M3 (0.259 ohm together), so ChgL conducts as before (power_ron bench, tt). The replica of M1
follows with two fingers of M1 under two of M1C, which keeps the ratio at 6000 (6027 at tt), and the sense
switch MS1 gets its own cascode, so hs_cmp still sees the drop of the whole stack at LX1. Two things let the
inner nodes follow the dead-time edge in the lx_clamp bench at tt. With M1C as one instance of 12000 fingers in
a well of its own on the inner node, M1 saw 3.30 V, and with the same instance in the VIN well 3.17 V. The
kit's model lumps a gate resistance into each instance, so the edge lifts the internal gate of a very large
one. A single M3C of 3600 fingers let the inner node of M3 follow LX2 to 3.45 V, and with that resistance set
to zero in a copy of the model the node stayed at 2.35 V (a 0.5 ns ramp to 3.5 V on LX2 alone). M1C is therefore twelve instances of 1000 fingers
in the VIN well, and M3C six of 600. The plain switches are single instances as well, so their gates carry
the same lumped resistance in every run, which has not been examined.

The copy ran from a configuration in build/ that put it in place of power_stage, with copies of the benches that
take each device's drain-source voltage from the inner nodes, and it is not kept in the sources. At 3.0 V in with 140 mA through the clamps, the schematic gives the following (lx_clamp bench).

| device | tt (V) | ss_cold (V) |
|---|---|---|
| M1 / M1C | 2.19 / 1.37 | 2.12 / 1.49 |
| M3 / M3C | 2.55 / 1.38 | 2.48 / 1.51 |
| MS1 / its cascode | 1.90 / 1.65 | 1.80 / 1.77 |
| M2 and MS2, not cascoded | 3.44 | 3.48 |
| M5, not cascoded | 3.45 | 3.48 |

M2, MS2 and M5 see VIN plus the clamp drop only when reverse current of CtoL is cut off, so they need the
same cascode to hold the clamp rows. Sized as the M3 stack, an M2 stack would add about 0.4 mW by hand
(half again the charge on G2, and the cascode's channel on LX1 charged at every ChgL), about one more point of
efficiency; it was not simulated. The cost of the two stacks was measured at tt. Gate charge per
cycle rises from 82 to 138 pC on G1 and from 50 to 68 pC on G3, and the 10 to 90% turn-off of G1 slows from 0.58
to 1.04 ns, while the half-swing delays of the drivers stay within 0.02 ns (power_drive bench, schematic). The
switching nodes carry more capacitance while the cascodes conduct, 52 pF in place of 6 pF at LX1 over a swing
to VIN and 60 pF in place of 10 pF at LX2 below VIN less a threshold (small-signal, switches off, 2.8 V). The
efficiency is 70.92% against 71.87% for the plain stage in the README results, about 0.45 mW more input
power (efficiency bench, tt, schematic), with hs_cmp and limit_ref as they were before their resize, and
no device sees more than 2.80 V in that run (M1 2.00, M1C 1.19, M3 2.09, M3C 0.81 V). At 0.8 V out and
3.0 V in, where the release runs CtoL and DisL, the worst is M2 at 3.07 V, with M1 at 2.23 V and M3 at 2.21 V
(track bench, tt, schematic). In the light-range ripple run at 3.0 V in the worst is 3.00 V (M2 and M5 at
VIN, M1 2.29 V, M1C 2.04 V, M3 1.81 V) and the ripple is 25.4 mVpp, but 46 of 92 LtoC states end early, every
other one about 16 ns after its entry with 34 mA or so still in the coil, after which ChgL runs again
(ripple bench, tt, schematic). The cause is not known. The plain stage has no ripple figure at tt to compare,
because that run stopped in the clamps before the runner reran it, and the heavy-range efficiency run of the cascoded stage has no such
exit. The attempt is not in the circuit. The drawn core does not have the cascodes. It would need the two stacks, the replica and the sense cascode drawn, which roughly
doubles the switch width (49,350 to 101,310 um) and so the area of power_stage (0.10 mm2 now), and
driver_g1 would see 1.7 times its load. The rows of M2 and M5 would still need their own stacks.

**The transient stops in the Schottky clamps.** ngspice stops with "timestep too small" at a junction of the
clamp: at 3.6 us of the down-step run and 18.8 us of the efficiency run with a loosened charge tolerance or
abstol of 1 nA, and with abstol back at 0.1 nA, 400 Newton iterations a time point and a 10 pS gmin still at
12.2 us of the efficiency run at ss_cold, 7.2 us of the light run at ss_cold and 3.4 us of the ripple run at tt.
Stricter tolerances (vntol 1 uV, xtrtol 5) stopped a quiet stretch at 1.81 us. The kit cell schottky_nbl1 wraps
its junction in a parasitic PNP, a substrate diode and an RC of about 6 ps; a clamp built from the kit's junction
models (dmain_mod and drev_mod) with the cell's series resistance and stray capacitance gave the same drop and
leakage in the lx_clamp bench, but in the CI dry run it stopped more converter runs (down-step at 1.8 us, light
at 7.2 us, track at ss_cold), so the kit cell stays. The clamp is where the stop is reported, not its cause (see "Run time"), and the
converter benches now rerun a stopped transient.

**A logic pin latched its level shifter during the rise of VDDL.** With HEAVY following the rail, the HEAVY
level shifter stopped the transient at 1.79 us. HEAVY and EN now rise 0.1 us after VDDL, as logic driven from
that rail does.

**FB sat 22% high when por released the machine.** The window comparators' input pairs couple the VIN ramp
into FB, and the divider settles in about 0.4 us, so HI was asserted at the release and CtoL and DisL ran
against the preset. The benches now ramp VIN in 0.5 us, the preset from 0.5 to 0.8 us and VDDL from 1.6 to
1.8 us, and release the preset at 2.5 us. The efficiency bench integrates from 2.5 us to 42.5 us.

**The window comparators' offset was 1.4 to 2.3 mV sigma against a 1 mV budget.** A 20-sample mismatch run at
tt (window bench) gave 1.42 mV for LO and 2.31 mV for HI. Scaled with the kit's mismatch parameters, the preamp
loads (rhigh, 0.5 um by 28 um) gave 1.43 mV at the input, the second-stage mirror 0.83 mV, the second-stage
pair 0.60 mV and the input pair 0.58 mV, because the input pair ran at an Id/gm of 70 mV and the preamp gain was
only 6.4. The input pair keeps its 128 um2 at half the length (128 um by 1 um), which lowers Id/gm to 47 mV. The
loads are 1.5 um by 140 um (134 kOhm, drains at 0.65 V), which gives a preamp gain of 13.7, the second-stage
pair is 8 um by 1 um and the mirror 8 um by 2 um. The estimate is 0.70 mV (input pair 0.60, loads 0.23, mirror
0.21, second stage 0.17), and the window bench gives 0.62 mV for LO and 0.72 mV for HI (tt, 20 samples). The
input pair's gate capacitance falls from 325 to 243 fF. The delay of the cmp_win bench rises from 13.2 to
24.3 ns at tt, from 15.1 to 31.2 ns at ss_cold and from 13.8 to 19.9 ns at ff_hot.

**The step leaves only a few millivolts at the bottom of the band.** At 3.0 V out and 2.5 V in, LO sits 25 mV
below the reference, and each ChgL lets the output fall another 11 mV at 10 mA. Any lag of FB behind VOUT adds
to this, and once the lowest output reaches 2.95 V, settle_us jumps from about 11 us to the end of the run.
The lag comes from the comparator inputs (gate to n-well, and half of the gate to source) against the 190 kOhm
of the divider. On a 0.1 V/us ramp (window_lag bench, tt, 2.5 V in) it is 69 ns for the first cut, 83 ns for
the new comparator and 115 ns for the earlier one of twice the area. In the step bench at tt, the first cut
raised LO at 2.968 V and the output fell to 2.956 V (settle_us 11.61). The earlier larger comparator raised LO
at 2.959 V and let the output fall to 2.945 V (settle_us 999, so the output never settled). The new comparator
with the old divider reached 2.950 V (settle_us 21.9). The larger comparator failed the step through this lag,
not through its delay, and it failed the same way with the kit's Schottky cell in lx_clamp. The divider's
speed-up capacitor became a 12 um square (10.3 um since the input wells sit on the tail, see "Input ripple
rejection"), which held the lag within 7.4 ns at tt, ss_cold and ff_hot
(window_lag bench). After a 50 mV output step in 100 ns, FB overshoots by 0.7 mV at tt and 3.3 mV at ss_cold,
referred to the output. The divider bench now loads FB and FBH with the two comparators instead of 50 fF each.
There a 2.5 V output step in 1 ns leaves FB 33% high after 5 ns and 11% high after 50 ns (tt), against 40% and
31% low with the old capacitor.

With both changes, the step bench (extracted core) gives settle_us 12.50 at ss_cold and 11.26 at ff_hot. LO now
rises at 2.970 V and 2.971 V, and the lowest output is 2.958 V and 2.959 V (tt and ss_cold). At tt, ngspice
stopped twice on its time step in the Schottky clamp (at 18.2 us and 21.4 us). The third attempt, at reltol
1e-4, gave settle_us 11.61. signoff voided that run because the runner repeated ngspice's stop message, and
the runner now reports only the time of each stop (see "Run time").

hs_cmp gave 1.88 mV against 1.5 mV for the same reasons as the window comparators did and was resized, as the
next entry describes. ls_cmp gives 1.48 mV. The recovery tests of the comparator benches
held their inputs 2 mV from the trip point, which some samples crossed. They now hold 8 to 12 mV away.

**hs_cmp missed its offset budget and the light-range trip missed its band in mismatch.** hs_cmp gave 1.88 mV
sigma against 1.5 mV, and the 20 samples of the trip bench at tt gave 29.8 to 39.7 mA in the light range
against 34 to 46 mA. Pelgrom scaling with the kit's mismatch parameters at the operating point split the offset
into the input pair (96 um by 1 um, 1.0 mV), the preamp loads (1.0 mV, because a 0.5 um wide rhigh mismatches
by 1.7%), the fold sources (0.4 mV) and the second stage with its mirror (0.4 mV), 1.5 mV together. The input
pair is now 192 um by 1 um and the loads 1 um by 41.7 um at the same 65 kOhm, which brings the estimate to
1.0 mV. A pair of the same area made longer instead of wider lost 13% of its gm and added 0.9 ns of delay. The
wider pair and loads slowed the preamp by 0.3 ns, so the fold cascodes are twice as wide and the second-stage
tail has a sixth unit (30 uA). The three devices of the DisL zero current are 15% wider than a unit, so the zero
trip stays where it was against the higher gm. With less offset the light range needs no larger replica drop,
only a centre near 40 mA: the light sink of limit_ref has seven fingers (4.67 uA) instead of six, and the heavy
sink one finger fewer, so the heavy range keeps its 26 fingers. The figures below are from the schematic. The
cmp_hs figures and the trip figures after the change are from `signoff sim signoff/varirail.toml cmp_hs` and
`trip` (20 samples where stated), and the trip figures before it are from the CI run recorded in the README.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset sigma, 20 samples | cmp_hs | 1.88 to 1.07 mV | | |
| delay_ns | cmp_hs | 6.86 to 6.88 | 7.54 to 7.65 | 7.34 to 7.04 |
| hyst_mv | cmp_hs | 2.61 to 2.43 | 2.77 to 2.60 | 2.94 to 2.51 |
| zero_trip_mv | cmp_hs | -6.12 to -6.15 | -5.37 to -5.33 | -7.82 to -7.43 |
| iq_ua | cmp_hs | 72.3 to 77.6 | 71.1 to 76.1 | 72.2 to 78.3 |
| trip_light_ma | trip | 35.6 to 40.1 | 35.7 to 40.6 | 35.1 to 39.1 |
| trip_heavy_ma | trip | 117.9 to 118.4 | 117.2 to 118.0 | 116.3 to 116.2 |
| trip_light_ma, 20 samples | trip | 29.8 to 39.7, now 37.2 to 43.1 | | |
| trip_heavy_ma, 20 samples | trip | 111 to 125, now 112.5 to 125.1 | | |

The ramp delay of hs_cmp stays above the plan's 4 ns at tt and 6 ns at ss_cold, as it was before the change.
It is set by the second stage, whose gain node is charged by a few microamps until the input is several
millivolts past the trip, and a larger load or a stronger first inverter made it slower. In the mismatch run
the quiescent current of one sample reached 82 uA, against 77.6 uA nominal and the 80 uA budget. The idle
bench gives 223.6 uA (light) and 250.5 uA (heavy) at tt, 5 to 6 uA more than the CI run in the README.

At the four crossings (trip and cmp_hs benches, run once outside CI with the corners of the table under
"Crossings") the light trip is now 37.6 mA at ss_hot, 42.9 mA at ff_cold, 36.0 mA at ff_wcs and 45.5 mA at
ss_bcs. The heavy trip still leaves its band with ff transistors and wcs passives (101.2 mA) and with ss and bcs
(139.8 mA), because it follows iref. The DisL zero of hs_cmp sits at -5.1 to -7.5 mV there.

With both changes the light bench (1.2 V, 10 mA, light range, 2.8 V in, extracted core) ran to its end at every
corner without a rerun: error_mv 8.66 at tt, 8.67 at ss_cold and 9.07 at ff_hot, no stale exit, and vds_max_v
3.06, 3.21 and 3.03 V. Before, ngspice stopped the ss_cold run at 7.2 us in the clamp junction. Whether the
new peak current moved the time steps past that stop or removed its cause is not known.

**The dead time is still a timed delay (DR11).** An interlock was tried in driver_g2, driver_g4n and driver_g4p
(their third stage waits for a sense inverter on G1 or G3), with LtoC entered at once from ChgL. The blank
acknowledge of ChgL was still high for 0.4 ns after the entry, so the stale "zero" of ls_cmp ended LtoC after
1.65 ns and ChgL ran again up to 186 mA; the dead time was 0.7 ns from M3 to M4 and 1.0 ns from M1 to M2 at tt.
With the exits gated by the state's own blank request and longer sense chains, the transient did not finish
(8 us run, tt, schematic). The timed dead time is 1.65 ns at tt on the schematic and 1.72 ns on the extracted
core (efficiency bench, tt).

**A third interlock attempt works at tt but stops the transients (DR11).** afsm raised ON2 and ON4 with the ChgL dead
time, so the LtoC chains started at once, but LtoC itself was still entered on the dead acknowledge, so its blank
could not see the acknowledge of ChgL. The third stage of driver_g2 was a NAND that waited for two inverters on
G1, and those of driver_g4n and driver_g4p waited for inverters on G3 (a NAND and a NOR), each drawn and matched
by LVS. The efficiency command
prints the gate-to-gate dead time of every ChgL to LtoC handover and of its reverse (`dead_gate_min_ns`,
`dead_gate_max_ns`), each switch taken through 0.6 V of gate drive from its own terminals, so a clamped LX1 at
-0.45 V turns M2 on at 0.15 V, and keeps them for the timed circuit. The LtoC to ChgL edge does not occur at
20 mA, because every LtoC ends in Idle.
At tt the efficiency command gave 71.72% (extracted, one rerun) and 72.01% (schematic), with dead times of
1.38 ns (M3 to M4) and 1.28 ns (M1 to M2) extracted and 1.02 to 1.03 ns on the schematic. At the other corners
the table gives 12 us runs of the efficiency deck on the extracted core. These runs had XP3S of driver_g4p at
229 um, before it was widened to 275 um to hold the driver_g4p delay row (1.795 ns at ss_cold).

| corner | M3 off to M4 on, ns | M1 off to M2 on, ns | stale exits |
|---|---|---|---|
| tt (40 us) | 1.38 | 1.28 | 0 |
| ss_cold | 1.44 | 1.20 | 0 |
| ff_hot | 1.39 | 1.40 | 0 |

With the sense inverters at the ends of the cell, their first nodes carried 60 to 80 fF of track and the
extracted M3 to M4 dead time was 5.7 ns at tt (2.56 ns for M1 to M2) against 1.42 ns on the schematic, which
took the extracted efficiency to 68.95%. They now sit together between the output stages. A mid-swing trip on
G3 with a 4 um pull-up gave 0.82 ns at ss_cold, and the 1 um pull-up sets the present figure.

Shortening the timed delay alone is the fallback. Xdead at 0.75 um, the least load that keeps the dead_delay
row (1.209 ns at ff_hot, 1.30 at tt, 1.58 at ss_cold), gives 1.41 and 1.13 ns at tt, 1.77 and 1.48 ns at
ss_cold and 1.28 and 1.01 ns at ff_hot (M3 to M4 and M1 to M2, same 12 us runs, extracted). At half swing,
the measure of `dead_min_ns`, M3 to M4 is still 1.99 ns at ss_cold.

In the clean-clone CI run of this interlock (commit 9ff45fc) ngspice stopped the extracted efficiency run at
ss_cold at 13.8, 3.2 and 1.8 us, the ripple run at ss_cold at 4.1, 4.2 and 1.8 us and the ripple run at tt at
3.0, 2.9 and 3.8 us, in each of the runner's three attempts at reltol 1e-3, where the timed circuit had run the
efficiency and step benches at ss_cold to their end in the first attempt (commit 78c4f72). The run was stopped
before the reltol 1e-4 attempts, so the interlock has no figure at ss_cold and ff_hot from the command, and it
is not in the circuit. Which node of the sense chain the steps collapse on was not examined.

**The drawn vmax_sel handed VMAX back to VIN late.** On the schematic the comparator releases VMAX to VIN when
the output falls 54 to 80 mV below the input (vmax_sel block bench, tt, ss_cold, ff_hot and ss at 85 C). On
the extracted block it released only 402 mV below at tt and never at ss with 85 C, and VMAX drooped 1.14 V when
the output fell from 3.3 to 1.2 V. Removing the extracted capacitors gave back the schematic figures. The
SENSE node carries only the 0.16 uA of the bias mirror, and its terminals ran up to the tracks above the
switches, 0.13 pF to ground. Its devices now sit side by side with their own low track, which leaves 29 fF,
and the extracted block releases 105 to 210 mV below the input (141 mV at tt, 188 mV at ss with 85 C), with a
droop of 47 to 67 mV. At that point the well diodes of M5 and M4P see under 0.25 V forward. The runs used a
configuration in build/ with the extracted vmax_sel and the crossing corner added.

## The Idle damper

lx_damper puts a 410 Ohm rppd across the coil through two transmission gates (120 um NMOS, 240 um PMOS each),
closed in Idle once its entry dead time has passed. The Idle ring of the extracted core runs at 33.9 MHz, which
with the 2.2 uH coil gives 10.0 pF and a characteristic impedance of 470 Ohm, so the resistor with its switches
damps the ring to a Q near 1. While the damper is open, two 4 um NMOS hold the middle nets MIDA and MIDB at a
node HALF near VMAX/2, which a push-pull follower on two rhigh taps holds with no current at rest. The gate drive
is skewed, so the gates close 1.85 ns after ON rises and open 0.39 ns after it falls (lx_damper bench, tt).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| both switches in series at 0.4, 1.2 and 2.9 V common mode, Ohm | 30, 57, 49 | 31, 102, 57 | 32, 50, 46 |
| worst device, LX2 minus LX1 at +4 V and -4 V for 3 ns, 3.0 V in, V | 2.29, 2.14 | 2.27, 2.19 | 2.30, 2.21 |
| leakage from VMAX, uA | 0.14 | 0.14 | 0.23 |

Those figures are from the lx_damper bench (schematic). In the efficiency bench at tt the extracted core gives
71.84% (71.74% without the damper) and the schematic copy 71.71% (71.75%), the worst ring after the first
100 ns of an Idle is 1.9 mV against 1.84 to 2.08 Vpp without the damper, no hs_cmp or ls_cmp edge falls in that
part of an Idle, and the worst damper switch holds 2.77 V. The run took 21.5 s of CPU per simulated us and
no rerun. The ring bench (1.2 V, 1 mA, light range) gives a ring of 0.9, 0.7 and 1.9 mV at tt, ss_cold and
ff_hot, and the ripple bench at tt 14.5 mVpp in one attempt at 27.6 s per simulated us (runs of the damper's
first cut, outside CI, `signoff sim signoff/varirail.toml BENCH --corner NAME`).

**The first damper switches were far too small.** A 20 um NMOS with a 40 um PMOS gave 182 to 341 Ohm for the
pair, and 80 um with 160 um still 153 Ohm at 1.2 V common mode and ss_cold, where both devices have little
overdrive at 2.5 V in. The switches are now 120 um and 240 um (102 Ohm at that point).

**An open PMOS switch pulled the middle up to LX2.** The first hold fed a 1 pF node from a 10 MOhm divider
through 1 um NMOS holds. When LX2 sits a clamp drop above VMAX in a dead time, the PMOS at LX2 conducts tens of
uA, because its gate sits at VMAX, and it lifted the middle from 1.4 to 3.3 V, so the LX1 side held 3.72 V. The
divider now drives only the gates of the follower, and the holds are 4 um. The bench holds each polarity for
3 ns, twice the longest dead delay, at 0.5 V beyond the rails.

**With one tap the middle sat at the follower's lower edge.** The open NMOS switches conduct while LX1 is below
ground, which pulled HALF a threshold below its single tap, and the LX2 switch held 3.01 V at 2.8 V in (6 us
efficiency run with the damper held open, tt, extracted). Two taps 0.22 VMAX apart keep HALF within about 0.9
to 1.8 V at 2.8 V.

**The damper closed while the outgoing gates were still falling.** damp rises as the Idle entry dead time ends,
and its level shifter crossed VMAX/2 about 0.2 ns after G2 and G4N fell below 0.6 V. The skewed gate drive now
closes the switches about 2 ns after the outgoing gates are off, and opens them at least 2.5 ns before the
first incoming gate turns on (efficiency bench, tt, extracted).

HALF settles slowly after start-up, because the follower sources only subthreshold current near the edge of its
band: the middle was 0.40 V at 1.7 us, 0.54 V at 3.4 us and 1.05 V at 41 us of the efficiency run (tt,
extracted). At ss_cold the follower's NMOS is near its threshold, HALF stays near 0.63 V with VMAX at 2.77 V
(light-range down-step, debug run outside CI), and the damper switches reach 3.00 to 3.04 V in the efficiency
and ripple runs (CI run of 36e7858), within the kit's 3.3 V maximum but at the 3.0 V where its safe-operating-
area check warns. signoff also notes that the lx_damper bench's operating point converged only through
ngspice's transient fallback, which fits a HALF node held by two devices that are both off at rest. A split
of the HALF capacitor between VMAX and VSS, which would start HALF near VMAX/2, and taps that keep the
follower in conduction at ss_cold have not been tried.

## Input ripple rejection

**The output followed 200 kHz on the input at 12 dB (R4.5).** With 50 mV at 200 kHz on a 2.8 V input, the
output carried 11.8 mV against 47.2 mV on VIN, 12.1 dB (psrr bench, tt). The input pairs of both window
comparators had their n-well on VIN. Through the body effect their tail moved by a quarter of the ripple, and
the gates passed that to FB and FBH against the 190 kOhm of the divider, while REF, driven through 1 kOhm, stayed
still. So the ripple appeared across each comparator, 6.4% of VIN across LO and 6.2% across HI (window_pickup
bench). A copy with the bias and the tail sources on a clean supply picked up the same 6.4%, and a copy with only
the wells on a clean supply 0.05%, so neither the bias nor the tails carried it. Each pair now sits in a well of
its own, tied to its tail. The pickup is 0.04 to 0.11% over the corners, and the psrr bench gives 39.2 dB at tt,
35.7 dB at ss_cold and 37.9 dB at ff_hot, in one attempt each at 18 to 20 s per simulated us (schematic of the
window, extracted core, before the damper, outside CI).

**The tied wells left FB ahead of the output.** With the gate-to-well capacitance now bootstrapped by the tail,
the 12 um speed-up capacitor of the divider overcompensated, and FB led the output by 24 ns on the window_lag
ramp with 8.2 mV of overshoot (tt). The capacitor is now a 10.3 um square, which holds the lag between -5.0 and
6.0 ns at tt, ss_cold and ff_hot with at most 2.3 mV of overshoot. Without the body effect the tail sits about
0.5 V lower, so at 0.8 V out the pair keeps 0.18 V (tt) or 0.14 V (ff_hot) from drain to source and the preamp
gain falls from 13.5 to 12.1 (tt) and from 10.0 to 7.3 (ff_hot). The thresholds at 0.8 V out moved by less
than 0.1 mV. The cmp_win delay is 25.8, 24.2 and 21.2 ns at tt, ss_cold and ff_hot (24.3, 31.2 and 19.9 ns
before). The window rows hold: LO at -9.66 mV and HI at 132.73 mV at tt, one-sigma offsets of 0.60 and 0.72 mV
in 20 samples (window bench, tt).

## The stale zero in a mismatch sample (DR4)

`make dr4` runs the efficiency bench on the extracted core at ss_cold with the ls_cmp trip of the mismatch
sample that favours an early zero. Sample 18 of the 20-sample cmp_ls run trips at -4.91 mV against -2.24 mV
without mismatch (tt), so a series source at the ls_cmp input moves the trip by -2.66 mV. With the damper the
bench gives 70.96% at 2.8 V in, the input of the efficiency rows, with no stale exit in 55 pulses and
a gate dead time of 1.50 to 1.80 ns. That run stopped on its time step at 17.56, 4.91 and 2.70 us in the
Schottky clamps in its three attempts at reltol 1e-3 and finished in the fourth at reltol 1e-4 (41.8 s of
CPU per simulated us). At the corner's own 2.5 V it gives 70.40% in its first attempt, also with no stale exit
(runs outside CI, extracted).

## Crossings

Each block's shortest bench and the track bench were run once, outside CI, at four crossings, from a
configuration written into build/ with the corners below and the converter's cells (`signoff sim
build/crossings.toml BENCH --corner NAME`, 84 runs, about 2.5 h of single-core simulation). Passives follow the
kit's wcs and bcs corners.

| crossing | process, temperature, VIN, VDDL, passives | misses |
|---|---|---|
| ss_hot | ss, 85 C, 2.5 V, 1.1 V, wcs | trip_light 33.2 mA; vmax_sel never released VMAX to VIN before its SENSE track was shortened |
| ff_cold | ff, -20 C, 3.0 V, 1.3 V, bcs | dead delay 1.16 ns; delay lines 31.2 uA; track at 0.8 V vds 3.49 V; track at 3.3 V stopped in the clamp model that is now replaced |
| ff_wcs | ff, 27 C, 2.8 V, 1.2 V, wcs | trip_heavy 100.8 mA, trip_light 32.2 mA; track at 3.3 V stopped in the old clamp model |
| ss_bcs | ss, 27 C, 2.8 V, 1.2 V, bcs | trip_heavy 139.3 mA; delay lines 33.1 uA; track at 0.8 V vds 3.38 V |

Every other figure held its row at every crossing: the DisL zero of hs_cmp (-5.2 to -7.4 mV), the window
(-7.4 to -9.3 mV and 130 to 132 mV), both delay lines after a 1 ns gap (within 1% of the long gap), the
clamp drops (0.44 to 0.46 V), bias start-up (1.1 us at most), and the track error (21.9 to 37.8 mV). The trip
current follows iref, whose Vgs over rppd is flat only while transistors and passives move together: iref is
-17% with ff transistors and wcs passives and +21% with ss and bcs. The delay-line current and the short dead
delay at ff and -20 C follow the same iref. These cases stay listed under `crossings` in signoff/pending.

## Run time

**Where the CPU time goes.** ngspice's own profile of a 5 us efficiency run at tt puts 83% of the time in the
matrix load, that is the PSP103 evaluation of about 400 hv MOS, and the step is held by the switching edges,
not by the maximum step. A 2 ns maximum step took 81 s against 105 s for 0.5 ns. Loosening reltol to 2e-3, or
trap integration, stopped the run at the board node; a charge tolerance of 0.1 fC saved a quarter but stopped
the run in the clamps. The preset-phase CtoL and DisL chatter cost about 2,400 time points a run and is gone.
The efficiency bench took 14.2 s of analysis per simulated us at tt on the schematic, on a lightly loaded machine (efficiency bench, tt).

**ngspice stopped some converter runs with "timestep too small".** The stops are repeatable for one deck and
one corner (the same time with KLU and with the sparse solver) but move with any change of the circuit or the
step settings. Each came right after a 1 to 2 ns step across a comparator flip or a state change: the second
stage of hs_cmp flipping inside one step, G3 rising at about 11 V/ns at the start of ChgL, LO asserting in
Idle. ngspice then cuts the step to its minimum and restarts Newton from the failed iterate, so every later
step fails too, and `resume` does not continue the run. The device that ngspice names in the message (the
Schottky clamp, the board node, the reference) is where the last iteration ended, not a cause. Debug runs
of the ripple bench (tt, a 3.7 to 4.2 us window) and of the light bench (ss_cold, 10 us) compared the
remedies. A 0.1 aF shunt on each node, a clamp without its reverse diode or its substrate network, ideal
resistors in place of rhigh and rppd, another bridge delay of d_cosim, abstol 1e-12, vntol 1 uV, itl4 10 and
reltol 5e-4 each moved the stop or stopped earlier. First-order Gear, a 0.1 aC charge tolerance and reltol
1e-4 passed every window tried, at 3.5, 4 and about 2 times the time points. A 1.9 ns maximum step passed
the light run at ss_cold (466 s) but stopped the ripple window at tt. The converter benches therefore run
through `benches/transient.py`, which reruns a deck that stopped on its time step, first at a 1.9 ns maximum
step and then at reltol 1e-4, and prints its attempts and the CPU time of all of them.

**Two ss_cold runs stop in every attempt.** In the clean-clone runs of the whole CI the runner carried the
ripple runs at tt and ss_cold, the light run at ss_cold and the step run at tt through their stops, but the
extracted view of the efficiency run at ss_cold stopped at 34.1 us, 12.2 us and 2.0 us, and the step run at
ss_cold at 11.7 us, 14.5 us and 2.0 us. The third attempt of both stops at the same instant, where HEAVY ramps
through its level shifter in 100 ns at the start of the run and holds the shifter near its switching point.
The light run, with HEAVY low, passes that instant at reltol 1e-4. Runs of the two decks to 2.6 us at reltol
1e-4 passed it once HEAVY and EN rise in 1 ns, as logic outputs do, and stopped there again with 10 ns (debug
runs outside CI, ss_cold). A maximum step of 1.8 or 1.7 ns stopped the step run at 23.6 us and 15.5 us and the
efficiency run at 2.0 us, and first-order Gear stopped the efficiency run at 2.0 us as well, though it carried the step run to its end
in 3,087 s of analysis, against 1,236 s for the run with faster logic edges below. With 1 ns edges the
whole runs at ss_cold finished in their first attempt (2 ns, reltol 1e-3): the step settled in 12.33 us and
the extracted efficiency was 72.17%, with a gate dead time of 2.11 to 2.13 ns and a worst drain-source voltage
of 3.52 V (step) and 3.36 V (efficiency) (debug runs outside CI, extracted core). HEAVY and EN on the board
(benches/board.inc) now rise in 1 ns, and the clean-clone CI run of 1304173 ran the efficiency and step benches
at every corner in their first attempt (efficiency at ss_cold 72.17% extracted and 72.00% schematic, step at
ss_cold 12.33 us).

**A shorter print step passes some stops, not all.** A stop came at the same instant with a 1.9 ns as with a
2 ns maximum step, because the maximum step binds only in quiet stretches. The runner then tried the print step
at 0.9 and 0.8 times its value before reltol 1e-4, which changes the first step and so every later time point
at no extra cost. In the CI run of 1304173 the second attempt carried the light runs at tt and ff_hot and the
track run at ss_cold and 3.3 V through their stops, but the ripple run at tt stopped at 3.428, 3.443 and
3.427 us, where LO asserts in Idle, and the ripple run at ss_cold and the downstep run at ss_cold stopped in all
three attempts as well. Those three ran to their end at reltol 1e-4, at 65 to 75 s per simulated us, and the
ripple run at tt alone took 38 minutes of the 48 of that CI run.

**The switch nodes ring in Idle, and the sense comparators toggle with them.** When a pulse ends, the coil rings
with the capacitance of the off switch nodes at about 33 MHz, LX1 against LX2 with 0.5 V amplitude, and with
its 2.07 Ohm the ring has a Q near 200. It couples into SNSH (45 mV) and SNSL (6 mV) through the off sense
switches, so hs_cmp toggled 81 times and ls_cmp 38 times in 170 ns of Idle, and ngspice took 0.35 ns steps
there against 0.11 ns in the pulses (ripple bench, tt, extracted, a 3.2 to 3.44 us window). The state machine
ignores both comparators in Idle, so the toggling is a cost of the simulation, not a fault. A 16 um NMOS from
LX2 to ground, about 300 Ohm and driven from the Idle state, stopped the ring and the toggling and ran the
whole ripple bench at tt without a rerun at 30.3 s per simulated us (13.8 mVpp), but cut the extracted
efficiency at tt from 71.74% to 71.32%, because every Idle discharged the common mode of both switch nodes,
about 35 pF, which ChgL then charged again from the input (ripple and efficiency benches, tt, extracted, runs
outside CI). That damper is not in the circuit. The damper across the coil that replaced it is described
under "The Idle damper".

**With the damper the Idle stops are gone, and stops at pulse edges remain.** With the ring damped, the
first 3.6 us of the ripple deck at tt run past the old stop at 3.43 us, the whole ripple run at tt finishes in
its first attempt at 23.7 s of CPU per simulated us (31 to 75 before), and the track run at 0.8 V and ss_cold
at 8.6 s per us (13.6 to 44.9 before), every one with no hs_cmp or ls_cmp edge in Idle after its first 100 ns
(runs outside CI of this circuit). Some runs still stop. The schematic efficiency run at ss_cold stopped at
37.98 us in the PGND to LX1 Schottky, at a ChgL to LtoC dead time, the psrr run at tt at 23.13 us in the LX1 to
VIN Schottky, and the light-range downward step at ss_cold at 5.925 us, 12.17 us and 4.25 us in its three
attempts at reltol 1e-3. The first of those is the end of a DisL: the coil current rose through -2.6 mA at
1.15 mA/ns, hs_cmp was about to end the state, and the step before it was the full 2 ns. The others are
dead-time edges, where 40 to 120 mA moves from a switch into a Schottky at its knee. These are the sites that
"ngspice stopped some converter runs" above describes, and no cause in the circuit beyond them has been found.
The runner carries such runs through its later attempts, and the attempts rows list them.

**A rerun now replays the deck and tightens reltol only around its stop.** A stop is repeatable for one deck and
corner, and the same deck reaches it along the same time points (the first 5.92 us of the light-range down-step
at ss_cold gave the same time points to the last digit in two runs). The light-range down-step at ss_cold stops
at 5.925 us with "cause unrecorded": the coil current rises through -1 mA at the end of a DisL, hs_cmp is about
to end the state, and after a full 2 ns step Newton failed at every shorter step down to 2.5e-21 s. Newton that
fails at a vanishing step, where every capacitor holds its node, points at nodes without capacitance, and the
kit's Schottky model has them: its parasitic PNP carries 408 Ohm of base and 420 kOhm of collector resistance
with no junction capacitance. Whether those nodes cause the stop was not tested, since the kit's device cannot
be changed in the design, and the stop is chaotic. Each of four
unrelated changes (KLU, itl4 10 instead of 400, a 10 ps delay of the comparator bridges, gmin 1e-12) carried the
same deck past that instant (debug runs outside CI, ss_cold, extracted core). The runner therefore replays the
stopped deck, pauses 100 ns before the stop with `stop when time`, takes reltol 1e-4 up to 200 ns after it, and
goes back to 1e-3. Up to three such windows are taken. A stop inside a window, or a fourth stop, leaves the
whole run at reltol 1e-4 as before. A rerun now costs the replay up to the stop instead of three more attempts
and a run at twice the time points. In the clean-clone CI run of 48c09ea, with windows from 20 ns before the
stop, seven runs went to a second attempt and the light-range down-step and the light run at ss_cold to a third,
and CI took 48 minutes against 81. The light run at ss_cold stopped again inside its window, at 4.38998 us against
4.39001 us, and ran its third attempt at reltol 1e-4 throughout (75 s of CPU per simulated us). With the window
from 100 ns before the stop it passed that instant, stopped at 4.743 us, and finished in its third attempt at
48 s per us (run outside CI, ss_cold). The clean-clone CI run of 5b668b4, with the 100 ns windows, took 52
minutes. There the light-range down-step at ss_cold stopped at 5.925 us and then at 8.96 us and finished in its
third attempt, and every run took more CPU per simulated us than in the run of 48c09ea (19 against 15 s for the
extracted efficiency run at tt), so the two CI times do not compare the windows alone.

**The coil floated from power-up to the first Idle.** Until por released the machine, the damper's level
shifter sat in its forced-off state with its output low, so every switch and the damper were off and LX1 and
LX2 floated together at about 1.74 V (2.5 V in, ss_cold), held only by leakage, with the coil between them as
an undamped LC. At the end of the VDDL ramp the shifters of DAMP and SELH flip from that state, and the step
run at ss_cold stopped there at 1.81267 us in its first two attempts in the clean-clone CI run of 1f3b1a4; the
step run at tt (1.785 us), the steady run at 0.8 V and the heavy-load run at 3.0 V in (ss_cold, 1.819 and 1.823
us) and the extracted efficiency run at ff_hot (1.767 us) stopped at the same instant. A debug run of the step
deck to 1.95 us at ss_cold without the PGND to LX1 Schottky ran through, which pointed at the floating node and
not at the clamp's knee. The damper's shifter now takes DAMP on its inverted side and drives the damper from
its other output, so the shifter's forced-off state closes the damper while por holds OFF and its reset state
matches the Idle that the machine starts in, with no flip at the release. With that change the same deck ran to
1.95 us in its first attempt at ss_cold, with the damper closed from 0.6 us on and LX1 and LX2 held together
(debug run outside CI, extracted core). The damper only joins LX1 and LX2 through about 470 Ohm, so no switch
or supply current flows through it while VDDL is invalid.

**The SELH shifter flipped at the release.** With the damper closed from power-up, the light run at ss_cold and
2.8 V in still stopped at 1.81955 us in the clean-clone CI run of d570a44. A debug run of its deck to 1.9 us
showed the coil held, and the SELH level shifter crossing its metastable point at that instant: SELH is high
in the Idle that the machine starts in, the shifter's forced-off state gives a low output, and as por
released OFF the shifter's tail came up with its slow enable, so the latch flipped slowly with both sides near
mid-rail. SELH now enters its shifter on the inverted side as DAMP does, so the forced-off state gives SELH_H
high and SELH_HB low, which is the reset state, and no shifter flips at the release (the others are low in
reset and in the forced state; HEAVY rises 0.2 us later with a 1 ns edge). The same deck then ran to 1.9 us
in its first attempt (14 s of CPU, ss_cold, extracted core, run outside CI). While OFF holds, hs_cmp's ZERO
input is low and limit_ref selects its replica, and neither is used before the release.

**The window bench ran at 1 ns.** Its six transients of 21 us took the print step of 1 ns as their maximum
step, 21,000 points each and about 75 s a sample, 23 runs a CI. At 5 ns the output ramp of 35 mV/us moves FB
by under 0.05 mV between points, which meas interpolates: every figure moved by at most 0.002 mV (LO input
offset -0.1305 to -0.1303 mV, heavy height at 0.8 V 158.43 to 158.42 mV) with 4,300 points a transient
(window bench at tt, schematic, before and after).

**CI time with the whole load range.** The clean-clone CI run of 1f3b1a4 ran its rows for about 105 minutes on
this machine and did not end within the 7200 s of the project's CI. A perf profile of a 1 us converter run at
tt (perf record on ngspice, run outside CI) puts 56% of the CPU in the PSP103 evaluation and about 11% more in
its pow, log and exp calls; the simulator evaluates 531 transistors at every Newton iteration, 144 of them in
the twelve level shifters. KLU gave 36.7 s of analysis for 3 us at tt against 36.0 s with the default solver.
A cycle of a light pulse in the ripple run at ss_cold takes about 700 time points (205 in a 37 ns ChgL, 248 in
LtoC, 259 in Idle), most of them around the switching edges, and the light valley loop at 2.5 V out runs a
17 ns ChgL from 16 to 33 mA, near 24 MHz, which is why its runs take 50 to 209 CPU seconds per simulated us.
With the power-up fixes above and the window bench at 5 ns, the clean-clone CI run of 00fe72d took 96 minutes.
A lower itl4 (10, 20 and 40 against 400) carried the ripple deck at tt past both of its stops to 13.2 us but
stopped the downstep deck at ss_cold at 3.447 us, earlier than before (debug runs outside CI), so it is not
kept. A level shifter with fewer devices and a valley loop with a bounded frequency are the levers left.

**The block benches ran at their print step.** ngspice takes the print step as the maximum step when none is
given, so the trip bench ran 4.3 us at 0.1 ns and took 41.6 s a run, 23 runs a CI. With a 0.5 ns maximum step
it takes 8.9 s and the trip currents move by 0.04 mA (35.58 to 35.55 mA light, 117.93 to 117.89 mA heavy, tt,
schematic). The comparator benches take 0.25 ns, which moves every delay of hs_cmp and ls_cmp by less than
0.01 ns and the offsets and hysteresis by less than 0.01 mV, at 7.9 s a run against 17.7 s (tt, schematic).

**The extracted core had a transistor a finger.** Magic's netlist of power_stage holds 17,956 transistors and
vmax_sel 3,303, and a 1 us transient of the extracted vmax_sel took over 10 minutes. `layout/merge_fingers.py`
merges fingers with the same nets, model and length into one device, summing width, areas and perimeters, and
keeps every parasitic capacitor. signoff then checks that the merged netlist matches the schematic and holds
Magic's capacitance.

## Efficiency at 1.2 V, 20 mA, 2.8 V in

The efficiency bench integrates the input power of VIN and VDDL and the load power over the whole 40 us run and
corrects for the energy stored in the output capacitor and the coil. Each attempt was run at tt on the
schematic.

| attempt | change | eta_pct |
|---|---|---|
| 1 | first cut: six-stage drivers, peak 136 mA | 69.06 |
| 2 | four-stage drivers with a taper of about 7 (gate charge 0.31 nC a cycle instead of 0.43 nC), ls_cmp zero trip moved to -2.2 mV | 70.00 |
| 3 | light and heavy replica currents trimmed, peak 122 mA including loop overshoot | 71.18 |
| 4 | lx_clamp at both switching nodes, the repaired delay lines, the DisL offset of hs_cmp | 71.81 |
| 5 | the drawn core extracted, fingers merged (the schematic copy beside it gives 71.87) | 71.84 |

Attempt 3 met the 70% row at tt, and the CI run of that circuit gave 71.38% at tt, 70.23% at ss_cold and
71.27% at ff_hot. Attempts 4 and 5 are `signoff sim signoff/varirail.toml efficiency --corner tt` runs of this
circuit, integrated from 2.5 to 42.5 us; the corner figures are in the README. Coil resistance is the largest
loss, which the direct buck charge (M1 with M4 while the output is below the input) would cut by about a third.

The losses of attempt 5 (extracted core, tt) split as follows. The coil loss is integrated from the coil
current of the run. Conduction is estimated from the coil current in ChgL and LtoC with 0.545 ohm for M1 (the
power_stage row, tt) and 0.17, 0.26 and 0.3 ohm for M2, M3 and M4N. Gate charge is the 0.31 nC a cycle of the
power_drive bench at 2.8 V times the 73 pulses of the run. The clamp's share is the C V2 of the lx_clamp bench
and an estimate of its reverse leakage over a cycle. Quiescent is the idle bench's 245 uA. The remainder holds
the dead-time conduction, the switches' own LX capacitance and the crossbar current of the drivers; the clamps
took it from 0.85 to 0.41 mW, because the dead-time current now drops 0.45 V instead of up to 2 V.

| loss | mW |
|---|---|
| coil | 5.14 |
| switch conduction (estimate) | 1.46 |
| gate charge (estimate) | 1.59 |
| clamp capacitance and leakage (bench figure and estimate) | 0.32 |
| quiescent | 0.69 |
| remainder | 0.41 |
| total, against 33.51 mW in and 23.90 mW out | 9.61 |

Conduction (1.46 mW) and gate charge (1.59 mW) are nearly equal, which is where the sum of the two is lowest
for a switch of a given kind, so the switch and driver sizes were not changed; a re-balance would move the
total by a few tenths of a milliwatt and would have redrawn the core. The loss that does not depend on the
switches, the coil at 5.1 mW, is what the direct buck charge addresses.

## The window, the valley loop and the zones

The window now follows the pulse of the range in use. The tops were measured at tt, 10 mA, heavy, 2.8 V in, on
a probe copy of the top with the HI comparator's input grounded, so that nothing cut a pulse short (a scratch
deck, not kept). A full pulse rose 114, 80 and 29 mV above LO at 0.8, 1.2 and 3.0 V, and 23 mV at 3.3 V from
2.5 V in, about 92 mV·V / VOUT. With LO at 0.83 % below the reference and HI at 11 % above it, the mean output
was +46, +25, -18 and -25 mV at those points, and HI sat far above the pulse at 3.0 V, which is why the
output trailed a falling reference by up to 240 mV and downstep_settle was 21.5 to 21.8 us.

Each comparator now has its own string, and a current sets a fixed offset on top of the string's ratio. The
rule is given beside the devices in spice/divider.sp. LO sits 10 mV (light) or 31 mV (heavy) below VREF, and HI
at 0.970 VREF plus 108 mV (light) or 144 mV (heavy). The heavy LO puts the 10 mA pulse at 1.2 V astride the
reference, and the negative slope of HI follows the top as it falls with the output. The window bench prints
LO, HI and the height of the window at 0.8, 1.2 and 3.3 V in both ranges.

The first cut took the offset currents from the limit_ref diode, that is from iref. The window bench then gave
heavy HI at 0.8 V of 127, 184 and 73 mV above the reference at tt, ss_cold and ff_hot, and the light window at
3.3 V at ff_hot had HI 36 mV below LO. iref is a Vgs over rppd and the offsets are that current times rhigh, so
the two resistor kinds and the Vgs did not cancel. A second try with LO's slope raised to 0.9 % of VREF narrowed
the light window at 3.3 V to nothing and was dropped. The offsets now come from half of VDDL held across an
rhigh resistor by a small loop in the divider block, so each is a ratio of rhigh resistors times VDDL. The
window bench gives heavy HI at 0.8 V of 126, 116 and 134 mV above the reference at tt, ss_cold and ff_hot, which
is the VDDL of each corner (1.2, 1.1 and 1.3 V). The loop's stability is not shown yet and stands with the
other loops in the pending list (stability).

| run (tt) | before | after |
|---|---|---|
| downstep settle_us | 21.53 | 4.05 |
| steady_12 mean, 10 mA then 30 mA, mV | | -21.8 |
| efficiency eta_pct, extracted and schematic | 71.85, 71.77 | 71.71, 71.52 |

The heavy window leaves little room at the top of the 50 mV band at 1.2 V when the transistors are slow and
cold. In the down-step of the clean-clone CI run of e85058e at ss_cold, the output falls to 1.157 V before the
pulse that LO starts has delivered, and one 120 mA pulse lifts it by about 94 mV, to 1.2498 to 1.2507 V at every
top from 8 us to the end of the run. downstep_settle counts to the last top that passes 1.25 V, so it follows the
phase of the regulation cycle at the end of the run more than the window (21.76 us in that run, against 16.18 us
in the run of 00fe72d, whose power stage had its TopMetal2 fingers 3 um apart and differs in the extracted
capacitance of LX1 and LX2 by under 2 %). It stays on the pending list. A heavy LO lower at 1.2 V must not be lower
at 3.0 V, where the bottom of the window sets the step's band.

A heavy pulse that ends at zero carries at most half the peak times VIN / (VIN + VOUT), so above about 1.2 V
the heavy range cannot carry 40 mA on such pulses. After a pulse that ended at zero with LO still asserted,
the machine now enters a valley loop: LtoC ends at a valley and returns to ChgL while LO holds, and ends at zero
as usual once LO falls. In the buck-boost sequence ls_cmp senses the valley through a second load resistor that
VALLEY switches in (selv). The first valley trip, -15 mV (90 mA), let the coil fall to 67 mA, because an LtoC
of the loop lasts at least its blank, the comparator delay and a dead time, about 25 ns, in which the current
falls by about 30 mA. In the load step at 2.5 V out that gave a mean coil current of 79 mA and an output 87 mV
low at 40 mA. The trip now sits near the peak (-19 mV heavy, -6.6 mV light at tt), so LtoC ends as soon as
its blank allows.

The zones come from zone_cmp. A direct charge runs only in the valley loop. In the buck zone ChgL turns on M1 and
M4, and M4 stays on through the dead times of the loop. In the boost zone LtoC turns on M1 and M4, ends by hs_cmp
as the M1 current falls, at the valley level of REFH (selvh) or at zero with REFH at VIN, and M1 stays on. The
zone is taken only in the dead time of Idle or after a zero exit, from samples that the dead time has frozen.
The buck zone needs both BUCK and ROOM. BUCK trips at 0.49 to 0.51 VIN behind a 0.65 us filter against the
switching ripple. ROOM trips at 0.6 VIN from an unfiltered tap and falls within tens of ns on a fast rise. When
either falls the valley drops and a running direct ChgL ends at once, so the loop ends at zero and takes the
buck-boost zone.

The buck threshold was first 0.75 VIN. In the step from 0.9 to 3.0 V at 2.5 V in, the loop took the buck zone
near 1.8 V and held it while the output rose, and the direct ChgL stalled at 2.46 V: with 0.35 V dropped in the
coil, M1 and M4 at 120 mA, its current no longer reached the peak, and the machine stayed in ChgL for the rest of
the run (settle_us 999). The valley now drops as soon as the zone inputs leave the held zone, so the loop ends
at zero and the new zone is taken with no switch held. With that and the buck threshold at 0.6 VIN the step
stalled the same way at 2.46 V, because zone_cmp filters its output tap over 0.65 us against the switching
ripple, so on an output rising at about 1 V/us BUCK fell some 0.65 V late. The buck threshold then went to 0.49
to 0.51 VIN, which held in the step bench only because of the input tap, as the next note shows.

**A direct ChgL still stalled at 2.46 V once the input had settled.** In the step from 0.9 to 3.0 V at 2.5 V in
with VIN steady from the start and the output regulated at 0.9 V for over 2 us (a copy of the step deck with that
timing, tt, extracted core, run outside CI before the fix), the output stopped at 2.462 V and the machine stayed
in ChgL from about 4.3 us to the end of the 25 us run (settle_us 999, longest ChgL 20.7 us), and the same at
ss_cold. A direct ChgL from the valley lifts the output with all of its current, so its drive, VIN less the
output less about 2.9 ohm times the coil current, shrinks during the charge. The charges grew from 45 ns at 1.16
V to 160 ns at 1.68 V, and at 2.5 V in one that starts above about 1.8 V never reaches the peak. An integration
of the coil and output capacitor equations (a scratch calculation, not kept) puts that start at 1.83 V with a 118
mA peak and an 88 mA valley, and at 1.60 V with a 138 mA peak, a 70 mA valley and 3.1 ohm. BUCK fell 0.65 us
after the output passed its trip, at 1.86 V and 28 ns after the last direct ChgL had started at 1.84 V, and a
change of zone ended no running ChgL. The earlier note counted the drive at the start of the charge, not its loss
during it. The step bench passed because it stepped 2.5 us after the input ramp, when the VIN tap of zone_cmp
still read about 10 % low and BUCK fell at 1.70 to 1.76 V. The step bench now holds VIN from the start and
releases the output at 0.8 us, and row step_chgl holds its longest ChgL after the step to 500 ns.

ROOM, a third comparator in zone_cmp with an unfiltered 1.8 MOhm string and about 3 % hysteresis, now ends the
buck zone at 0.6 VIN, and the machine also ends a running direct ChgL when the zone inputs leave the buck zone.
ROOM falls at 0.600 to 0.601 VOUT/VIN over the corners, 6 to 50 mV beyond that on a 1 V/us ramp, and zone_cmp
draws 15.3 to 15.8 uA in all, about 5 uA more than before, which the idle current shows (249.6 and 277.2 uA
against 244.7 and 272.3 uA at tt, schematic). In the settled step at tt the direct ChgL that ROOM ended started
at 1.55 V and ended at 99 mA, its LtoC ended at zero, and the loop went on in the buck-boost zone. The output
settled in 5.46, 5.67 and 8.30 us at tt, ss_cold and ff_hot, with a longest ChgL of 199, 205 and 186 ns after the
step, and in 4.23 us at tt from 3.0 V in. The step as the bench ran it before, 2.5 us after the input ramp,
settled in 5.59, 6.03 and 19.07 us. These figures are from the clean-clone CI run of bc29a8e, where the settled
step was a bench of its own, except the 3.0 V run, which was run outside CI. At ff_hot the lowest output in
regulation at 3.0 V from 2.5 V in is 2.9500 V, with the previous machine as with this one, so that corner sits on
the bottom of the 50 mV band (see "The step leaves only a few millivolts at the bottom of the band"), and its
settle time depends on where the last dip below 2.95 V falls.

zone_cmp filtered its VIN tap over 2.5 us against the 200 kHz input ripple. At power-up that tap lagged VIN for
several us, so in the steady_30 run (3.0 V out from 2.8 V in, a ratio of 1.07) BOOST stayed asserted until
about 7 us, the first valley loop took the boost zone, and its direct LtoC, with 0.5 V against the current,
fell only from 119 to 57 mA in 259 ns before HI ended it in LtoV, CtoL and DisL (12 such entries, tt). The VIN
tap is now filtered over 0.8 us like the output taps, and every zone_cmp row stays met at the three corners.

Yosys reports a logic loop through the zone latch and the valley sample. The two latches are open in
complementary phases, the sample outside the dead time and the zone inside it, so the loop cannot run except
for the gate delay in which a dead time begins.

| run (tt) | mean output error, mV | note |
|---|---|---|
| load_heavy_12, buck-boost valley loop only | 50.2 | |
| load_heavy_12, buck zone | 31.8 | |
| load_heavy_33 at 2.5 V in, buck-boost valley loop only | 314 | 30 mA swings of 30 and 18 ns, overheads of the same size |
| load_heavy_33 at 2.5 V in, boost zone | 38.2 | |

The direct buck charge runs on demand only, in the valley loop. A steady buck pulse at 1.2 V from 2.8 V lifts
the output about 190 mV at 10 mA, twice the heavy window's height there, while with the buck-boost pulse centred
the steady_12 run (tt, 10 mA to 6 us and 30 mA after) held the mean 21.5 mV below 1.2 V with no LtoV, CtoL or
DisL. A steady buck charge was not run. At 20 mA the efficiency run never enters the valley loop (53 Idle
entries for 54 ChgL after 10 us at tt), so the buck charge does not move the efficiency rows; they moved from
71.85 to 71.71 % (extracted) and from 71.77 to 71.52 % (schematic) at tt with the window alone.

### Blocks of the valley loop

- zone_cmp: a ripple pulse of the first bench had rise plus fall equal to its period, so ngspice dropped the
  period and no ripple was applied; the sawtooth now has a 10 ns top and the bench prints the ripple it applied.
  Hysteresis designed at 3.5 % measured 4.5 % at ss_cold on the slow triangle, from the filter lag and the
  comparator's slew, so it is designed at 3 %.
- ls_cmp: the valley load resistors first hung on da through switches at their far ends, so they loaded da at all
  times and the zero delays grew by about 0.8 ns at tt; the switches now sit at da.
- limit_ref: steering sink current away from REPH could not place the light valley at three quarters of the
  peak, because the falling trip of hs_cmp sits about 18 mA below the rising one from its hysteresis and delay;
  two fingers are added to REPH in the valley and five heavy ones taken away. With the 1 um REFH pass switch
  REFH settled in 10.8 ns at ss_cold; the switch is now 2 um (8.05 ns), since 4 um moved the peak trips by up to
  0.83 mA.

**REFH stayed at the peak level in a boost LtoC after the valley dropped.** selh held REFH on its replica level
in a boost LtoC while LO and EN held, but the valley also drops when the zone inputs leave the held zone. selvh
then took REFH from the valley level back to the peak level, which hs_cmp meets at once on a falling M1
current, so the LtoC would have ended at once and read as a zero exit with the coil near its peak. This was
found by reading afsm against the state table, not in a run. selh now follows the valley itself, so REFH goes
to VIN and the running LtoC ends at zero. The heavy-load run at 3.3 V from 2.5 V in, which runs the boost
zone's valley loop, gave a mean error of 49.8 mV with this change and the power-up damper of "Run time" against
57.5 mV in the CI run of 1f3b1a4, with
no stale exit (load_heavy_33, tt, extracted, run outside CI).

One race is left open for the arbitration of LO. If LO falls within a comparator delay of a valley trip, the
valley select has dropped before the exit is sampled, so the exit reads as a zero exit with the coil still near
its valley, and the machine enters Idle; the clamps then carry that current down to zero. Every other valley
exit returns to ChgL even if LO or EN has fallen, since the coil still holds current.
