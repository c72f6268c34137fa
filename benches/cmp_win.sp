win_cmp block bench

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

* reference and divider tap
vdiff vid 0 pwl(0 -20m 100n -20m 137.14n 6m 250n 6m 252n 20m 350n 20m 387.14n -6m 500n -6m 1100n 6m 1700n -6m
+ 1702n 6m 1760n 6m 1762n 2m 1850n 2m 1851n -20m 1950n -20m 1952n -2m 2050n -2m 2051n 20m 2150n 20m 2152n 3m
+ 2400n 3m 2402n -3m 2650n -3m)
vref ref 0 0.3
bfb fb 0 v = 0.3 - v(vid)
rref ref inp 1k
rfb fb inn 1k

* comparator and load
xdut inp inn out vin vddl 0 biasp win_cmp
cload out 0 8f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vddl) i(vsup) i(vddl)
tran 0.1n 2650n 0 0.25n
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
echo "iq_high_ua = $&iq_high"
echo "iq_low_ua = $&iq_low"
echo "delay_ns = $&delay"
echo "delay_zero_ns = $&delay_zero"
echo "recovery_ns = $&recovery"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
echo "iq_ua = $&iq"
echo "cm_glitch_v = $&cm_glitch"
.endc
.end
