* win_cmp output window comparator
.subckt win_cmp INP INN OUT VIN VDDL VSS BIAS

* tail current
XT1 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA tail
XT2 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA tail

* input pair
XIA da INP tail VIN sg13_hv_pmos w=64u l=2u ng=4 ; long for about 0.6 mV sigma offset
XIB db INN tail VIN sg13_hv_pmos w=64u l=2u ng=4 ; matched to XIA

* preamp loads
RLA da VSS VSS rhigh w=0.5u l=28u b=0 ; about 90 kOhm keeps the drain near 0.45 V
RLB db VSS VSS rhigh w=0.5u l=28u b=0 ; matched to RLA

* second stage
XET1 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA second stage tail
XET2 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA second stage tail
XEPA x da et et sg13_hv_pmos w=6u l=0.5u ng=1 ; small gate to keep the preamp pole fast
XEPB ed db et et sg13_hv_pmos w=6u l=0.5u ng=1 ; matched to XEPA
XEMD ed ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; wide mirror keeps its drain near the inverter threshold
XEMX x ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; matched to XEMD

* output inverters
XN1 n1 x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1 n1 x VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2 OUT n1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; drives 8 fF
XP2 OUT n1 VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 ; twice XN2 for mobility
.ends
