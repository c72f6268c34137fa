* VMAX selector
.subckt vmax_sel VIN VOUT VMAX PGND

* bias current from VIN
XRB VIN BIAS PGND rhigh w=0.5u l=200u b=20                    $ 14 MOhm, 0.16 uA into the mirror at tt
XNB1 BIAS BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ mirror unit, 80 nA
XNB2 BIAS BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ mirror unit, 80 nA

* common-gate comparator, VIN side diode
XPA GATE GATE VIN VIN sg13_hv_pmos w=10u l=1u ng=2           $ weak inversion for a small hysteresis, well at its own source
XPB SENSE GATE VOUT VOUT sg13_hv_pmos w=10u l=1u ng=2        $ matched to XPA, well at its own source
XNA1 GATE BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ three units in the diode branch
XNA2 GATE BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ three units in the diode branch
XNA3 GATE BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ three units in the diode branch
XNS1 SENSE BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1        $ two units, VOUT must fall below VIN to release
XNS2 SENSE BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1        $ two units, VOUT must fall below VIN to release

* hysteresis, two more units while VIN is selected
XNH1 HYST BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ VOUT must pass VIN to take over
XNH2 HYST BIAS PGND PGND sg13_hv_nmos w=1u l=4u ng=1         $ VOUT must pass VIN to take over
XNHS SENSE SENSEB HYST PGND sg13_hv_nmos w=1u l=0.45u ng=1   $ switch only

* select logic on VMAX
XI1P SENSEB SENSE VMAX VMAX sg13_hv_pmos w=1u l=0.45u ng=1   $ minimum load on the slow sense node
XI1N SENSEB SENSE PGND PGND sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum load on the slow sense node
XI2P SEL SENSEB VMAX VMAX sg13_hv_pmos w=4u l=0.45u ng=1     $ drives both gate chains
XI2N SEL SENSEB PGND PGND sg13_hv_nmos w=2u l=0.45u ng=1     $ drives both gate chains

* gate of the VIN switch, high while VOUT is above
XI3P SELB SEL VMAX VMAX sg13_hv_pmos w=16u l=0.45u ng=4      $ taper 4
XI3N SELB SEL PGND PGND sg13_hv_nmos w=6u l=0.45u ng=2       $ taper 4
XI4P GIN SELB VMAX VMAX sg13_hv_pmos w=100u l=0.45u ng=20    $ 65 ohm into the switch gate, tens of ns at a crossing
XI4N GIN SELB PGND PGND sg13_hv_nmos w=40u l=0.45u ng=8      $ 65 ohm into the switch gate, tens of ns at a crossing

* gate of the VOUT switch, low while VOUT is above
XI5P OUTA SEL VMAX VMAX sg13_hv_pmos w=4u l=0.45u ng=1       $ taper 3
XI5N OUTA SEL PGND PGND sg13_hv_nmos w=2u l=0.45u ng=1       $ taper 3
XI6P OUTB OUTA VMAX VMAX sg13_hv_pmos w=24u l=0.45u ng=4     $ taper 6
XI6N OUTB OUTA PGND PGND sg13_hv_nmos w=10u l=0.45u ng=2     $ taper 6
XI7P GOUT OUTB VMAX VMAX sg13_hv_pmos w=100u l=0.45u ng=20   $ 65 ohm into the switch gate, tens of ns at a crossing
XI7N GOUT OUTB PGND PGND sg13_hv_nmos w=40u l=0.45u ng=8     $ 65 ohm into the switch gate, tens of ns at a crossing

* switches, wells at VMAX
XSIN VMAX GIN VIN VMAX sg13_hv_pmos w=8000u l=0.45u ng=1600   $ 0.9 ohm at 2.5 V drive, ss_cold
XSOUT VMAX GOUT VOUT VMAX sg13_hv_pmos w=8000u l=0.45u ng=1600 $ 0.9 ohm at 2.5 V drive, ss_cold

* hold capacitance, 14 plates of 70 um by 70 um
XC1 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC2 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC3 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC4 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC5 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC6 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC7 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC8 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC9 VMAX PGND cap_cmim w=70u l=70u                            $ 7.3 pF a plate, 103 pF in all
XC10 VMAX PGND cap_cmim w=70u l=70u                           $ 7.3 pF a plate, 103 pF in all
XC11 VMAX PGND cap_cmim w=70u l=70u                           $ 7.3 pF a plate, 103 pF in all
XC12 VMAX PGND cap_cmim w=70u l=70u                           $ 7.3 pF a plate, 103 pF in all
XC13 VMAX PGND cap_cmim w=70u l=70u                           $ 7.3 pF a plate, 103 pF in all
XC14 VMAX PGND cap_cmim w=70u l=70u                           $ 7.3 pF a plate, 103 pF in all

.ends vmax_sel
