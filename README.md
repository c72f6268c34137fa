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
   lx_clamp (Schottky) ─► LX1, LX2 to PGND, VIN and VMAX
   lx_damper (rppd through two transmission gates) ─ LX1 to LX2, closed in Idle
   zone_cmp (VOUT against 0.5, 0.6 and 1.15 VIN) ─► afsm, buck and boost zones of the valley loop
```

The core (power_stage, vmax_sel, the six drivers and level_shift) is drawn by `layout/core.py` with the kit's
PCells. Its Magic extraction, with the fingers of each device merged by `layout/merge_fingers.py`, is what the
converter benches simulate; the efficiency bench also runs the schematic of the same blocks beside it.

## Results

Every figure below is from one `bash .ci/run` of commit 00fe72d on a clean clone, with an empty HOME, on 8
cores (96 minutes, exit 0), read from the run folders of `signoff run signoff/varirail.toml`. That
is longer than the 7200 s that the project's CI allows, and longer than the 30 minutes that the specification
aims at, which the pending item ci_time records. The drawn core (power_stage, vmax_sel, drivers, level
shifters) is its Magic extraction with the fingers merged ("extracted"); every other block is its schematic,
with the state machine in d_cosim. The efficiency bench also runs the schematic of the drawn blocks beside it.
Where a cell holds two figures they are for the two values that the row's description names, in that order.
The run ends in SIGNOFF OPEN (not signed off). signoff/pending lists every row that is not met, with its reason.

| row | figure (bench.figure) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| efficiency_tt, efficiency | eta_pct at 1.2 V, 20 mA, 2.8 V in, extracted (efficiency.eta_pct) | 70 (tt), 60 % | 71.43 | 71.82 | 69.53 |
| efficiency_schematic_tt, efficiency_schematic | the same, schematic (efficiency.schematic_eta_pct) | 70 (tt), 60 % | 71.40 | 71.76 | 69.53 |
| step_settle | 0.9 to 3.0 V at 2.5 V in, 10 mA, heavy (step.settle_us) | 20 us | 5.04 | 5.23 | 5.15 |
| ripple | 1.2 V, 3.0 V in, 5 mA, light (ripple.ripple_mvpp) | 100 mVpp | 14.0 | 15.1 | 13.5 |
| track_tt, track | error at 0.8 and 3.3 V, 10 mA, heavy (track.error_mv) | 80 mV | 21.8, 27.0 | 20.6, 27.0 | 18.7, 30.0 |
| downstep_settle | 3.0 to 1.2 V at 2.8 V in, 10 mA, heavy (downstep.settle_us) | 20 us | 4.08 | 16.18 | 4.05 |
| downstep_light_settle | 3.3 to 0.8 V at 2.5 V in, 5 mA, light (downstep_light.settle_us) | 19 us | 15.46 | 14.54 | 14.20 |
| psrr_transistor | 200 kHz on the output below 50 mV on a 2.8 V input (psrr.psrr_db) | 20 dB | 37.9 | 38.6 | 34.1 |
| load_light_12_mean, light_mean | 1.2 V, 10 mA, light, 2.5 and 2.8 V in (light.error_mv) | 80 mV | 8.3, 6.9 | 6.6, 6.3 | 9.0, 8.1 |
| load_heavy_12_mean | 1.2 V, 40 mA, heavy, 2.5 V in (load_heavy_12.error_mv) | 80 mV | 34.8 | 46.0 | 34.6 |
| load_heavy_33_mean, load_heavy_33_vin30_mean | 3.3 V, 40 mA, heavy, 2.5 and 3.0 V in (load_heavy_33.error_mv) | 80 mV | 52.4, 66.7 | 59.8, 78.7 | 41.8, 130.2 |
| load_step_mean | 2.5 V, 10 to 40 mA, heavy, 2.5 V in, after the step (load_step.error_mv) | 80 mV | 77.9 | 121.2 | 100.8 |
|  | lowest output after the step (load_step.vout_min_v) |  | 2.403 | 2.348 | 2.377 |
| load_light_25_mean | 2.5 V, 10 mA, light, 2.5 V in (load_light_25.error_mv) | 80 mV | 12.7 | 13.8 | 31.2 |
| load_light_33_mean | 3.3 V, 10 mA, light, 2.5 V in (load_light_33.error_mv) | 80 mV | 9.6 | 8.7 | 13.7 |
| steady_08_guard | LtoV, CtoL, DisL after 4 us, 0.8 V, 10 then 30 mA (steady_08.entries_guard) | 0 | 0 | 0 | 0 |
| steady_12_guard | the same at 1.2 V (steady_12.entries_guard) | 0 | 0 | 0 | 0 |
| steady_30_guard | the same at 3.0 V (steady_30.entries_guard) | 0 | 0 | 0 | 0 |
| ring_light | LX1 minus LX2 after 100 ns of Idle, 1 mA, light (ring.ring_mvpp) | 50 mVpp | 0.87 | 0.73 | 1.89 |
| trip_heavy, trip_light | peak trip at the hs_cmp output (trip.trip_heavy_ma) | 102 to 138, 34 to 46 mA | 118.0 | 117.5 | 115.9 |
|  |  (trip.trip_light_ma) |  | 39.6 | 40.0 | 38.6 |
| window_lo_light, window_lo_heavy | LO against 1.2 V (window.lo_light_12_mv) | -20 to 0, -40 to -25 mV | -10.2 | -9.2 | -11.5 |
|  |  (window.lo_heavy_12_mv) |  | -32.5 | -30.1 | -35.0 |
| window_height_heavy_* | window height at 0.8, 1.2, 3.3 V, heavy (window.height_heavy_8_mv) | 141 to 194, 98 to 166, 28 to 119 mV | 158 | 146 | 169 |
|  |  (window.height_heavy_12_mv) |  | 148 | 136 | 159 |
|  |  (window.height_heavy_33_mv) |  | 90 | 77 | 100 |
| ls_valley_heavy, ls_valley_light | ls_cmp valley trip (cmp_ls.valley_heavy_mv) | -23 to -15.5, -8.5 to -5 mV | -19.0 | -17.1 | -22.0 |
|  |  (cmp_ls.valley_light_mv) |  | -6.6 | -5.7 | -8.1 |
| valley_heavy, valley_light | boost valley of REFH, share of the peak (trip_valley.valley_heavy_pct) | 65 to 85 % | 74.4 | 73.4 | 74.9 |
|  |  (trip_valley.valley_light_pct) |  | 76.0 | 73.1 | 77.5 |
| vds_efficiency | worst drain-source voltage, efficiency run (efficiency.vds_max_v) | 3.3 V | 3.31 | 3.36 | 3.24 |
| vds_step | the same, step run (step.vds_max_v) | 3.3 V | 3.47 | 3.53 | 3.40 |

The run took 96 minutes from clone to exit on this machine; the project's CI allows 7200 s. 112 of the 138
spec items of varirail pass; the other 26 are on the pending list, and every drawn block's own configuration
ends in SIGNOFF PASS. The mismatch rows (20 samples at tt) give one-sigma figures of 1.07 mV (hs_cmp offset,
budget 1.5), 1.48 mV (ls_cmp, 1.5), 0.76 and 0.78 mV (LO and HI, 1.0), 1.30 mV (ls_cmp valley, 2), 3.89 mA
(boost valley of REFH, 4) and 0.0011 of the ratio (zone_cmp BUCK, 0.005). zone_cmp trips at 0.511 to 0.513 and
0.488 to 0.491 VOUT/VIN (BUCK, rising and falling) and 1.168 to 1.169 and 1.126 to 1.130 (BOOST) over the
corners. The idle current is 244.7 and 272.3 uA (light, heavy; 300 at tt) and the bias starts in at most 1.04
us. The stretch row (75 % extracted at tt) is printed at 71.43 % and not met. The steady runs enter no LtoV,
CtoL or DisL after 4 us at 0.8, 1.2 and 3.0 V at any corner. The unmet load rows (load_step_mean at ss_cold and
ff_hot, load_heavy_33_vin30_mean at ff_hot), the drain-source rows above 3.3 V (the cascode of DR14 is not in
the circuit) and the transient attempts are on the pending list with their reasons. Runs that ngspice stopped
on its time step were replayed by the runner (doc/design_notes.md, "Run time"): the ripple run at tt took five
attempts, the schematic efficiency run at ss_cold three, and the step, ring, psrr and light-range down-step
runs at ss_cold two. Converter runs took 7 to 209 CPU seconds per simulated us, most in the valley loop at 3.3
V from 3.0 V in (108 to 209) and in the load step (72 to 160).

In the clean-clone CI run of e85058e, whose power stage keeps its TopMetal2 fingers 5 um apart, downstep_settle
at ss_cold was 21.76 us against 20 (extracted core), because the 1.2 V tops of the heavy window sit on the top of
the band at that corner. It is on the pending list, and doc/design_notes.md gives the cause.

The figures of earlier commits, with the runs that made them, are in doc/design_notes.md and in the history of
this file.

## Using it

You need the tools of the `chip` machine image (ngspice 45 with the Icarus co-simulation library, Icarus
Verilog, Yosys with read_slang, Magic and KLayout for the drawn core), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy, pytest and the klayout module, and the sign-off command `signoff`. The project relies on
`signoff` for its sign-off: only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make tt` | installs numpy and pytest with pip where they are missing and checks the klayout module, builds the mapped state machine and the drawn core, then runs every bench of varirail.toml at the typical corner side by side on the machine's cores, one ngspice thread each, and ends with one table of every row against its limit and the minutes it took |
| `make test` | the same set-up, then the project tests |

`make check` is what CI runs: it builds from source, runs the project tests, runs `signoff run` on every
configuration in `signoff/` (varirail.toml and one configuration of kind analog for each drawn block, side by
side) and prints the pending list. `.ci/run` installs the Python packages and calls `make check`. `make blocks`
runs the block testbenches at the typical corner from a configuration that it writes into `build/`.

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
| benches/ | ngspice decks, the command benches of the converter with their transient runner, and the measurement code |
| layout/ | the klayout.db script of the drawn core and the finger merge of its extraction |
| scripts/ | the Icarus copy of the kit's cell models |
| signoff/ | varirail.toml, the locked limits, one analog configuration a drawn block, and the pending list |
| tests/ | project tests, cases and planted faults |
| doc/ | design review, design notes, pictures of the drawn blocks |
