power stage forced off
* OFF is held at VIN for the whole run. The requests first sit at IN=INB=0 with
* VDDL absent, then VDDL comes up and every request asks for its switch on.

.param vin=vdd
.param vl=vddl

* supplies, VMAX above VIN as at 3.3 V out
Vvin VIN 0 {vin}
Vvmax VMAX 0 3.3
Vout VOUT 0 3.3
Vvddl VDDL 0 pwl(0 0 200n 0 220n {vl})
Voff OFF 0 {vin}
Vreq IN 0 pwl(0 0 300n 0 300.1n {vl})
Vreqb INB 0 0

* power stage with resistive loads
Xstage VIN 0 LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
Rlx1 LX1 0 10
Rlx2 LX2 0 10
Vreph REPH 0 {vin}
Vrepl REPL 0 0

* level shifters and drivers, PMOS switches take OUTB
XL1 IN INB OFF L1 L1B VDDL VIN 0 level_shift
XL2 IN INB OFF L2 L2B VDDL VIN 0 level_shift
XL3 IN INB OFF L3 L3B VDDL VIN 0 level_shift
XL4N IN INB OFF L4N L4NB VDDL VMAX 0 level_shift
XL4P IN INB OFF L4P L4PB VDDL VMAX 0 level_shift
XL5 IN INB OFF L5 L5B VDDL VMAX 0 level_shift
XD1 L1B G1 VIN 0 driver_g1
XD2 L2 G2 VIN 0 driver_g2
XD3 L3 G3 VIN 0 driver_g3
XD4N L4N G4N VMAX 0 driver_g4n
XD4P L4PB G4P VMAX 0 driver_g4p
XD5 L5B G5 VMAX 0 driver_g5

.options method=gear reltol=1e-4
.control
set num_threads=1
save VIN G1 G2 G3 G4N G4P G5 L1 L1B L4N L4NB LX1 LX2 i(Vvin) i(Vvmax) i(Vvddl)
tran 0.1n 500n

* NMOS gates and OUT must stay low, PMOS gates and OUTB high
let lowest = 9
let highest = -9
foreach node G2 G3 G4N L1 L4N
  meas tran peak max v($node) from=10n to=500n
  let highest = (highest + peak + abs(highest - peak)) / 2
end
foreach node G1 L1B
  meas tran dip min v($node) from=10n to=500n
  let dip = dip - v(VIN)[0]
  let lowest = (lowest + dip - abs(lowest - dip)) / 2
end
foreach node G4P G5 L4NB
  meas tran dip min v($node) from=10n to=500n
  let dip = dip - 3.3
  let lowest = (lowest + dip - abs(lowest - dip)) / 2
end

* supply current with VDDL absent and with every request high
meas tran iabsent avg i(Vvin) from=100n to=200n
meas tran irequest avg i(Vvin) from=400n to=500n
meas tran imax avg i(Vvmax) from=400n to=500n
meas tran iddl avg i(Vvddl) from=400n to=500n
let iq = -(irequest + imax + iddl) * 1e6
let ia = -iabsent * 1e6
echo "off_on_level_max_v = $&highest"
echo "off_off_level_min_v = $&lowest"
echo "off_current_absent_ua = $&ia"
echo "off_current_request_ua = $&iq"
.endc
.end
