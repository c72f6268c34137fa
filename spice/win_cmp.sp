* win_cmp output window comparator
.subckt win_cmp INP INN OUT VIN VDDL VSS BIAS

* tail current
XT1 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA tail
XT2 tail BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA tail

* input pair
* Tie the pair's n-well to its sources. On VIN the body effect moved the tail by a quarter of VIN,
* and the gates passed that to FB through the divider's 190 kOhm as 6.4% of a 200 kHz ripple.
XIA da INP tail tail sg13_hv_pmos w=128u l=1u ng=8 ; 128 um2 at 1 um for Id/gm 47 mV, well on the tail
XIB db INN tail tail sg13_hv_pmos w=128u l=1u ng=8 ; matched to XIA, in the same well

* preamp loads
RLA da VSS VSS rhigh w=1.5u l=140u b=0 ; 134 kOhm, drain near 0.65 V for a gain of 14, and 200 um2 for 0.2 mV of offset
RLB db VSS VSS rhigh w=1.5u l=140u b=0 ; matched to RLA

* second stage
XET1 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA second stage tail
XET2 et BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit devices, 10 uA second stage tail
XEPA x da et et sg13_hv_pmos w=8u l=1u ng=1 ; 8 um2, its offset counts behind the preamp gain of 14
XEPB ed db et et sg13_hv_pmos w=8u l=1u ng=1 ; matched to XEPA
XEMD ed ed VSS VSS sg13_hv_nmos w=8u l=2u ng=1 ; 16 um2 for matching, same W/L keeps its drain near the inverter threshold
XEMX x ed VSS VSS sg13_hv_nmos w=8u l=2u ng=1 ; matched to XEMD

* output inverters
XN1 n1 x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1 n1 x VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2 OUT n1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; drives 8 fF
XP2 OUT n1 VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 ; twice XN2 for mobility
.ends
