* Rising-edge delay line
.subckt delay_line REQ ACK VDDL VSS BIAS params: load_um=5

* Keep the ramp source on at all times. Its current goes into the reset devices whenever the
* ramp is idle, because switching it would kick BIASP and make the next delay depend on the gap.
XN1 BIASP BIAS VSS VSS sg13_hv_nmos w=2u l=2u                  ; unit copy of the DBIAS diode, 2 uA
XP1 BIASP BIASP VDDL VDDL sg13_hv_pmos w=1.25u l=0.45u         ; wide diode, keeps XN1 in saturation at 1.1 V
XP2 RAMP BIASP VDDL VDDL sg13_hv_pmos w=7.5u l=0.45u ng=6      ; six diode units, 12 uA, short to keep the ramp drain small
XC1 VDDL BIASP cap_cmim w=12u l=12u                            ; holds BIASP within a few mV when the ramp swings through XP2

* invert the request
XP3 RESET REQ VDDL VDDL sg13_hv_pmos w=16u l=0.45u             ; turns on the widest XN5 within the 1 ns gap
XN3 RESET REQ VSS VSS sg13_hv_nmos w=3u l=0.45u                ; releases the ramp early in the delay
XP4 REQB REQ VDDL VDDL sg13_hv_pmos w=4u l=0.45u               ; light load, starts the fall of ACK
XN4 REQB REQ VSS VSS sg13_hv_nmos w=1u l=0.45u                 ; only holds REQB low

* charge and reset the ramp
XN5 RAMP RESET VSS VSS sg13_hv_nmos w={max(0.6, 0.2*load_um*load_um)*1u} l=0.45u ng=2 ; grows with the load so each load resets in the same time, never below the source current
XN6 RAMP ACK VSS VSS sg13_hv_nmos w=1u l=0.45u                 ; takes the source current once ACK is high
XC2 RAMP VSS cap_cmim w={load_um*1u} l={load_um*1u}            ; side of the square load, delay grows with its area

* detect the trip and hold it
XP5 PULL RAMP VDDL VDDL sg13_hv_pmos w=1u l=0.45u              ; sets the trip near mid-rail with XN7
XP6 ACKB ACK PULL VDDL sg13_hv_pmos w=1u l=0.45u               ; opens once ACK is high, so the latch holds without a fight
XP7 ACKB REQ VDDL VDDL sg13_hv_pmos w=4u l=0.45u               ; resets the latch straight from REQ, well inside the gap
XN7 ACKB RAMP VSS VSS sg13_hv_nmos w=2u l=0.45u                ; trips on the ramp, kept small as it loads the dead ramp
XN8 ACKB ACK LATCH VSS sg13_hv_nmos w=0.5u l=0.45u             ; weak hold, ACKB only has to stay low once the ramp is reset
XN9 LATCH REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u              ; drops the latch as soon as REQ falls

* drive ACK
XP8 ACK ACKB VDDL VDDL sg13_hv_pmos w=6u l=0.45u               ; drives a standard-cell input and the bridge
XN10 ACK ACKB VSS VSS sg13_hv_nmos w=1u l=0.45u                ; holds ACK low
XN11 ACK REQB VSS VSS sg13_hv_nmos w=2u l=0.45u                ; pulls ACK down before ACKB has recovered
.ends delay_line
