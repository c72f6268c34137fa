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
after an unrelated change also at tt with 0.8 V out. Every converter bench now starts from all nodes at zero:
VIN ramps up in 0.5 us, VDDL follows from 0.5 to 0.7 us, and the board presets the output through a switch that
opens at 2 us, after which the converter holds it. The efficiency bench integrates from 2 us to the end of a
42 us run. A 10 GOhm shunt on every node (`rshunt`, well under 1 uA in all) stays in, because it also removed
time-step stalls at switched-off mirror nodes.

**por never released OFF at ss_cold with 3.0 V in.** Its bias-good sense was a 1u/6u device meant to trip at a
third of the unit current against a 0.2 uA pull-up. At ss, -20 C and 3.0 V the pull-up won and OFF stayed high.
The sense device is now a unit device, twenty times the pull-up once the bias runs.

**The output settled just outside the step band at 3.0 V.** LO sat 1.67% below the reference, which is 50 mV at
3.0 V, so the output dipped to 2.936 V between pulses and the step bench read 23.0 us (step, tt). The FB tap moved
from 0.2542 to 0.2521 of the output, so LO is now 0.83% below the reference (10 mV at 1.2 V, 25 mV at 3.0 V).
The divider's speed-up capacitor was also returned to the 5.5 um square that matches about 50 fF of comparator
input. The 6.5 um square that had been left in overshot FB by 17% after a step (divider bench, tt).

## Efficiency at 1.2 V, 20 mA, 2.8 V in

The efficiency bench integrates the input power of VIN and VDDL and the load power over the whole 40 us run and
corrects for the energy stored in the output capacitor and the coil. Each attempt was run at tt on the
schematic.

| attempt | change | eta_pct |
|---|---|---|
| 1 | first cut: six-stage drivers, peak 136 mA | 69.06 |
| 2 | four-stage drivers with a taper of about 7 (gate charge 0.31 nC a cycle instead of 0.43 nC), ls_cmp zero trip moved to -2.2 mV | 70.00 |
| 3 | light and heavy replica currents trimmed, peak 122 mA including loop overshoot | 71.18 |

Attempt 3 meets the 70% row at tt. With the later fixes (divider tap, por sense, the start-up of the benches)
the CI run on a clean clone gives 71.38% at tt, 70.23% at ss_cold and 71.27% at ff_hot, measured from 2 to
42 us. Coil resistance is the largest loss, which the direct buck charge (M1 with
M4 while the output is below the input) would cut by about a third.

The losses of attempt 3 split as follows. The coil loss is integrated from the coil current of that run.
Conduction is estimated from the coil current in ChgL and LtoC with the switch resistances of the power_ron
bench. Gate charge is the 0.31 nC a cycle of the power_drive bench times the 73 pulses of the run. Quiescent is
the idle bench's 211 uA at 2.8 V. The remainder holds the dead-time diode conduction, the LX capacitance and
the crossbar current of the drivers.

| loss | mW |
|---|---|
| coil | 5.10 |
| switch conduction (estimate) | 1.47 |
| gate charge (estimate) | 1.59 |
| quiescent | 0.59 |
| remainder | 0.85 |
| total, against 33.28 mW in and 23.72 mW out | 9.59 |
