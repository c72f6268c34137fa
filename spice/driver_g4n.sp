* G4N gate driver
.subckt driver_g4n IN OUT VHI VSS

* four stages, taper 8.0 into M4N (25 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=19.9u l=0.45u ng=4 $ taper 8.0
XN2 S2 S1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ taper 8.0
XP3 S3 S2 VHI VHI sg13_hv_pmos w=158.7u l=0.45u ng=32 $ taper 8.0
XN3 S3 S2 VSS VSS sg13_hv_nmos w=63.6u l=0.45u ng=13 $ taper 8.0
XP4 OUT S3 VHI VHI sg13_hv_pmos w=1264.9u l=0.45u ng=254 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=505.9u l=0.45u ng=102 $ drives the switch gate

.ends driver_g4n
