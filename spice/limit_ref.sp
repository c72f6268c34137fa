* Peak and reverse limit references
.subckt limit_ref VIN IREF REPH REPL SELH SELL HEAVY REFH REFL VSS SELV

* select inverters
XP1 SELHB SELH VIN VIN sg13_hv_pmos w=1u l=0.45u      ; logic inverter
XN1 SELHB SELH VSS VSS sg13_hv_nmos w=0.5u l=0.45u    ; logic inverter
XP2 SELLB SELL VIN VIN sg13_hv_pmos w=1u l=0.45u      ; logic inverter
XN2 SELLB SELL VSS VSS sg13_hv_nmos w=0.5u l=0.45u    ; logic inverter
XP3 HEAVYB HEAVY VIN VIN sg13_hv_pmos w=1u l=0.45u    ; logic inverter
XN3 HEAVYB HEAVY VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; logic inverter
XP11 SELVB SELV VIN VIN sg13_hv_pmos w=1u l=0.45u     ; logic inverter
XN12 SELVB SELV VSS VSS sg13_hv_nmos w=0.5u l=0.45u   ; logic inverter

* input diode
XN4 IREF IREF VSS VSS sg13_hv_nmos w=6u l=4u ng=3     ; three fingers take 2 uA

* M1 replica sink
* Keep the replica currents flowing in every state because a gated mirror takes about 150 ns to recover.
XN5 SINKL IREF VSS VSS sg13_hv_nmos w=14u l=4u ng=7   ; seven fingers, 4.67 uA, centres the light trip on 40 mA with the comparator delay
XN6 SINKH IREF VSS VSS sg13_hv_nmos w=28u l=4u ng=14  ; fourteen fingers, with XN13 12.67 uA more, so heavy keeps its 26 fingers
XN13 SINKC IREF VSS VSS sg13_hv_nmos w=10u l=4u ng=5  ; five heavy fingers left out of the valley, 23 of 26 put it at 0.75 of the heavy trip
XN7 SINKL HEAVY SINKH VSS sg13_hv_nmos w=2u l=0.45u   ; heavy switch, also a cascode
XN14 CUT HEAVY SINKC VSS sg13_hv_nmos w=2u l=0.45u    ; heavy switch, also a cascode
XN8 REPH VIN SINKL VSS sg13_hv_nmos w=2u l=0.45u      ; cascode

* valley steering
* The falling trip lands about 7 mA below the static level (hysteresis and delay), so the light valley
* needs more replica current than the light peak. Two fingers are added in the valley and five heavy ones cut.
XN15 SINKA IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=2   ; two fingers, 9 of 7 put the light valley at 0.75 of the light trip
XN16 REPH SELV SINKA VSS sg13_hv_nmos w=2u l=0.45u    ; added fingers into the replica in the valley, as XN8
XN17 VIN SELVB SINKA VSS sg13_hv_nmos w=2u l=0.45u    ; added fingers to VIN otherwise, as XN8
XN18 REPH SELVB CUT VSS sg13_hv_nmos w=2u l=0.45u     ; cut fingers into the replica outside the valley, as XN8
XN19 VIN SELV CUT VSS sg13_hv_nmos w=2u l=0.45u       ; cut fingers to VIN in the valley, as XN8

* PMOS mirror
XN9 MIRROR IREF VSS VSS sg13_hv_nmos w=2u l=4u        ; one finger, 0.67 uA
XP4 MIRROR MIRROR VIN VIN sg13_hv_pmos w=4u l=4u      ; PMOS diode

* M2 replica source
XP5 SOURCEL MIRROR VIN VIN sg13_hv_pmos w=40u l=4u ng=10  ; ten fingers, 6.67 uA light
XP6 SOURCEH MIRROR VIN VIN sg13_hv_pmos w=80u l=4u ng=20  ; twenty fingers, 13.3 uA more for heavy
XP7 SOURCEL HEAVYB SOURCEH VIN sg13_hv_pmos w=4u l=0.45u  ; heavy switch, also a cascode
XP8 REPL VSS SOURCEL VIN sg13_hv_pmos w=4u l=0.45u        ; cascode

* REFH select
XP9 REFH SELHB REPH VIN sg13_hv_pmos w=2u l=0.45u     ; passes the replica drop, wide enough for REFH to settle within 10 ns of a SELV edge
XP10 REFH SELH VIN VIN sg13_hv_pmos w=1u l=0.45u      ; holds REFH at VIN otherwise

* REFL select
XN10 REFL SELL REPL VSS sg13_hv_nmos w=1u l=0.45u     ; passes the replica drop
XN11 REFL SELLB VSS VSS sg13_hv_nmos w=1u l=0.45u     ; holds REFL at ground otherwise
.ends limit_ref
