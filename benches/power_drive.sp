power stage drive path
* Each switch is pulsed on for 20 ns in its own slot through level_shift and its
* driver. LX1 and LX2 hang on 10 ohm to mid-rail so the gates see Miller charge.

.param vin=vdd
.param vl=vddl
.param slot=40n
.param width=20n

* supplies, one per driver for the charge count
Vvin VIN 0 {vin}
Vvmax VMAX 0 {vin}
Vvddl VDDL 0 {vl}
Vout VOUT 0 1.2
Voff OFF 0 0
Vs1 SUP1 0 {vin}
Vs2 SUP2 0 {vin}
Vs3 SUP3 0 {vin}
Vs4n SUP4N 0 {vin}
Vs4p SUP4P 0 {vin}
Vs5 SUP5 0 {vin}

* power stage with resistive loads
Xstage VIN 0 LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
Rlx1 LX1 MID 10
Rlx2 LX2 MID 10
Vmid MID 0 {vin/2}
Rreph REPH 0 100k
Rrepl REPL VIN 100k

* one request a switch, 100 ps edges as from a standard cell
Vin1 IN1 0 pulse(0 {vl} {1*slot} 100p 100p {width} 1)
Vin2 IN2 0 pulse(0 {vl} {2*slot} 100p 100p {width} 1)
Vin3 IN3 0 pulse(0 {vl} {3*slot} 100p 100p {width} 1)
Vin4n IN4N 0 pulse(0 {vl} {4*slot} 100p 100p {width} 1)
Vin4p IN4P 0 pulse(0 {vl} {5*slot} 100p 100p {width} 1)
Vin5 IN5 0 pulse(0 {vl} {6*slot} 100p 100p {width} 1)
Vib1 INB1 0 pulse({vl} 0 {1*slot} 100p 100p {width} 1)
Vib2 INB2 0 pulse({vl} 0 {2*slot} 100p 100p {width} 1)
Vib3 INB3 0 pulse({vl} 0 {3*slot} 100p 100p {width} 1)
Vib4n INB4N 0 pulse({vl} 0 {4*slot} 100p 100p {width} 1)
Vib4p INB4P 0 pulse({vl} 0 {5*slot} 100p 100p {width} 1)
Vib5 INB5 0 pulse({vl} 0 {6*slot} 100p 100p {width} 1)

* level shifters and drivers, PMOS switches take OUTB
XL1 IN1 INB1 OFF L1 L1B VDDL SUP1 0 level_shift
XL2 IN2 INB2 OFF L2 L2B VDDL SUP2 0 level_shift
XL3 IN3 INB3 OFF L3 L3B VDDL SUP3 0 level_shift
XL4N IN4N INB4N OFF L4N L4NB VDDL SUP4N 0 level_shift
XL4P IN4P INB4P OFF L4P L4PB VDDL SUP4P 0 level_shift
XL5 IN5 INB5 OFF L5 L5B VDDL SUP5 0 level_shift
XD1 L1B G1 SUP1 0 driver_g1
XD2 L2 G2 SUP2 0 driver_g2
XD3 L3 G3 SUP3 0 driver_g3
XD4N L4N G4N SUP4N 0 driver_g4n
XD4P L4PB G4P SUP4P 0 driver_g4p
XD5 L5B G5 SUP5 0 driver_g5

.options method=gear reltol=1e-4
.control
set num_threads=1
save VIN VDDL IN1 IN2 IN3 IN4N IN4P IN5 G1 G2 G3 G4N G4P G5 L1B L2 i(Vs1) i(Vs2) i(Vs3) i(Vs4n) i(Vs4p) i(Vs5)
tran 20p 270n
let hl = v(VDDL)[0]/2
let hh = v(VIN)[0]/2
let lo = v(VIN)[0]*0.1
let hi = v(VIN)[0]*0.9

* delays, edges and charge a switch; a failed measurement keeps 999

* M1
let don_m1 = 999e-9
let doff_m1 = 999e-9
let ton_m1 = 999e-9
let toff_m1 = 999e-9
let q_m1 = 999e-9
meas tran don_m1 trig v(IN1) val=$&hl rise=1 targ v(G1) val=$&hh fall=1
meas tran doff_m1 trig v(IN1) val=$&hl fall=1 targ v(G1) val=$&hh rise=1
meas tran ton_m1 trig v(G1) val=$&hi fall=1 targ v(G1) val=$&lo fall=1
meas tran toff_m1 trig v(G1) val=$&lo rise=1 targ v(G1) val=$&hi rise=1
meas tran q_m1 integ i(Vs1) from=35n to=70n

* M2
let don_m2 = 999e-9
let doff_m2 = 999e-9
let ton_m2 = 999e-9
let toff_m2 = 999e-9
let q_m2 = 999e-9
meas tran don_m2 trig v(IN2) val=$&hl rise=1 targ v(G2) val=$&hh rise=1
meas tran doff_m2 trig v(IN2) val=$&hl fall=1 targ v(G2) val=$&hh fall=1
meas tran ton_m2 trig v(G2) val=$&lo rise=1 targ v(G2) val=$&hi rise=1
meas tran toff_m2 trig v(G2) val=$&hi fall=1 targ v(G2) val=$&lo fall=1
meas tran q_m2 integ i(Vs2) from=75n to=110n

* M3
let don_m3 = 999e-9
let doff_m3 = 999e-9
let ton_m3 = 999e-9
let toff_m3 = 999e-9
let q_m3 = 999e-9
meas tran don_m3 trig v(IN3) val=$&hl rise=1 targ v(G3) val=$&hh rise=1
meas tran doff_m3 trig v(IN3) val=$&hl fall=1 targ v(G3) val=$&hh fall=1
meas tran ton_m3 trig v(G3) val=$&lo rise=1 targ v(G3) val=$&hi rise=1
meas tran toff_m3 trig v(G3) val=$&hi fall=1 targ v(G3) val=$&lo fall=1
meas tran q_m3 integ i(Vs3) from=115n to=150n

* M4N
let don_m4n = 999e-9
let doff_m4n = 999e-9
let ton_m4n = 999e-9
let toff_m4n = 999e-9
let q_m4n = 999e-9
meas tran don_m4n trig v(IN4N) val=$&hl rise=1 targ v(G4N) val=$&hh rise=1
meas tran doff_m4n trig v(IN4N) val=$&hl fall=1 targ v(G4N) val=$&hh fall=1
meas tran ton_m4n trig v(G4N) val=$&lo rise=1 targ v(G4N) val=$&hi rise=1
meas tran toff_m4n trig v(G4N) val=$&hi fall=1 targ v(G4N) val=$&lo fall=1
meas tran q_m4n integ i(Vs4n) from=155n to=190n

* M4P
let don_m4p = 999e-9
let doff_m4p = 999e-9
let ton_m4p = 999e-9
let toff_m4p = 999e-9
let q_m4p = 999e-9
meas tran don_m4p trig v(IN4P) val=$&hl rise=1 targ v(G4P) val=$&hh fall=1
meas tran doff_m4p trig v(IN4P) val=$&hl fall=1 targ v(G4P) val=$&hh rise=1
meas tran ton_m4p trig v(G4P) val=$&hi fall=1 targ v(G4P) val=$&lo fall=1
meas tran toff_m4p trig v(G4P) val=$&lo rise=1 targ v(G4P) val=$&hi rise=1
meas tran q_m4p integ i(Vs4p) from=195n to=230n

* M5
let don_m5 = 999e-9
let doff_m5 = 999e-9
let ton_m5 = 999e-9
let toff_m5 = 999e-9
let q_m5 = 999e-9
meas tran don_m5 trig v(IN5) val=$&hl rise=1 targ v(G5) val=$&hh fall=1
meas tran doff_m5 trig v(IN5) val=$&hl fall=1 targ v(G5) val=$&hh rise=1
meas tran ton_m5 trig v(G5) val=$&hi fall=1 targ v(G5) val=$&lo fall=1
meas tran toff_m5 trig v(G5) val=$&lo rise=1 targ v(G5) val=$&hi rise=1
meas tran q_m5 integ i(Vs5) from=235n to=270n

* level shifter alone, OUT on the M2 path and OUTB on the M1 path
let ls_out_rise = 999e-9
let ls_out_fall = 999e-9
let ls_outb_fall = 999e-9
let ls_outb_rise = 999e-9
meas tran ls_out_rise trig v(IN2) val=$&hl rise=1 targ v(L2) val=$&hh rise=1
meas tran ls_out_fall trig v(IN2) val=$&hl fall=1 targ v(L2) val=$&hh fall=1
meas tran ls_outb_fall trig v(IN1) val=$&hl rise=1 targ v(L1B) val=$&hh fall=1
meas tran ls_outb_rise trig v(IN1) val=$&hl fall=1 targ v(L1B) val=$&hh rise=1

* report
let r1 = ls_out_rise*1e9
let r2 = ls_out_fall*1e9
let r3 = ls_outb_fall*1e9
let r4 = ls_outb_rise*1e9
echo "ls_delay_out_rise_ns = $&r1"
echo "ls_delay_out_fall_ns = $&r2"
echo "ls_delay_outb_fall_ns = $&r3"
echo "ls_delay_outb_rise_ns = $&r4"
let r1 = don_m1*1e9
let r2 = doff_m1*1e9
let r3 = ton_m1*1e9
let r4 = toff_m1*1e9
let r5 = -q_m1*1e9
echo "delay_on_ns_m1 = $&r1"
echo "delay_off_ns_m1 = $&r2"
echo "edge_on_ns_m1 = $&r3"
echo "edge_off_ns_m1 = $&r4"
echo "qg_nc_m1 = $&r5"
let r1 = don_m2*1e9
let r2 = doff_m2*1e9
let r3 = ton_m2*1e9
let r4 = toff_m2*1e9
let r5 = -q_m2*1e9
echo "delay_on_ns_m2 = $&r1"
echo "delay_off_ns_m2 = $&r2"
echo "edge_on_ns_m2 = $&r3"
echo "edge_off_ns_m2 = $&r4"
echo "qg_nc_m2 = $&r5"
let r1 = don_m3*1e9
let r2 = doff_m3*1e9
let r3 = ton_m3*1e9
let r4 = toff_m3*1e9
let r5 = -q_m3*1e9
echo "delay_on_ns_m3 = $&r1"
echo "delay_off_ns_m3 = $&r2"
echo "edge_on_ns_m3 = $&r3"
echo "edge_off_ns_m3 = $&r4"
echo "qg_nc_m3 = $&r5"
let r1 = don_m4n*1e9
let r2 = doff_m4n*1e9
let r3 = ton_m4n*1e9
let r4 = toff_m4n*1e9
let r5 = -q_m4n*1e9
echo "delay_on_ns_m4n = $&r1"
echo "delay_off_ns_m4n = $&r2"
echo "edge_on_ns_m4n = $&r3"
echo "edge_off_ns_m4n = $&r4"
echo "qg_nc_m4n = $&r5"
let r1 = don_m4p*1e9
let r2 = doff_m4p*1e9
let r3 = ton_m4p*1e9
let r4 = toff_m4p*1e9
let r5 = -q_m4p*1e9
echo "delay_on_ns_m4p = $&r1"
echo "delay_off_ns_m4p = $&r2"
echo "edge_on_ns_m4p = $&r3"
echo "edge_off_ns_m4p = $&r4"
echo "qg_nc_m4p = $&r5"
let r1 = don_m5*1e9
let r2 = doff_m5*1e9
let r3 = ton_m5*1e9
let r4 = toff_m5*1e9
let r5 = -q_m5*1e9
echo "delay_on_ns_m5 = $&r1"
echo "delay_off_ns_m5 = $&r2"
echo "edge_on_ns_m5 = $&r3"
echo "edge_off_ns_m5 = $&r4"
echo "qg_nc_m5 = $&r5"
.endc
.end
