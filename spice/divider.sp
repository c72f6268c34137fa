* Output window divider
.subckt divider VOUT FB FBH VIN VDDL BIAS HEAVY HEAVYB VSS

* LO string, 0.955 MOhm
* LO sits 10 mV (light) or 31 mV (heavy) below VREF, set by the current into the foot of the string. A heavy
* pulse rises about 90 mV / VOUT from LO, so the lower heavy LO centres it on the reference at 1.2 V.
XR1 VOUT FB VSS rhigh w=1u l=41.03u b=11       ; 716.6 kOhm, FB at 0.2497 of the string, 0.12 % above a quarter for the comparator lag
XR2 FB FOOTL VSS rhigh w=1u l=39.41u b=3       ; 228.5 kOhm
XR3 FOOTL VSS VSS rhigh w=1u l=7.06u           ; 10 kOhm, carries the LO offset current
XC1 VOUT FB cap_cmim w=10.3u l=10.3u           ; speed-up, cancels the lag that the comparator inputs give FB on a ramp

* HI string, 0.955 MOhm
* HI sits at 0.970 VREF plus I(head) * 54 kOhm, 108 mV light or 144 mV heavy, so the window is 118 - 30 * VOUT mV
* (light) or 179 - 30 * VOUT mV (heavy) high. That clears the top of a full pulse from LO, about 10 / VOUT mV light
* and 90 / VOUT mV heavy, by less than 100 mV from 0.8 to 3.3 V.
XR4 VOUT HEAD VSS rhigh w=1u l=38.12u          ; 54 kOhm, carries the HI offset current
XR5 HEAD FBH VSS rhigh w=1u l=37.41u b=11      ; 654.9 kOhm
XR6 FBH VSS VSS rhigh w=1u l=42.54u b=3        ; 246.2 kOhm, FBH at 0.2577 of the string
XC2 VOUT FBH cap_cmim w=10.3u l=10.3u          ; speed-up, as on FB

* offset current, half of VDDL over an rhigh resistor
* Make the offsets from VDDL and a resistor of the string's kind, so that each offset is a resistor ratio times
* VDDL. A current from iref moved them by -50 % to +45 % over the corners, since iref follows rppd and the
* string follows rhigh.
XRA VDDL HALF VSS rhigh w=1u l=28.3u b=11      ; 0.5 MOhm
XRB HALF VSS VSS rhigh w=1u l=28.3u b=11       ; 0.5 MOhm, HALF at VDDL / 2
XCH HALF VSS cap_cmim w=10u l=10u              ; holds HALF against coupling
XT1 TAIL BIAS VIN VIN sg13_hv_pmos w=6u l=2u   ; unit device, 5 uA tail
XIA LOAD HALF TAIL TAIL sg13_hv_pmos w=8u l=2u ; input pair in the tail's well
XIB GATE SENSE TAIL TAIL sg13_hv_pmos w=8u l=2u ; matched to XIA
XMA LOAD LOAD VSS VSS sg13_hv_nmos w=2u l=4u   ; mirror load
XMB GATE LOAD VSS VSS sg13_hv_nmos w=2u l=4u   ; matched to XMA
XCC GATE VSS cap_cmim w=20u l=20u              ; 0.4 pF, dominant pole of the loop
XNO MIRROR GATE SENSE VSS sg13_hv_nmos w=2u l=1u ; follower, puts VDDL / 2 across XRS
XRS SENSE VSS VSS rhigh w=1u l=45.7u b=11      ; 0.8 MOhm, 0.667 uA at 1.2 V with the drop of the follower's mirror

* PMOS mirror of the offset current
XP1 MIRROR MIRROR VIN VIN sg13_hv_pmos w=4u l=4u      ; PMOS diode, 0.667 uA
XP5 NREF MIRROR VIN VIN sg13_hv_pmos w=12u l=4u       ; 2 uA into the NMOS diode
XN0 NREF NREF VSS VSS sg13_hv_nmos w=6u l=4u ng=3     ; NMOS diode, 0.667 uA a finger

* HI offset sinks
XN1 HEAD NREF VSS VSS sg13_hv_nmos w=6u l=4u ng=3     ; three fingers, 2.0 uA, 108 mV light
XN2 HEAVYSINK NREF VSS VSS sg13_hv_nmos w=2u l=4u     ; one finger more, 2.667 uA, 144 mV heavy
XN3 HEAD HEAVY HEAVYSINK VSS sg13_hv_nmos w=2u l=0.45u ; heavy switch

* LO offset sources
XP2 FOOTL MIRROR VIN VIN sg13_hv_pmos w=2u l=4u       ; 0.333 uA, 10 mV light
XP3 HEAVYSOURCE MIRROR VIN VIN sg13_hv_pmos w=4.16u l=4u ; 0.694 uA more, 31 mV heavy
XP4 FOOTL HEAVYB HEAVYSOURCE VIN sg13_hv_pmos w=4u l=0.45u ; heavy switch
.ends divider
