* Converter board around varirail

* Give the input supply a tone in series, off unless a deck sets tone_amplitude. Set it after the
* include of this file, because the later .param wins.
.param tone_amplitude=0 tone_frequency=200k

* Power-up times, each a default that a deck can set after the include of this file
.param vin_start=0 t_vddl=1.6u t_logic=2u t_preset=0.5u t_release=2.5u

* input supply ramps up through its source impedance, board capacitor with ESR
Vsupply vsupply 0 pwl(0 {vin_start} 0.5u {vin_v})
Vtone vtone vsupply sin(0 {tone_amplitude} {tone_frequency})
Rsource vtone vboard 50m
Rboard_esr vboard cboard_top 10m
Cboard cboard_top 0 4.7u
Vin_meter vboard VIN 0

* Ramp the logic rail once the input, the preset and the divider have settled, so that por resets
* the state machine; the board capacitor takes VIN about 1.5 us to settle.
Vddl_src vddl_src 0 pwl(0 0 {t_vddl} 0 {t_vddl+0.2u} {vddl})
Vddl_meter vddl_src VDDL 0

* reference at one quarter through 1 kOhm
Rref ref_src REF 1k

* logic pins rise once the logic rail is up, through 1 kOhm, with the 1 ns edge of a logic output:
* a 100 ns ramp holds the level shifters of HEAVY and EN half-switched for tens of ns and stopped
* the ss_cold transient there with "timestep too small" (doc/design_notes.md, "Run time")
Vheavy heavy_src 0 pwl(0 0 {t_logic-1n} 0 {t_logic} {heavy*vddl})
Ven en_src 0 pwl(0 0 {t_logic-1n} 0 {t_logic} {en*vddl})
Rheavy heavy_src HEAVY 1k
Ren en_src EN 1k

* coil and output capacitor, off chip
Lcoil LX1 coil_mid 2.2u ic=0
Rcoil coil_mid LX2 2.07
Rout_esr VOUT cout_top 10m
Cout cout_top 0 100n
Iload VOUT 0 {iload}

* Preset the output from the board until t_release, so that every run starts from all nodes at zero
* and the converter takes over a charged output. Ramp the preset well before por releases the
* machine, because the divider takes about 0.4 us to settle and an early HI would start CtoL.
Vpreset preset_src 0 pwl(0 0 {t_preset} 0 {t_preset+0.3u} {vout_start})
Vpreset_ctl preset_ctl 0 pwl(0 1 {t_release} 1 {t_release+10n} 0)
Spreset preset_src VOUT preset_ctl 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.include spice/varirail.sp
XDUT VIN 0 0 VDDL LX1 LX2 VOUT REF HEAVY EN varirail

* state machine in Icarus, an unknown output driven low until por has reset it
.model afsm_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/afsm_cosim"] delay=10p
.model afsm_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p
.model afsm_dac dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=100p t_fall=100p

* A 10 GOhm shunt on every node gives floating switch nodes and switched-off mirrors a DC path,
* so the operating point converges at ss_cold; it adds well under 1 uA in all. Allow 400 Newton
* iterations a time point and a 10 pS gmin, because the knee of the 2000-unit Schottky clamps stops the
* transient with "timestep too small"; they carry many runs through it, but not every one.
.options method=gear reltol=1e-3 abstol=1e-10 gmin=1e-11 vntol=1e-5 itl4=400 xtrtol=7 rshunt=1e10
