* G1 gate driver
.subckt driver_g1 IN OUT VHI VSS

* four stages, taper 7.8 into M1 and MS1 (23 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=19.5u l=0.45u ng=4 $ taper 7.8
XN2 S2 S1 VSS VSS sg13_hv_nmos w=7.8u l=0.45u ng=2 $ taper 7.8
XP3 S3 S2 VHI VHI sg13_hv_pmos w=152.2u l=0.45u ng=31 $ taper 7.8
XN3 S3 S2 VSS VSS sg13_hv_nmos w=60.8u l=0.45u ng=13 $ taper 7.8
XP4 OUT S3 VHI VHI sg13_hv_pmos w=1187.6u l=0.45u ng=238 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=475.2u l=0.45u ng=96 $ drives the switch gate

.ends driver_g1
