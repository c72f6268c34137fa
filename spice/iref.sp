* Flat reference current
.subckt iref VIN VSS IREF DBIAS

* mirror
XP1 GATE GATE VIN VIN sg13_hv_pmos w=6u l=2u      ; diode, carries the resistor current
XP2 FOLD GATE VIN VIN sg13_hv_pmos w=6u l=2u      ; biases the Vgs device
XP3 IREF GATE VIN VIN sg13_hv_pmos w=6u l=2u      ; 2 uA out to limit_ref
XP4 DBIAS GATE VIN VIN sg13_hv_pmos w=6u l=2u     ; 2 uA into the delay-line diode

* Vgs over rppd
XN1 FOLD SENSE VSS VSS sg13_hv_nmos w=2u l=2u     ; Vgs device, sets 2 uA through the resistor
XN2 GATE FOLD SENSE VSS sg13_hv_nmos w=2u l=2u    ; follower, puts the resistor across Vgs
XN3 DBIAS DBIAS VSS VSS sg13_hv_nmos w=2u l=2u    ; unit NMOS diode for DBIAS

* Size the resistor in rppd because its spread and drift follow the hv NMOS Vgs over corners.
XR1 SENSE VSS VSS rppd w=0.5u l=40u b=18          ; 2 uA at tt, flat within a few percent

* start-up
XP5 KICK VSS VIN VIN sg13_hv_pmos w=0.5u l=50u    ; weak pull-up, well below 1 uA
XN4 KICK SENSE VSS VSS sg13_hv_nmos w=2u l=2u     ; holds KICK low once SENSE is up
XN5 VIN KICK FOLD VSS sg13_hv_nmos w=0.5u l=1u    ; lifts FOLD while KICK is high
.ends iref
