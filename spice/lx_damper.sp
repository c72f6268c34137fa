* Idle damper across the coil
.subckt lx_damper LX1 LX2 ON VMAX VSS

* Skew the gate drive so that the switches close slowly and open fast. The Idle entry request comes at the end of
* the dead time, while the outgoing gates are still falling, and the slow edges keep the damper off until they are
* below threshold.
XIBP GP ON VMAX VMAX sg13_hv_pmos w=24u l=0.45u ng=6         $ fast GP rise, opens the PMOS switches and closes the holds
XIBN GP ON VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1            $ weak, GP falls in about 1 ns
XIDP GN GP VMAX VMAX sg13_hv_pmos w=3u l=0.45u ng=1          $ weak, GN rises in about 1 ns after GP
XIDN GN GP VSS VSS sg13_hv_nmos w=18u l=0.45u ng=4           $ fast GN fall, opens the NMOS switches

* LX1 switch
XNA LX1 GN MIDA VSS sg13_hv_nmos w=120u l=0.45u ng=24        $ 15 Ohm at 0.4 V common mode, carries the low half
XPA LX1 GP MIDA VMAX sg13_hv_pmos w=240u l=0.45u ng=48       $ 25 Ohm at 2.9 V, where XNA has about 0.1 V of drive

* Size the series resistor to the ring. The 33.9 MHz Idle ring of the extracted core gives 10.0 pF with the
* 2.2 uH coil, so sqrt(L/C) is 470 Ohm.
XR MIDA MIDB VSS rppd w=2u l=2.9u                             $ 410 Ohm, 470 Ohm with the switches at 1.2 V, so Q is near 1

* LX2 switch
XNB LX2 GN MIDB VSS sg13_hv_nmos w=120u l=0.45u ng=24        $ mirror of XNA
XPB LX2 GP MIDB VMAX sg13_hv_pmos w=240u l=0.45u ng=48       $ mirror of XPA

* follower taps
XR1 VMAX TAPN VSS rhigh w=0.5u l=100u b=23                    $ 7.1 MOhm, 0.14 uA from VMAX at 2.8 V for the string
XR2 TAPN TAPP VSS rhigh w=0.5u l=100u b=13                    $ 4.2 MOhm, taps 0.22 VMAX apart, well short of two thresholds
XR3 TAPP VSS VSS rhigh w=0.5u l=100u b=23                     $ matched to XR1, so the taps straddle VMAX/2
XCN TAPN VSS cap_cmim w=13u l=13u                             $ 0.25 pF, keeps the tap still when HALF kicks the follower gate
XCP TAPP VSS cap_cmim w=13u l=13u                             $ 0.25 pF, the same for the other tap

* Buffer the taps with a push-pull follower that idles with both devices off. HALF may wander within about
* 0.9 V to 1.8 V at 2.8 V, which the switches tolerate, and any pull beyond that meets a follower that conducts.
XFN VMAX TAPN HALF VSS sg13_hv_nmos w=8u l=0.45u ng=2         $ sources HALF against the subthreshold pull of XNA and XNB while LX sits below ground
XFP VSS TAPP HALF HALF sg13_hv_pmos w=8u l=0.45u ng=2         $ sinks HALF when it rises, well at its own source
XCH HALF VSS cap_cmim w=26u l=26u                             $ 1 pF, takes the charge of the middle at each turn-off

* off-state hold of the middle
XHA MIDA GP HALF VSS sg13_hv_nmos w=4u l=0.45u ng=1           $ sinks the subthreshold current of XPA while LX1 sits a clamp drop above VMAX
XHB MIDB GP HALF VSS sg13_hv_nmos w=4u l=0.45u ng=1           $ the same for XPB and LX2

.ends lx_damper
