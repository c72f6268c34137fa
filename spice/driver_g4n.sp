* G4N gate driver
.subckt driver_g4n IN OUT VHI VSS SENSE

* four stages, taper 8.0 into M4N (25 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=19.9u l=0.45u ng=4 $ taper 8.0
XN2 S2 S1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ taper 8.0
XP3 S3 S2 VHI VHI sg13_hv_pmos w=158.7u l=0.45u ng=32 $ taper 8.0
XN3 S3 S2 N3 VSS sg13_hv_nmos w=95.4u l=0.45u ng=20 $ 1.5 times the inverter, in series with XN3S
XP4 OUT S3 VHI VHI sg13_hv_pmos w=1264.9u l=0.45u ng=254 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=505.9u l=0.45u ng=102 $ drives the switch gate

* Hold the last stage off until G3 has turned M3 off. The sense inverters sit on VHI although
* G3 swings on VIN, which only moves their trip up a little when VMAX is above VIN.
XPS1 SA SENSE VHI VHI sg13_hv_pmos w=1u l=0.45u ng=1 $ weak, its slow rise of SA sets the dead time
XNS1 SA SENSE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ trip below half of VHI
XPS2 SB SA VHI VHI sg13_hv_pmos w=10u l=0.45u ng=2 $ taper 2.5
XNS2 SB SA VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ taper 2.5
XPS3 OK SB VHI VHI sg13_hv_pmos w=40u l=0.45u ng=8 $ drives XN3S and XP3S, about 0.4 pF
XNS3 OK SB VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ drives XN3S and XP3S, about 0.4 pF
XN3S N3 OK VSS VSS sg13_hv_nmos w=127.2u l=0.45u ng=26 $ interlock, twice XN3 of the plain inverter
XP3S S3 OK VHI VHI sg13_hv_pmos w=19.9u l=0.45u ng=4 $ holds S3 high while M3 is on

.ends driver_g4n
