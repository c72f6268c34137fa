* Rising-edge delay line
* load_um is the side of the square MIM load on the starved node, so the delay grows with its area.
.subckt delay_line REQ ACK VDDL VSS BIAS params: load_um=5

* starved stage
XP1 SLOW REQ VDDL VDDL sg13_hv_pmos w=1u l=0.45u         ; recharges SLOW quickly when REQ falls
XN1 SLOW REQ TAIL VSS sg13_hv_nmos w=1u l=0.45u          ; starts the discharge
XN2 TAIL BIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=4        ; four unit fingers, 8 uA
XC1 SLOW VSS cap_cmim w={load_um*1u} l={load_um*1u}      ; sets the delay

* restore the edge
XP2 LATE SLOW VDDL VDDL sg13_hv_pmos w=3u l=0.45u        ; skewed high, switches early on the falling ramp
XN4 LATE SLOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u        ; skewed high, switches early on the falling ramp

* gate ACK with REQ
XP3 ACKB REQ VDDL VDDL sg13_hv_pmos w=8u l=0.45u         ; fast path for the falling edge
XP4 ACKB LATE VDDL VDDL sg13_hv_pmos w=0.5u l=0.45u      ; NAND pull-up, only holds ACKB
XN5 ACKB LATE STACK VSS sg13_hv_nmos w=3u l=0.45u        ; NAND pull-down
XN6 STACK REQ VSS VSS sg13_hv_nmos w=3u l=0.45u          ; NAND pull-down
XP5 ACK ACKB VDDL VDDL sg13_hv_pmos w=6u l=0.45u         ; drives a standard-cell input
XN7 ACK ACKB VSS VSS sg13_hv_nmos w=4u l=0.45u           ; drives a standard-cell input, fast fall
.ends delay_line
