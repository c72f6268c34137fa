driver_g4p delay into its switch gate
* IN swings on VHI with 100 ps edges, as from the level shifter; OUT drives the
* gate capacitance of its switch, 13p as an ideal capacitor.

.param vhi=vdd

* supply, input and load
Vvhi VHI 0 {vhi}
Vin IN 0 pulse(0 {vhi} 5n 100p 100p 20n 40n)
Xdrv IN OUT VHI 0 driver_g4p
Cgate OUT 0 13p

.options method=gear reltol=1e-4
.control
set num_threads=1
save IN OUT VHI
echo "driving the G4P gate"
tran 10p 85n
let half = v(VHI)[0] / 2
let rise = 999e-9
let fall = 999e-9
meas tran rise trig v(IN) val=$&half rise=2 targ v(OUT) val=$&half rise=2
meas tran fall trig v(IN) val=$&half fall=2 targ v(OUT) val=$&half fall=2
let worst = rise * 1e9
if fall > rise
  let worst = fall * 1e9
end
echo "delay_ns = $&worst"
.endc
.end
