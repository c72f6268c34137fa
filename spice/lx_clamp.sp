* Switching-node clamp
.subckt lx_clamp VIN PGND LX1 LX2 VMAX

* Build each diode from the junction of the kit's schottky_nbl1 (dmain_mod and its reverse-leakage diode drev_mod)
* with the kit cell's series resistance and stray capacitance, for 2000 units. The cell's substrate network
* (parasitic PNP, substrate diode and its 6 ps RC) stopped every converter transient with "timestep too small";
* with anode and substrate both at PGND, or the substrate diode reverse biased, it carries well under 1 uA.

* input node, 2000 units each: 0.45 V at 140 mA and 27 C, twice the units gain 0.03 V and double the leakage
RL1 PGND L1 0.68 tc1=2.975e-3 tc2=4.630e-6       $ 1360 ohm over 2000 units
DL1 L1 LX1 dmain_mod area=600                    $ 2000 units of 1 um by 0.3 um
DRL1 LX1 L1 drev_mod area=600                    $ reverse leakage of the same units
CL1 PGND LX1 1.748p                              $ stray of 2000 units
RH1 LX1 H1 0.68 tc1=2.975e-3 tc2=4.630e-6        $ reverse limit of CtoL into VIN
DH1 H1 VIN dmain_mod area=600                    $ 2000 units
DRH1 VIN H1 drev_mod area=600                    $ reverse leakage
CH1 LX1 VIN 1.748p                               $ stray

* output node
RL2 PGND L2 0.68 tc1=2.975e-3 tc2=4.630e-6       $ reverse limit of CtoL, keeps the drains of M3 and M4N off the substrate
DL2 L2 LX2 dmain_mod area=600                    $ 2000 units
DRL2 LX2 L2 drev_mod area=600                    $ reverse leakage
CL2 PGND LX2 1.748p                              $ stray
RH2 LX2 H2 0.68 tc1=2.975e-3 tc2=4.630e-6        $ peak of ChgL at every LtoC edge
DH2 H2 VMAX dmain_mod area=600                   $ 2000 units
DRH2 VMAX H2 drev_mod area=600                   $ reverse leakage
CH2 LX2 VMAX 1.748p                              $ stray

.ends lx_clamp
