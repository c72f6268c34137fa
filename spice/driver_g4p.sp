* G4P gate driver
.subckt driver_g4p IN OUT VHI VSS

* four stages, taper 6.8 into M4P (13 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=16.9u l=0.45u ng=4 $ taper 6.8
XN2 S2 S1 VSS VSS sg13_hv_nmos w=6.8u l=0.45u ng=2 $ taper 6.8
XP3 S3 S2 VHI VHI sg13_hv_pmos w=114.5u l=0.45u ng=23 $ taper 6.8
XN3 S3 S2 VSS VSS sg13_hv_nmos w=45.8u l=0.45u ng=10 $ taper 6.8
XP4 OUT S3 VHI VHI sg13_hv_pmos w=773.5u l=0.45u ng=155 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=309.4u l=0.45u ng=62 $ drives the switch gate

.ends driver_g4p
