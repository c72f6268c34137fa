* Varirail top
.subckt varirail VIN PGND VSS VDDL LX1 LX2 VOUT REF HEAVY EN

* bias, references and supply interlock
Xbias VIN VSS BIASN BIASP bias
Xiref VIN VSS IREF DBIAS iref
Xpor VIN VDDL BIASN OFF RST VSS por
Xdivider VOUT FB FBH VIN VDDL BIASP HEAVY_H HEAVY_HB VSS divider
Xlimit VIN IREF REPH REPL SELH_H SELL_H HEAVY_H REFH REFL VSS SELVH_H limit_ref

* comparators
Xhs REFH SNSH HSC SELH_HB VIN VDDL VSS BIASN hs_cmp
Xls SNSL REFL LSC VIN VDDL VSS BIASP SELV_H HEAVY_H ls_cmp
Xlo REF FB LO VIN VDDL VSS BIASP win_cmp
Xhi FBH REF HI VIN VDDL VSS BIASP win_cmp
Xzone VIN VOUT BUCK BOOST ROOM VDDL VSS BIASP zone_cmp

* delay lines
Xdead DREQ DACK VDDL VSS DBIAS delay_line load_um=1.25
Xblank BREQ BACK VDDL VSS DBIAS delay_line load_um=9.45

* gate acknowledges for blanking
Xack1 G1 ACK1 ACK1_UNUSED VDDL VSS gate_ack
Xack2 G2 ACK2_UNUSED ACK2 VDDL VSS gate_ack

* Load each afsm input with the Liberty capacitance of the pins it drives
Crst RST VSS 3f
Cen EN VSS 9f
Clo LO VSS 6f
Chi HI VSS 12f
Chsc HSC VSS 5f
Clsc LSC VSS 12f
Cack1 ACK1 VSS 4f
Cack2 ACK2 VSS 3f
Cdack DACK VSS 9f
Cback BACK VSS 11f
Cbuck BUCK VSS 3f
Cboost BOOST VSS 5f
Croom ROOM VSS 3f

* state machine in Icarus, mapped to sg13g2_stdcell
Aadc [RST EN LO HI HSC LSC ACK1 ACK2 DACK BACK BUCK BOOST ROOM]
+ [d_rst d_en d_lo d_hi d_hsc d_lsc d_ack1 d_ack2 d_dack d_back d_buck d_boost d_room] afsm_adc
Aafsm [d_rst d_en d_lo d_hi d_hsc d_lsc d_ack1 d_ack2 d_dack d_back d_buck d_boost d_room]
+ [d_on1 d_on2 d_on3 d_on4 d_on5 d_selh d_sell d_selv d_selvh d_dreq d_breq d_damp d_disl d_ctol d_ltov d_ltoc d_chgl d_idle]
+ afsm_model
Adac [d_on1 d_on2 d_on3 d_on4 d_on5 d_selh d_sell d_selv d_selvh d_dreq d_breq d_damp]
+ [ON1_R ON2_R ON3_R ON4_R ON5_R SELH_R SELL_R SELV_R SELVH_R DREQ_R BREQ_R DAMP_R] afsm_dac
Astate [d_disl d_ctol d_ltov d_ltoc d_chgl d_idle] [ST_DISL ST_CTOL ST_LTOV ST_LTOC ST_CHGL ST_IDLE] afsm_dac

* output buffers of the logic, kit cells
Xbon1 ON1 ON1_R VDDL VSS sg13g2_buf_2
Xion1 ON1B ON1_R VDDL VSS sg13g2_inv_2
Xbon2 ON2 ON2_R VDDL VSS sg13g2_buf_2
Xion2 ON2B ON2_R VDDL VSS sg13g2_inv_2
Xbon3 ON3 ON3_R VDDL VSS sg13g2_buf_2
Xion3 ON3B ON3_R VDDL VSS sg13g2_inv_2
Xbon4 ON4 ON4_R VDDL VSS sg13g2_buf_4
Xion4 ON4B ON4_R VDDL VSS sg13g2_inv_4
Xbon5 ON5 ON5_R VDDL VSS sg13g2_buf_2
Xion5 ON5B ON5_R VDDL VSS sg13g2_inv_2
Xbselh SELH SELH_R VDDL VSS sg13g2_buf_1
Xiselh SELHB SELH_R VDDL VSS sg13g2_inv_1
Xbsell SELL SELL_R VDDL VSS sg13g2_buf_1
Xisell SELLB SELL_R VDDL VSS sg13g2_inv_1
Xbselv SELV SELV_R VDDL VSS sg13g2_buf_1
Xiselv SELVB SELV_R VDDL VSS sg13g2_inv_1
Xbselvh SELVH SELVH_R VDDL VSS sg13g2_buf_1
Xiselvh SELVHB SELVH_R VDDL VSS sg13g2_inv_1
Xbdreq DREQ DREQ_R VDDL VSS sg13g2_buf_2
Xbbreq BREQ BREQ_R VDDL VSS sg13g2_buf_2
Xbdamp DAMP DAMP_R VDDL VSS sg13g2_buf_1
Xidamp DAMPB DAMP_R VDDL VSS sg13g2_inv_1
Xiheavy HEAVYB HEAVY VDDL VSS sg13g2_inv_1

* level shifters, forced off by por
Xlsg1 ON1 ON1B OFF LS1 LS1B VDDL VIN VSS level_shift
Xlsg2 ON2 ON2B OFF LS2 LS2B VDDL VIN VSS level_shift
Xlsg3 ON3 ON3B OFF LS3 LS3B VDDL VIN VSS level_shift
Xlsg4n ON4 ON4B OFF LS4N LS4NB VDDL VMAX VSS level_shift
Xlsg4p ON4 ON4B OFF LS4P LS4PB VDDL VMAX VSS level_shift
Xlsg5 ON5 ON5B OFF LS5 LS5B VDDL VMAX VSS level_shift
* SELH is high in the Idle that the machine starts in, so its shifter also takes it on the inverted side: a
* shifter whose forced-off state differs from the machine's reset state flips as its tail comes up with the
* slow enable, and the latch crosses its metastable point slowly; that stopped the transient at the release
Xlsselh SELHB SELH OFF SELH_HB SELH_H VDDL VIN VSS level_shift
Xlssell SELL SELLB OFF SELL_H SELL_HB VDDL VIN VSS level_shift
Xlsselv SELV SELVB OFF SELV_H SELV_HB VDDL VIN VSS level_shift
Xlsselvh SELVH SELVHB OFF SELVH_H SELVH_HB VDDL VIN VSS level_shift
Xlsheavy HEAVY HEAVYB OFF HEAVY_H HEAVY_HB VDDL VIN VSS level_shift
* The damper's shifter takes DAMP on its inverted side, so that its forced-off state (OUTB high) closes the damper
* while por holds OFF: the coil and both switching nodes otherwise float with every switch off until the
* machine's first Idle, an undamped LC that stopped transients at the VDDL ramp with "timestep too small"
Xlsdamp DAMPB DAMP OFF DAMP_HB DAMP_H VDDL VMAX VSS level_shift

* gate drivers, PMOS switches take the inverted output
Xdrv1 LS1B G1 VIN VSS driver_g1
Xdrv2 LS2 G2 VIN VSS driver_g2
Xdrv3 LS3 G3 VIN VSS driver_g3
Xdrv4n LS4N G4N VMAX VSS driver_g4n
Xdrv4p LS4PB G4P VMAX VSS driver_g4p
Xdrv5 LS5B G5 VMAX VSS driver_g5

* power stage and switching-node clamps
Xvmax VIN VOUT VMAX PGND vmax_sel
Xclamp VIN PGND LX1 LX2 VMAX lx_clamp
Xdamper LX1 LX2 DAMP_H VMAX VSS lx_damper
Xpower VIN PGND LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
.ends varirail
