* Gate acknowledge
.subckt gate_ack G ACKL ACKH VDDL VSS
* hv input stage on VDDL, so the gate swing up to VMAX is dropped to logic level
XMP1 ACKL G VDDL VDDL sg13_hv_pmos w=1u l=0.45u      ; pull-up, gate above its source is harmless
XMN1 ACKL G VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; threshold near VDDL/2 with the 1u pull-up

* second polarity
XMP2 ACKH ACKL VDDL VDDL sg13_hv_pmos w=1u l=0.45u   ; drives one logic input
XMN2 ACKH ACKL VSS VSS sg13_hv_nmos w=0.5u l=0.45u   ; matched to XMP2 for equal edges
.ends gate_ack
