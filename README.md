# Varirail

Varirail is a non-inverting buck-boost converter in IHP SG13G2 that supplies an adaptive-voltage-scaled logic
domain. Its output follows a reference from 0.8 to 3.3 V while the input sits anywhere from 2.5 to 3.0 V, over
-20 to 85 C. There is no clock and no error amplifier. An asynchronous state machine, built from C elements and
mapped to sg13g2_stdcell, moves on comparator events: it charges the coil to a fixed peak current, holds the
output inside a window, and returns energy that the output does not need to the input through a fifth switch.
The technique follows Fernández, Madrenas and Alarcón, "An asynchronous finite-state-machine-based buck-boost
converter for on-chip adaptive power supply" (Analog Integrated Circuits and Signal Processing 74, 2013,
Sections 2 and 3).

```
 VIN ──┬──────────────────┬───────────────┐
       M1 (p, sensed)     M5 (p, return)  vmax_sel ── VMAX
       │    2.2 uH, 2.07 Ω│
      LX1 ────coil──────LX2 ── M4N ‖ M4P ── VOUT ──┬── 100 nF, load
       │                  │                         └── divider ── FB, FBH
       M2 (n, sensed)     M3 (n)
 PGND ─┴──────────────────┘

 LX1 ─MS1─ SNSH ─ hs_cmp ─┐             FB, FBH, REF ─ win_cmp x2 ─ LO, HI ─┐
 LX1 ─MS2─ SNSL ─ ls_cmp ─┤   iref ─ limit_ref ─ REFH, REFL                  │
                          └────────► afsm (VDDL) ◄───────────────────────────┘
   delay_line x2 (dead, blank) ◄─► afsm ─► level_shift ─► driver ─► M1..M5
   gate_ack (G1, G2) ─► afsm       por ─► level_shift, afsm reset
   bias (beta multiplier) ─► comparator tails      iref ─► limit_ref, delay lines
```

## Results

Every figure below is from the schematic (first-cut transistors with the state machine in d_cosim), from the
`signoff run signoff/varirail.toml` of one CI run on a clean clone. The column gives the limit of the specification or of
the project's own row.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| efficiency_tt, efficiency | efficiency.eta_pct, 1.2 V, 20 mA, 2.8 V in | 70 (tt), 60 % | 71.4 | 70.2 | 71.3 |
| step_settle | step.settle_us, 0.9 to 3.0 V, 2.5 V in, 10 mA | 20 us | 11.8 | 13.1 | 11.3 |
| ripple | ripple.ripple_mvpp, 1.2 V, 3.0 V in, 5 mA, light | 100 mVpp | 10.8 | no value (over 70 min) | no value (over 70 min) |
| idle_current | idle.idle_ua, light and heavy | 300 uA | 181.6, 208.7 | | |
| track_tt, track | track.error_mv at 0.8 and 3.3 V, 10 mA | 80 mV | 39.3, 18.0 | 32.1, 24.1 | 39.3, 26.2 |
| bias_startup | startup.settle_us, 1 and 100 us ramps | 5 us | met | met | met |
| trip_heavy, trip_light | trip.trip_heavy_ma, trip.trip_light_ma at the hs_cmp output | 120, 40 mA +/-15% | 117.9, 35.6 | 117.2, 35.7 | 116.3, 35.1 |
| lx2_* | lx2_peak_v of the efficiency and step runs | 3.3 V | 4.09, 4.24 | 4.21, 4.37 | 3.95, 4.09 |
| vmax_* | vmax_over_v of the efficiency run | 0.3 V | 0.034 | 0.039 | 0.026 |

The efficiency bench also prints the gate dead time from M3 off to M4 on: 1.86 ns at tt, 1.51 ns at ff_hot and
2.89 ns at ss_cold, where it is outside the 1 to 2 ns budget. It costs about 30 CPU seconds per simulated
microsecond. Rows that are not met, and every part that is not built yet (the event model, the logic's own
bench, reset test and flow, the drawn core, the datasheet), stand in `signoff/pending` with their reasons.

## Using it

You need the tools of the `chip` machine image (ngspice 45 with the Icarus co-simulation library, Icarus
Verilog, Yosys with read_slang), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the
sign-off command `signoff`. The project relies on `signoff` for its sign-off: only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in
`signoff/pending`.

Two commands do all the set-up on a fresh machine and run the design:

| command | what it does |
|---|---|
| `make tt` | builds the mapped state machine and its Icarus image, then runs every converter bench at the typical corner and prints the figures |
| `make check` | builds from source, runs the project tests, runs `signoff run` on every configuration in `signoff/` and prints the pending list |

`.ci/run` installs the Python packages and calls `make check`. `make blocks` runs the block testbenches
(comparators, power path, references, divider) at the typical corner from a configuration that it writes into
`build/`. A whole `make check` took 86 minutes on 8 cores, most of it in the light-range ripple runs, which at
ss_cold and ff_hot did not finish inside their 70-minute limit.

## Pins

| pin | range | function |
|---|---|---|
| VIN | 2.5 to 3.0 V | input, also takes returned energy |
| VDDL | 1.1 to 1.3 V | logic rail |
| PGND, VSS | 0 V | power and signal ground |
| LX1, LX2 | | coil, 2.2 uH off chip |
| VOUT | 0.8 to 3.3 V | output, 100 nF off chip |
| REF | 0.2 to 0.825 V | reference at one quarter of the output |
| HEAVY | VDDL logic | peak current 120 mA (high) or 40 mA (low) |
| EN | VDDL logic | low lets the present state finish and then holds Idle |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the top varirail.sp |
| rtl/ | the state machine afsm.sv, its d_cosim wrapper and the synthesis script |
| benches/ | ngspice decks, the efficiency command bench and the measurement code |
| scripts/ | the Icarus copy of the kit's cell models |
| signoff/ | varirail.toml, the locked limits and the pending list |
| tests/ | project tests, cases and planted faults |
| doc/ | design review, design notes |
