power stage M1 on-resistance
* M1 alone sources 50 mA from VIN into LX1 with its gate at ground; every other
* switch is held off and the replica and sense nodes sit on their rails.

.param vin=vdd

* supplies and gates
Vvin VIN 0 {vin}
Vvmax VMAX 0 {vin}
Vout VOUT 0 1.2
Vg1 G1 0 0
Vg2 G2 0 0
Vg3 G3 0 0
Vg4n G4N 0 0
Vg4p G4P 0 {vin}
Vg5 G5 0 {vin}
Vreph REPH 0 {vin-0.05}
Vrepl REPL 0 0.05

* block and test current
Xstage VIN 0 LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
Ilx1 LX1 0 50m
Rlx2 LX2 0 1meg

* The extracted stage has a transistor for every finger, about 18,000 of them,
* so the sparse solver is KLU.
.options klu
.control
set num_threads=1
echo "measuring M1 at 50 mA"
op
let ron = (v(VIN) - v(LX1)) / 50m
let replica = 0.05 / abs(i(Vreph)) / ron
echo "ron_m1_ohm = $&ron"
echo "replica_ratio_m1 = $&replica"
.endc
.end
