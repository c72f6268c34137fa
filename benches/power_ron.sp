power stage on-resistance
* Each switch carries 50 mA at its converter operating point: 2.8 V gate drive,
* VOUT 1.2 V for M4N and M4P, VMAX at VIN.

.param vin=2.8
.param itest=50m

* supplies and gates
Vvin VIN 0 {vin}
Vvmax VMAX 0 {vin}
Vg1 G1 0 0
Vg2 G2 0 {vin}
Vg3 G3 0 {vin}
Vg4n G4N 0 {vin}
Vg4p G4P 0 0
Vg5 G5 0 {vin}
Vout VOUT 0 1.2

* M1 and M2 in turn on LX1, M3 and M4 on LX2
Xstage VIN 0 LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
Ilx1 LX1 0 0
Ilx2 LX2 0 0
Vreph REPH 0 {vin-0.05}
Vrepl REPL 0 0.05

.control
set num_threads=1
* M1 sources the test current into LX1 with M2 off
alter Vg2 dc=0
alter Ilx1 dc=50m
op
let r = (2.8 - v(LX1)) / 50m
set ron1 = "$&r"
let r = (v(LX1) - v(SNSH)) * 1000
set snsh = "$&r"
let r = 0.05 / abs(i(Vreph))
set rep1 = "$&r"

* M2 sinks the test current from LX1 with M1 off
alter Vg1 dc=2.8
alter Vg2 dc=2.8
alter Ilx1 dc=-50m
op
let r = v(LX1) / 50m
set ron2 = "$&r"
let r = (v(SNSL) - v(LX1)) * 1000
set snsl = "$&r"
let r = 0.05 / abs(i(Vrepl))
set rep2 = "$&r"

* M3 sinks the test current from LX2 with M4 off
alter Ilx1 dc=0
alter Vg4n dc=0
alter Vg4p dc=2.8
alter Ilx2 dc=-50m
op
let r = v(LX2) / 50m
set ron3 = "$&r"

* M4N and M4P carry the test current from LX2 into VOUT
alter Vg3 dc=0
alter Vg4n dc=2.8
alter Vg4p dc=0
alter Ilx2 dc=-50m
op
let r = (v(LX2) - 1.2) / 50m
set ron4 = "$&r"

* M5 returns the test current from LX2 into VIN
alter Vg4n dc=0
alter Vg4p dc=2.8
alter Vg5 dc=0
op
let r = (v(LX2) - 2.8) / 50m
set ron5 = "$&r"

* report
let ron1 = $ron1
let ron2 = $ron2
let ratio1 = $rep1 / ron1
let ratio2 = $rep2 / ron2
echo "ron_m1 = $ron1"
echo "ron_m2 = $ron2"
echo "ron_m3 = $ron3"
echo "ron_m4 = $ron4"
echo "ron_m5 = $ron5"
echo "replica_ratio_m1 = $&ratio1"
echo "replica_ratio_m2 = $&ratio2"
echo "sense_offset_snsh_mv = $snsh"
echo "sense_offset_snsl_mv = $snsl"
.endc
.end
