* varirail power stage
.subckt power_stage VIN PGND LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL

* input bridge
XM1 LX1 G1 VIN VIN sg13_hv_pmos w=10320u l=0.45u ng=6000    $ 0.55 ohm at 2.8 V drive, finger equal to the replica
XM2 LX1 G2 PGND PGND sg13_hv_nmos w=9480u l=0.45u ng=6000   $ 0.17 ohm at 2.8 V drive, finger equal to the replica

* output bridge
XM3 LX2 G3 PGND PGND sg13_hv_nmos w=6000u l=0.45u ng=1200   $ 0.26 ohm at 2.8 V drive
XM4N LX2 G4N VOUT PGND sg13_hv_nmos w=11550u l=0.45u ng=2310 $ 0.3 ohm at 1.2 V out, gate at VMAX
XM4P LX2 G4P VOUT VMAX sg13_hv_pmos w=6000u l=0.45u ng=1200  $ 0.9 ohm at 3.3 V out, takes over where M4N loses drive
XM5 LX2 G5 VIN VMAX sg13_hv_pmos w=6000u l=0.45u ng=1200     $ 1 ohm, carries only returned energy

* replicas at 1/6000
XR1 REPH PGND VIN VIN sg13_hv_pmos w=1.72u l=0.45u ng=1     $ one finger of M1, always on
XR2 REPL VIN PGND PGND sg13_hv_nmos w=1.58u l=0.45u ng=1    $ one finger of M2, always on

* high-side sense
XS1 SNSH G1 LX1 VIN sg13_hv_pmos w=300u l=0.45u ng=30      $ 20 ohm, sees only the comparator input
XI1P G1B G1 VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1         $ minimum inverter, slow edge is harmless
XI1N G1B G1 PGND PGND sg13_hv_nmos w=1u l=0.45u ng=1       $ minimum inverter
XH1 SNSH G1B VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1        $ a few kohm, so an overlap with XS1 loads LX1 little

* low-side sense
XS2 SNSL G2 LX1 PGND sg13_hv_nmos w=80u l=0.45u ng=8       $ 20 ohm, sees only the comparator input
XI2P G2B G2 VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1         $ minimum inverter, slow edge is harmless
XI2N G2B G2 PGND PGND sg13_hv_nmos w=1u l=0.45u ng=1       $ minimum inverter
XH2 SNSL G2B PGND PGND sg13_hv_nmos w=1u l=0.45u ng=1      $ a few kohm, so an overlap with XS2 loads LX1 little

.ends power_stage
