* G2 gate driver
.subckt driver_g2 IN OUT VHI VSS

* four stages, taper 7.6 into M2 and MS2 (21 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=19u l=0.45u ng=4 $ taper 7.6
XN2 S2 S1 VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2 $ taper 7.6
XP3 S3 S2 VHI VHI sg13_hv_pmos w=144.4u l=0.45u ng=29 $ taper 7.6
XN3 S3 S2 VSS VSS sg13_hv_nmos w=57.7u l=0.45u ng=12 $ taper 7.6
XP4 OUT S3 VHI VHI sg13_hv_pmos w=1097.8u l=0.45u ng=220 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=439.1u l=0.45u ng=88 $ drives the switch gate

.ends driver_g2
