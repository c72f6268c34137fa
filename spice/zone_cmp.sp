* zone_cmp output against input zone comparators
.subckt zone_cmp VIN VOUT BUCK BOOST ROOM VDDL VSS BIAS

* input divider
XRI1 VIN vi VSS rhigh w=1u l=2540.4u b=0 ; 6 MOhm string, 0.5 uA at 3.0 V
XRI2 vi VSS VSS rhigh w=1u l=1693.6u b=0 ; tap at 0.4 VIN keeps the tails in saturation at 2.5 V
* Filter the input tap as fast as the output taps. A 2.5 us filter here lagged VIN at power-up long enough to
* give the boost zone at 3.0 V out from 2.8 V in for several us, and a direct LtoC there cannot reach its valley.
XCI vi VSS cap_cmim w=19.5u l=19.5u ; 0.56 pF on 1.44 MOhm, 0.8 us

* buck divider
* This tap lags an output that rises at 1 V/us by about 0.65 V, so ROOM below, not BUCK, ends the buck zone on a
* fast rise.
XRB1 VOUT ob VSS rhigh w=1u l=494.2u b=0 ; 3.6 MOhm string, 1 uA at 3.6 V
XRB2 ob hb VSS rhigh w=1u l=1793.9u b=0 ; tap 0.784 with the switch on, rising trip 0.51 VIN
XRB3 hb VSS VSS rhigh w=1u l=340.5u b=0 ; tap 0.812 with the switch off, falling trip 0.4925 VIN
XSB hb nb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 0.7 kOhm at 1.1 V gate and -20 C, small against 126 kOhm
XCB ob VSS cap_cmim w=28.5u l=28.5u ; 1.2 pF on 0.54 MOhm, 0.65 us against the switching ripple

* boost divider
XRS1 VOUT os VSS rhigh w=1u l=1669.6u b=0 ; 3.6 MOhm string, 1 uA at 3.6 V
XRS2 os hs VSS rhigh w=1u l=870.4u b=0 ; tap 0.3427 with the switch on, rising trip 1.167 VIN
XRS3 hs VSS VSS rhigh w=1u l=41.0u b=0 ; tap 0.3531 with the switch off, falling trip 1.133 VIN
XSS hs ns VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 0.7 kOhm at 1.1 V gate and -20 C, small against 58 kOhm
XCS os VSS cap_cmim w=23u l=23u ; 0.8 pF on 0.84 MOhm, 0.8 us against the switching ripple

* headroom divider
* Leave this tap unfiltered, so that ROOM falls within tens of ns on an output rising at 1 V/us. Its 3 percent
* hysteresis holds against noise, not against switching ripple, which is harmless here since the machine only
* acts on ROOM while BUCK is also high.
XRR1 VOUT or VSS rhigh w=1u l=401.6u b=0 ; 1.8 MOhm string, 2 uA at 3.6 V, 0.4 MOhm at the tap
XRR2 or hr VSS rhigh w=1u l=803.2u b=0 ; tap 2/3 with the switch on, rising trip 0.6 VIN
XRR3 hr VSS VSS rhigh w=1u l=65.3u b=0 ; tap 0.684 with the switch off, falling trip 0.585 VIN
XSR hr nr VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 0.7 kOhm, small against 92 kOhm

* buck comparator
* Put the mirror diode on the output-tap side. With the output near 0 V the tail follows that gate down,
* so only the mirror can hold the gain node low there.
XTB tb BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit device, 5 uA tail
XIAB db ob tb tb sg13_hv_pmos w=20u l=2u ng=2 ; 40 um2 for about 2 mV of offset, well on the tail
XIBB xb vi tb tb sg13_hv_pmos w=20u l=2u ng=2 ; matched to XIAB
XMDB db db VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; long mirror, low gm keeps its offset small at the input
XMXB xb db VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; matched to XMDB

* buck output inverters
* The gain node rests at the tail, above VDDL, so the first PMOS is held off when it is high.
XN1B nb xb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1B nb xb VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2B mb nb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; one more stage for the buck polarity
XP2B mb nb VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; twice XN2B for mobility
XN3B BUCK mb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; drives 5 fF
XP3B BUCK mb VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; twice XN3B for mobility

* boost comparator
XTS ts BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit device, 5 uA tail
XIAS ds os ts ts sg13_hv_pmos w=20u l=2u ng=2 ; 40 um2 for about 2 mV of offset, well on the tail
XIBS xs vi ts ts sg13_hv_pmos w=20u l=2u ng=2 ; matched to XIAS
XMDS ds ds VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; long mirror, low gm keeps its offset small at the input
XMXS xs ds VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; matched to XMDS

* boost output inverters
XN1S ns xs VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1S ns xs VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2S BOOST ns VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; drives 5 fF
XP2S BOOST ns VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; twice XN2S for mobility

* headroom comparator
XTR tr BIAS VIN VIN sg13_hv_pmos w=6u l=2u ng=1 ; unit device, 5 uA tail
XIAR dr or tr tr sg13_hv_pmos w=10u l=1u ng=1 ; 10 um2, a quarter of the zone pairs' gate load on the tap
XIBR xr vi tr tr sg13_hv_pmos w=10u l=1u ng=1 ; matched to XIAR
XMDR dr dr VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; long mirror, low gm keeps its offset small at the input
XMXR xr dr VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; matched to XMDR

* headroom output inverters
XN1R nr xr VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ; small first inverter loads the gain node lightly
XP1R nr xr VDDL VDDL sg13_hv_pmos w=2.4u l=0.45u ng=1 ; wide so the threshold sits near VDDL/2
XN2R mr nr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; one more stage for the polarity of ROOM
XP2R mr nr VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; twice XN2R for mobility
XN3R ROOM mr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; drives 3 fF
XP3R ROOM mr VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1 ; twice XN3R for mobility
.ends zone_cmp
