* G4P gate driver
.subckt driver_g4p IN OUT VHI VSS SENSE

* four stages, taper 6.8 into M4P (13 pF)
XP1 S1 IN VHI VHI sg13_hv_pmos w=2.5u l=0.45u ng=1 $ light load on the level shifter
XN1 S1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load on the level shifter
XP2 S2 S1 VHI VHI sg13_hv_pmos w=16.9u l=0.45u ng=4 $ taper 6.8
XN2 S2 S1 VSS VSS sg13_hv_nmos w=6.8u l=0.45u ng=2 $ taper 6.8
XP3 S3 S2 P3 VHI sg13_hv_pmos w=171.8u l=0.45u ng=35 $ 1.5 times the inverter, in series with XP3S
XN3 S3 S2 VSS VSS sg13_hv_nmos w=45.8u l=0.45u ng=10 $ taper 6.8
XP4 OUT S3 VHI VHI sg13_hv_pmos w=773.5u l=0.45u ng=155 $ drives the switch gate
XN4 OUT S3 VSS VSS sg13_hv_nmos w=309.4u l=0.45u ng=62 $ drives the switch gate

* Hold the last stage off until G3 has turned M3 off. The sense inverters sit on VHI although
* G3 swings on VIN, which only moves their trip up a little when VMAX is above VIN.
XPS1 SA SENSE VHI VHI sg13_hv_pmos w=1u l=0.45u ng=1 $ weak, its slow rise of SA sets the dead time
XNS1 SA SENSE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ trip below half of VHI
XPS2 OKB SA VHI VHI sg13_hv_pmos w=15u l=0.45u ng=3 $ drives XP3S and XN3S
XNS2 OKB SA VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ releases XP3S, about 0.6 pF
XP3S P3 OKB VHI VHI sg13_hv_pmos w=275u l=0.45u ng=55 $ interlock, 2.4 times XP3 of the plain inverter to hold the delay row
XN3S S3 OKB VSS VSS sg13_hv_nmos w=6.8u l=0.45u ng=2 $ holds S3 low while M3 is on

.ends driver_g4p
