* G2 gate driver
.subckt driver_g2 IN OUT VHI VSS SENSE

* four stages, taper 7.6 into M2 and MS2 (21 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=19u l=0.45u ng=4 $ taper 7.6
XN2 S2 S1 VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2 $ taper 7.6
XP3 S3 S2 VHI VHI sg13_hv_pmos w=144.4u l=0.45u ng=29 $ taper 7.6
XN3 S3 S2 N3 VSS sg13_hv_nmos w=86.6u l=0.45u ng=18 $ 1.5 times the inverter, in series with XN3S
XP4 OUT S3 VHI VHI sg13_hv_pmos w=1097.8u l=0.45u ng=220 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=439.1u l=0.45u ng=88 $ drives the switch gate

* Hold the last stage off until G1 has turned M1 off. The gate swings between VSS and VHI,
* and the first sense inverter trips high so that M1 is near its own threshold when G2 is released.
XPS1 SB SENSE VHI VHI sg13_hv_pmos w=8u l=0.45u ng=2 $ strong pull-up sets the trip high
XNS1 SB SENSE VSS VSS sg13_hv_nmos w=1u l=1.3u ng=1 $ weak pull-down sets the trip high and the dead time
XPS2 OK SB VHI VHI sg13_hv_pmos w=15u l=0.45u ng=3 $ drives XN3S and XP3S
XNS2 OK SB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 $ drives XN3S and XP3S
XN3S N3 OK VSS VSS sg13_hv_nmos w=115.4u l=0.45u ng=24 $ interlock, twice XN3 of the plain inverter
XP3S S3 OK VHI VHI sg13_hv_pmos w=19u l=0.45u ng=4 $ holds S3 high while M1 is on

.ends driver_g2
