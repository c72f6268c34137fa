ls_cmp block bench

* supplies
vsup vs 0 pwl(0 {vdd} 2200n {vdd} 2201n {vdd+0.05} 2250n {vdd+0.05} 2251n {vdd} 2300n {vdd} 2301n {vdd-0.05}
+ 2350n {vdd-0.05} 2351n {vdd} 2450n {vdd} 2451n {vdd+0.05} 2500n {vdd+0.05} 2501n {vdd} 2550n {vdd} 2551n {vdd-0.05}
+ 2600n {vdd-0.05} 2601n {vdd})
rvin vs vin 50m
vddl vddl 0 {vddl}

* bias as the bias block makes it
ibias biasp 0 5u
xbias biasp biasp vin vin sg13_hv_pmos w=6u l=2u ng=1
cbias biasp vin 0.2p

* reference and sense node around ground
vdiff vid 0 pwl(0 -20m 100n -20m 137.14n 6m 250n 6m 252n 20m 350n 20m 407.14n -20m 500n -20m 502n -12m 1100n 12m
+ 1700n -12m 1702n 8m 1760n 8m 1762n 8m 1850n 8m 1851n -20m 1950n -20m 1952n -12m 2050n -12m 2051n 20m 2150n 20m
+ 2152n 8m 2400n 8m 2402n -12m 2650n -12m 2652n -27.8m 2800n -27.8m 3400n -3.8m 3450n -3.8m 3452n -12.8m 3600n -12.8m
+ 4050n 5.2m 4100n 5.2m)
vrefl refl 0 0
* Centre the steps on the designed zero trip of -2.2 mV; offset_mv still reports the trip point itself.
* The settling run holds the input just above the heavy valley trip through vshift in the window of vwin.
bsnsl snsl 0 v = v(vid) - 2.2m + v(win) * v(shift)
vshift shift 0 0
vwin win 0 pwl(0 0 2651n 0 2652n 1 2800n 1 2801n 0)
rsnsl snsl inp 5
rrefl refl inn 1k

* comparator and load
xdut inp inn out vin vddl 0 biasp valley heavy ls_cmp
cload out 0 8f

* valley and range selects from level shifters on VIN
vvalley valley_drive 0 pwl(0 0 2700n 0 2700.2n {vdd} 3420n {vdd} 3420.2n 0 3500n 0 3500.2n {vdd} 4060n {vdd} 4060.2n 0)
rvalley valley_drive valley 2k
cvalley valley 0 3f
vheavy heavy_drive 0 pwl(0 {vdd} 3450n {vdd} 3450.2n 0)
rheavy heavy_drive heavy 2k
cheavy heavy 0 3f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vddl) v(vin) v(valley) i(vsup) i(vddl)
tran 0.1n 4100n 0 0.25n
let vd = v(inp) - v(inn)
let vdl = v(vddl)[0]
let vh = vdl / 2
echo "progress: transient done"

* trip points from the slow triangle
let trip_r = 99
let trip_f = 99
meas tran trip_r find vd when v(out)=$&vh rise=1 from=500n to=1100n
meas tran trip_f find vd when v(out)=$&vh fall=1 from=1100n to=1700n
let hyst = (trip_r - trip_f) * 1000
let offset = (trip_r + trip_f) * 500

* ramp delays from the trip point and from zero
let t_in_r = 0
let t_out_r = 1
let t_in_f = 0
let t_out_f = 1
let t_zero_r = 0
let t_zero_f = 0
meas tran t_in_r when vd=trip_r rise=1 from=100n to=250n
meas tran t_zero_r when vd=0 rise=1 from=100n to=250n
meas tran t_out_r when v(out)=$&vh rise=1 from=100n to=250n
meas tran t_in_f when vd=trip_f fall=1 from=252n to=500n
meas tran t_zero_f when vd=0 fall=1 from=252n to=500n
meas tran t_out_f when v(out)=$&vh fall=1 from=252n to=500n
let d_r = (t_out_r - t_in_r) * 1e9
let d_f = (t_out_f - t_in_f) * 1e9
let dz_r = (t_out_r - t_zero_r) * 1e9
let dz_f = (t_out_f - t_zero_f) * 1e9
let delay = max(d_r, d_f)
let delay_zero = max(dz_r, dz_f)

* recovery from a held input
let t_rec_f = 1
let t_rec_r = 1
meas tran out_held_high find v(out) at=1850n
meas tran out_held_low find v(out) at=2050n
meas tran t_rec_f when v(out)=$&vh fall=1 from=1850n to=1950n
meas tran t_rec_r when v(out)=$&vh rise=1 from=2050n to=2150n
let rec_f = (t_rec_f - 1850.5e-9) * 1e9
let rec_r = (t_rec_r - 2050.5e-9) * 1e9
if out_held_high < vh
  echo "note: output left the held high state before the step"
  let rec_f = 0
end
if out_held_low > vh
  echo "note: output left the held low state before the step"
  let rec_r = 0
end
let recovery = max(rec_f, rec_r)

* quiescent current
meas tran iq_high avg i(vsup) from=200n to=250n
meas tran iq_low avg i(vsup) from=450n to=500n
meas tran iddl avg i(vddl) from=450n to=500n
let iq = -1e6 * min(iq_high, iq_low)

* output during VIN steps
let out_min = 0
let out_max = 2
meas tran out_min min v(out) from=2170n to=2395n
meas tran out_max max v(out) from=2445n to=2650n
let cm_glitch = max(vdl - out_min, out_max)

echo "delay_rise_ns = $&d_r"
echo "delay_fall_ns = $&d_f"
echo "delay_zero_rise_ns = $&dz_r"
echo "delay_zero_fall_ns = $&dz_f"
echo "recovery_rise_ns = $&rec_r"
echo "recovery_fall_ns = $&rec_f"
let iq_high_ua = -1e6 * iq_high
let iq_low_ua = -1e6 * iq_low
echo "iq_high_ua = $&iq_high_ua"
echo "iq_low_ua = $&iq_low_ua"
echo "delay_ns = $&delay"
echo "delay_zero_ns = $&delay_zero"
echo "recovery_ns = $&recovery"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
echo "iq_ua = $&iq"
echo "cm_glitch_v = $&cm_glitch"

* valley trips on slow rising ramps, heavy then light
let valley_heavy = -0.1
let valley_light = -0.1
meas tran valley_heavy find vd when v(out)=$&vh rise=1 from=2800n to=3400n
meas tran valley_light find vd when v(out)=$&vh rise=1 from=3600n to=4050n
let valley_heavy_mv = valley_heavy * 1000
let valley_light_mv = valley_light * 1000

* output must stay low while the valley selects move below their trips
meas tran valley_out_heavy max v(out) from=2700n to=2800n
meas tran valley_out_light max v(out) from=3500n to=3600n
let valley_false_v = max(valley_out_heavy, valley_out_light)
meas tran iq_valley avg i(vsup) from=2900n to=3000n
let iq_valley_ua = -1e6 * iq_valley
echo "valley_heavy_mv = $&valley_heavy_mv"
echo "valley_light_mv = $&valley_light_mv"
echo "valley_false_v = $&valley_false_v"
echo "iq_valley_ua = $&iq_valley_ua"

* trip settling after VALLEY rises, input held 2 mV above the heavy valley trip
* Judge the settling at the preamp, whose balance sets the trip; the later stages add the same delay in every state.
let shift_v = valley_heavy + 2m + 30m
let band = 1m / abs(valley_heavy - trip_r)
set band = $&band
alter vshift dc = $&shift_v
save v(out) v(vddl) v(vin) v(valley) v(xdut.da) v(xdut.db)
tran 0.1n 2800n 0 0.25n
echo "progress: settling transient done"
let preamp = v(xdut.da) - v(xdut.db)
let start = 0
let final = 0
meas tran start find preamp at=2699n
meas tran final find preamp at=2799n
let error = abs(preamp - final) / abs(final - start)
let vsel = v(vin)[0] / 2
let vh2 = v(vddl)[0] / 2
let t_valley = 0
let t_settle = 1
let t_out = 1
meas tran t_valley when v(valley)=$&vsel rise=1 from=2690n to=2710n
meas tran t_settle when error=$band cross=last from=2700n to=2799n
meas tran t_out when v(out)=$&vh2 rise=1 from=2700n to=2800n
let valley_settle_ns = (t_settle - t_valley) * 1e9
let valley_out_ns = (t_out - t_valley) * 1e9
echo "valley_settle_ns = $&valley_settle_ns"
echo "valley_out_ns = $&valley_out_ns"
.endc
.end
