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
   zone_cmp (VOUT against 0.6 and 1.15 VIN) ─► afsm, buck and boost zones of the valley loop
```

The core (power_stage, vmax_sel, the six drivers and level_shift) is drawn by `layout/core.py` with the kit's
PCells. Its Magic extraction, with the fingers of each device merged by `layout/merge_fingers.py`, is what the
converter benches simulate; the efficiency bench also runs the schematic of the same blocks beside it.

## Results

### The window, the valley loop and the zones

The figures in this part are from commit 1f3b1a4, which adds the window that follows the pulse, the valley
loop, the zones and the load benches. Its clean-clone CI run (`bash .ci/run` in a folder whose name holds
capitals, empty HOME, 8 cores) was still running when this table was written. The converter figures below
are those of its runs that had ended, read from their command logs. The block figures are `signoff sim`
runs of the same circuit at each corner. Every figure is from the extracted core with every other block as
its schematic, unless it says schematic.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| eta_pct at 1.2 V, 20 mA, 2.8 V in, extracted and schematic | 70 (tt), 60 % | 71.43, 71.40 | 71.81, 71.81 | 69.51, 69.53 |
| step settle, 0.9 to 3.0 V at 2.5 V in, 10 mA | 20 us | 5.07 | | 5.15 |
| downstep settle, 3.0 to 1.2 V at 2.8 V in, 10 mA | 20 us | 4.08 | | 4.04 |
| ripple, 1.2 V, 3.0 V in, 5 mA, light | 100 mVpp | | 15.1 | 13.5 |
| track error at 0.8 and 3.3 V | 80 mV | 21.8, 27.0 | 20.7, 27.0 | 18.7, 30.0 |
| LO against 1.2 V, light and heavy (window bench) | -20 to 0, -40 to -25 mV | -10.2, -32.5 | -9.2, -30.1 | -11.5, -35.0 |
| window height, heavy, at 0.8, 1.2 and 3.3 V | see signoff/varirail.toml | 158, 148, 90 | 146, 136, 77 | 169, 159, 100 |
| window height, light, at 0.8, 1.2 and 3.3 V | see signoff/varirail.toml | 98, 88, 28 | 90, 79, 20 | 106, 95, 36 |
| zone_cmp BUCK trips, VOUT/VIN rising and falling | 0.475 to 0.525 | 0.512, 0.490 | 0.513, 0.488 | 0.511, 0.491 |
| zone_cmp BOOST trips, VOUT/VIN rising and falling | 1.1155 to 1.1845 | 1.168, 1.129 | 1.169, 1.126 | 1.168, 1.130 |
| ls_cmp valley trip, heavy and light | -23 to -15.5, -8.5 to -5 mV | -19.0, -6.6 | | |

At tt, before that CI run, single `signoff sim` runs of the same circuit with the buck threshold still at
0.6 VIN, which does not act at these points, gave a mean output error of 66.4 mV at 40 mA heavy and 3.3 V out
from 3.0 V in, and 12.9 and 10.8 mV at 10 mA light and 2.5 and 3.3 V out from 2.5 V in, against 80 mV; the
steady runs at 1.2 V and 3.0 V (10 mA, then 30 mA) entered no LtoV, CtoL or DisL after 4 us. The other load
benches and all three corners are left to the CI run. The valley rows of ls_cmp at ss_cold and ff_hot have not
been run since the valley trip was moved to the peak. doc/design_notes.md ("The window, the valley loop and the zones") gives the runs that led here.

### The circuit before the window and the zones

Every figure below is from one `bash .ci/run` of commit 5b668b4 on a clean clone in a folder whose name holds
capitals, with an empty HOME (52 minutes on 8 cores, exit 0), from `signoff run signoff/varirail.toml`. Commit
d8169df after it changes how the converter runner parses the deck's tran line, with the same attempts, and
the commits after that change documents and the pending list only. The drawn core (power_stage, vmax_sel, drivers, level shifters)
is its Magic extraction with the fingers merged ("extracted"). Every other block, lx_damper included, is its
schematic, with the state machine in d_cosim. The efficiency bench also runs the schematic of the drawn blocks
beside it ("schematic"). signoff/pending lists every row that is not met, with its reason, and the run ends in
SIGNOFF OPEN with 79 of 104 items passing. Every drawn block's own configuration ends in SIGNOFF PASS.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| efficiency_tt, efficiency | eta_pct at 1.2 V, 20 mA, 2.8 V in, extracted | 70 (tt), 60 % | 71.85 | 72.15 | 69.84 |
| efficiency_schematic_tt, efficiency_schematic | the same, schematic | 70 (tt), 60 % | 71.77 | 71.95 | 69.95 |
| efficiency_stretch | extracted, printed only | 75 % | 71.85 | | |
| step_settle | 0.9 to 3.0 V at 2.5 V in, 10 mA | 20 us | 11.63 | 12.33 | 11.27 |
| ripple | 1.2 V, 3.0 V in, 5 mA, light | 100 mVpp | 14.5 | 15.6 | 13.8 |
| idle_current | light and heavy | 300 uA | 223.9, 250.8 | | |
| track_tt, track | error at 0.8 and 3.3 V, 10 mA | 80 mV | 37.9, 23.7 | 36.3, 25.2 | 38.8, 24.8 |
| bias_startup | 1 and 100 us ramps | 5 us | 0.81, 0 | 1.04, 0 | 0.71, 0 |
| psrr_transistor | 200 kHz on the output below 50 mV on a 2.8 V input, 1.2 V, 20 mA | 20 dB | 38.2 | 35.4 | 39.8 |
| window_pickup_lo, window_pickup_hi | ripple across LO and HI, share of VIN | 0.5 % | 0.070, 0.068 | 0.112, 0.108 | 0.043, 0.042 |
| ring_light, ring_efficiency | LX1 minus LX2 after 100 ns of Idle, 1 mA light and efficiency run | 50 mVpp | 0.87, 1.65 | 0.74, 0.18 | 1.90, 1.18 |
| idle_edges_* | hs_cmp and ls_cmp edges in Idle after 100 ns | 0 | 0 | 0 | 0 |
| damper_vds_* | worst damper switch in the efficiency, ripple, step and ring runs | 3.3 V | 2.76 | 3.06 | 2.46 |
| trip_heavy, trip_light | trip current at the hs_cmp output | 102 to 138, 34 to 46 mA | 118.3, 40.1 | 118.0, 40.6 | 116.2, 39.1 |
| downstep_settle | 3.0 to 1.2 V at 2.8 V in, 10 mA | 20 us | 21.53 | 21.87 | 21.69 |
| downstep_disl_end | current left at the end of DisL | 6 mA | 0.62 | 5.08 | 5.59 |
| downstep_light_settle | 3.3 to 0.8 V at 2.5 V in, 5 mA, light | 19 us | 15.23 | 14.48 | 13.97 |
| light_mean | 1.2 V, 10 mA, light, 2.8 V in | 80 mV | 9.9 | 9.8 | 10.6 |
| dead_delay, blank_delay | delay lines after a 1 ns gap | 1.2 to 1.8, 8 to 15 ns | 1.42, 11.82 | 1.71, 14.68 | 1.31, 9.94 |
| hs_zero_early | DisL zero of hs_cmp | -10 to -4 mV | -6.16 | -5.33 | -7.44 |
| window_lo, window_hi | LO and HI against 1.2 V | -20 to 0, 90 to 180 mV | -9.7, 132.7 | -9.3, 132.6 | -10.4, 133.0 |
| vds_efficiency, vds_step | worst drain-source voltage of M1 to M5 and the damper | 3.3 V | 3.31, 3.46 | 3.36, 3.52 | 3.24, 3.37 |
| vds_ripple, vds_track, vds_light | the same | 3.3 V | 3.23, 3.31, 3.06 | 3.42, 3.07, 3.21 | 3.20, 3.43, 3.03 |
| lx_beyond_track | LX beyond the rails at 3.3 V out | 0.6 V | 0.49 | 0.55 | 0.41 |
| clamp_m3_vds | M3 with 140 mA through the clamp, 3.0 V in | 3.3 V | 3.55 | 3.60 | 3.50 |
| attempts_* | transient attempts, worst converter run | 1 | 2 (psrr) | 3 (light, downstep_light) | 1 |

The damper figures of the lx_damper bench are 30 to 102 ohm for both switches in series from 0.4 to 2.9 V
common mode, 2.14 to 2.30 V on the worst device with 4 V across the block in either polarity, and 0.14 to
0.23 uA of leakage over the corners. CPU seconds per simulated us, all attempts of a run included, were 18 to
20 (efficiency, extracted), 18 to 37 (efficiency, schematic), 27 to 28 (step), 27 to 28 at tt and ff_hot and 46
at ss_cold (ripple), 9 to 24 (track), 12 to 13 (downstep), 34 to 39 at tt and ff_hot and 56 at ss_cold (light),
6 to 12 (ring), 15 to 32 (psrr) and 55 to 63 at tt and ff_hot and 71 at ss_cold (downstep_light). A run that
ngspice stops on its time step is replayed with a tighter reltol around the stop (doc/design_notes.md, "Run
time"). At ss_cold the light and light-range down-step runs took three attempts, and the schematic efficiency,
ripple, ring and psrr runs two; the psrr run at tt took two. The mismatch rows (20 samples at tt) give one-sigma offsets of
1.07 mV (hs_cmp, budget 1.5), 1.48 mV (ls_cmp, 1.5), 0.60 and 0.72 mV (LO and HI, 1.0), and trip currents of
112.5 to 125.1 mA (heavy) and 37.2 to 43.0 mA (light). `make dr4` gives 70.96% at ss_cold and 2.8 V in on the
extracted core with the ls_cmp trip of the mismatch sample that favours an early zero, with no stale exit
(run outside CI, fourth attempt). `make tt` took 25 minutes on 8 cores, shared with that run. The damper, the
loss split, the crossings and the cascode attempt are in doc/design_notes.md.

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
