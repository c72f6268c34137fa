* ls_cmp low-side current comparator
.subckt ls_cmp INP INN OUT VIN VDDL VSS BIAS VALLEY HEAVY

* tail current
XT1 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA tail
XT2 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA tail
XT3 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA tail
XT4 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA tail

* input pair
XIA da INP tail VIN sg13_hv_pmos w=64u l=1u ng=4 ; wide for weak inversion, body at VIN leaves headroom at -0.3 V
XIB db INN tail VIN sg13_hv_pmos w=64u l=1u ng=4 ; matched to XIA

* preamp loads
RLA da VSS VSS rhigh w=0.5u l=13.7u b=0 ; 2% below RLB, so the zero trips 1.5 mV early for the loop delay
RLB db VSS VSS rhigh w=0.5u l=14u b=0 ; matched to RLA

* second stage
XET1 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA second stage tail
XET2 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA second stage tail
XET3 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA second stage tail
XET4 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 20 uA second stage tail
XEPA x da et et sg13_hv_pmos w=6u l=0.5u ng=1 ; small gate to keep the preamp pole fast
XEPB ed db et et sg13_hv_pmos w=6u l=0.5u ng=1 ; matched to XEPA
XEMD ed ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; wide mirror keeps its drain near the inverter threshold
XEMX x ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; matched to XEMD

* output inverters
XN1 n1 x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1 n1 x VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2 OUT n1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; drives 8 fF
XP2 OUT n1 VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 ; twice XN2 for mobility

* valley offset
* Place these devices last and leave RLA whole, so the mismatch draws of the devices above stay as they were.
* The switches sit at da, so the resistors add their capacitance to da only while VALLEY is high.
XSV da VALLEY dv VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; small drain on da, on resistance negligible against XRVL
XRVL dv VSS VSS rhigh w=0.5u l=174u b=0 ; parallel with RLA, 7 percent lower load for the light valley
XSH dv HEAVY dh VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; matched to XSV
XRVH dh VSS VSS rhigh w=0.5u l=63.7u b=0 ; with XRVL, 23 percent lower load for the heavy valley
.ends
