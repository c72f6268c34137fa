* hs_cmp high-side current comparator
.subckt hs_cmp INP INN OUT ZERO VIN VDDL VSS BIAS

* tail current
XT1 tail BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit devices, 20 uA tail
XT2 tail BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit devices, 20 uA tail
XT3 tail BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit devices, 20 uA tail
XT4 tail BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit devices, 20 uA tail

* input pair
XIA fa INP tail VSS sg13_hv_nmos w=192u l=1u ng=16 ; 0.7 mV sigma of its own; wider, not longer, to keep gm
XIB fb INN tail VSS sg13_hv_nmos w=192u l=1u ng=16 ; matched to XIA

* fold bias
XBN vcp BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit sink for the fold bias
RBC vbp vcp VSS rhigh w=0.5u l=20u b=0 ; drops about 0.3 V so the fold sources keep headroom
XBP vbp vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit diode for the PMOS mirrors

* fold sources
XSA1 fa vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSA2 fa vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSA3 fa vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSA4 fa vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSB1 fb vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSB2 fb vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSB3 fb vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves
XSB4 fb vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 20 uA per side, above the full tail so the fold never starves

* fold cascodes
XCA da vcp fa VIN sg13_hv_pmos w=8u l=0.5u ng=1 ; short and wide, its gm offsets the drain capacitance of the wide pair
XCB db vcp fb VIN sg13_hv_pmos w=8u l=0.5u ng=1 ; matched to XCA

* preamp loads
RLA da VSS VSS rhigh w=1u l=41.7u b=0 ; 65 kOhm at twice the width and length, half the mismatch of a 0.5 um strip
RLB db VSS VSS rhigh w=1u l=41.7u b=0 ; matched to RLA

* second stage
XET1 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 30 uA second stage tail
XET2 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 30 uA second stage tail
XET3 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 30 uA second stage tail
XET4 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 30 uA second stage tail
XET5 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; 30 uA second stage tail
XET6 et vbp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; sixth unit, 30 uA, holds the delay with the wider pair
XEPA x da et et sg13_hv_pmos w=6u l=0.5u ng=1 ; small gate to keep the preamp pole fast
XEPB ed db et et sg13_hv_pmos w=6u l=0.5u ng=1 ; matched to XEPA
XEMD ed ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; wide mirror keeps its drain near the inverter threshold
XEMX x ed VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; matched to XEMD

* hysteresis current
XH1 h1 BIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; four units in series give about a quarter unit
XH2 h2 BIAS h1 VSS sg13_hv_nmos w=2u l=2u ng=1 ; stacked unit
XH3 h3 BIAS h2 VSS sg13_hv_nmos w=2u l=2u ng=1 ; stacked unit
XH4 hp BIAS h3 VSS sg13_hv_nmos w=2u l=2u ng=1 ; stacked unit
XHP1 hp hp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; four diodes for a 1:12 copy
XHP2 hp hp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; four diodes for a 1:12 copy
XHP3 hp hp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; four diodes for a 1:12 copy
XHP4 hp hp VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; four diodes for a 1:12 copy
XHM hn hp VIN VIN sg13_hv_pmos w=2u l=2u ng=1 ; one third of a unit, sets about 2 mV of hysteresis
XHN hn hn VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; unit diode for the hysteresis sink
XHS ht hn VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; matched to XHN
XHA da OUT ht VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; small switch, only sub-microamp current
XHB db n1 ht VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; matched to XHA

* Pull the preamp early while ZERO selects the zero reference, so that DisL ends near zero
* current despite the loop delay
XZS1 zs1 BIAS VSS VSS sg13_hv_nmos w=2.3u l=2u ng=1 ; three stacked, 15% wider than a unit for the gm of the wide pair, about 6 mV early at tt
XZS2 zs2 BIAS zs1 VSS sg13_hv_nmos w=2.3u l=2u ng=1 ; stacked, as XZS1
XZS3 zs BIAS zs2 VSS sg13_hv_nmos w=2.3u l=2u ng=1 ; stacked, as XZS1
XZA da ZERO zs VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; switch only, gate at VIN level

* output inverters
XN1 n1 x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1 n1 x VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2 OUT n1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; drives 8 fF
XP2 OUT n1 VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 ; twice XN2 for mobility
.ends
