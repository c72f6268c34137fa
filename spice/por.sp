* Supply-good interlock
.subckt por VIN VDDL BIASOK OFF RST VSS

* bias sense
XP1 BIASBAD VSS VIN VIN sg13_hv_pmos w=0.5u l=50u       ; weak pull-up, about 0.5 uA
XN1 BIASBAD BIASOK VSS VSS sg13_hv_nmos w=2u l=2u       ; unit device, 20 times the pull-up once the bias runs

* VDDL sense
XP2 RAILBAD VSS VIN VIN sg13_hv_pmos w=0.5u l=50u       ; weak pull-up, about 0.5 uA
XN2 RAILBAD VDDL VSS VSS sg13_hv_nmos w=1u l=4u       ; trips near 0.9 V of VDDL

* combine into OFF
XP3 EITHER BIASBAD VIN VIN sg13_hv_pmos w=1u l=0.45u    ; NOR pull-up
XP4 GOOD RAILBAD EITHER VIN sg13_hv_pmos w=1u l=0.45u   ; NOR pull-up
XN3 GOOD BIASBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u    ; NOR pull-down
XN4 GOOD RAILBAD VSS VSS sg13_hv_nmos w=0.5u l=0.45u    ; NOR pull-down
XP5 OFF GOOD VIN VIN sg13_hv_pmos w=2u l=0.45u          ; drives the level-shifter OFF inputs
XN5 OFF GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u          ; drives the level-shifter OFF inputs

* delay the reset release
XP6 RAMP OFF VIN VIN sg13_hv_pmos w=0.5u l=40u          ; slow charge, sets about 200 ns
XN6 RAMP OFF VSS VSS sg13_hv_nmos w=1u l=0.45u          ; fast discharge when OFF asserts
XC1 RAMP VSS cap_cmim w=8u l=8u                         ; delay capacitor
XP7 RAMPB RAMP VIN VIN sg13_hv_pmos w=1u l=0.45u        ; squares the ramp
XN7 RAMPB RAMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; squares the ramp
XP8 RELEASE RAMPB VIN VIN sg13_hv_pmos w=1u l=0.45u     ; logic inverter
XN8 RELEASE RAMPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u   ; logic inverter

* shift down to VDDL
XP9 RST RELEASE VDDL VDDL sg13_hv_pmos w=2u l=0.45u     ; VIN-level gate turns it fully off
XN9 RST RELEASE VSS VSS sg13_hv_nmos w=1u l=0.45u       ; logic inverter
.ends por
