zone_cmp block bench

* supplies, with the 200 kHz input tone from 2060 us
vsup vs tone {vdd}
vtone tone 0 sin(0 50m 200k 2060u)
rvin vs vin 50m
vsense vin vin_dut 0
vddl vddl 0 {vddl}

* bias as the bias block makes it
ibias biasp 0 5u
xbias biasp biasp vin vin sg13_hv_pmos w=6u l=2u ng=1
cbias biasp vin 0.2p

* output, a slow triangle over the range, then sweeps across each threshold with ripple, then a 1 V/us ramp
* across the ROOM trip with the ripple over
* Lower the sweeps by the ripple's mean, because the ripple source only adds.
* Keep a 10 ns top on the sawtooth, because ngspice drops the period when it equals rise plus fall.
.param ripple=100m
.param shift={0.505*ripple}
vramp ramp 0 pwl(0 0 20u 0 1020u 3.6 1040u 3.6 2040u 0 2060u 0
+ 2061u {0.45*vdd-shift} 2070u {0.45*vdd-shift} 2110u {0.55*vdd-shift} 2115u {0.55*vdd-shift} 2155u {0.45*vdd-shift}
+ 2160u {0.45*vdd-shift} 2161u {1.10*vdd-shift} 2170u {1.10*vdd-shift} 2210u {1.20*vdd-shift} 2215u {1.20*vdd-shift}
+ 2255u {1.10*vdd-shift} 2260u {1.10*vdd-shift} 2261u {0.45*vdd} 2265u {0.45*vdd} {2265u+0.3u*vdd} {0.75*vdd}
+ 2270u {0.75*vdd})
vripple vo ramp pulse(0 {ripple} 2060u 100n 890n 10n 1u 200)
rvout vo vout 10

* comparators and logic-pin loads
xdut vin_dut vout buck boost room vddl 0 biasp zone_cmp
cbuck buck 0 5f
cboost boost 0 5f
croom room 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(vout) v(buck) v(boost) v(room) v(vddl) i(vsense) i(vddl) i(vripple)
tran 10n 2270u 0 200n
let vh = v(vddl)[0] / 2
let ratio = v(vout) / v(vin)
echo "progress: transient done"

* find the thresholds on the slow triangle
let buck_rise = 0
let buck_fall = 9
let boost_rise = 9
let boost_fall = 0
let room_rise = 9
let room_fall = 0
meas tran buck_rise find ratio when v(buck)=$&vh fall=1 from=20u to=1020u
meas tran boost_rise find ratio when v(boost)=$&vh rise=1 from=20u to=1020u
meas tran boost_fall find ratio when v(boost)=$&vh fall=1 from=1040u to=2040u
meas tran buck_fall find ratio when v(buck)=$&vh rise=1 from=1040u to=2040u
meas tran room_rise find ratio when v(room)=$&vh fall=1 from=20u to=1020u
meas tran room_fall find ratio when v(room)=$&vh rise=1 from=1040u to=2040u
let buck_hyst_pct = 200 * (buck_rise - buck_fall) / (buck_rise + buck_fall)
let boost_hyst_pct = 200 * (boost_rise - boost_fall) / (boost_rise + boost_fall)
let room_hyst_pct = 200 * (room_rise - room_fall) / (room_rise + room_fall)

* ROOM on the fast ramp: the output beyond its slow trip when ROOM falls
let room_ramp = 9
meas tran room_ramp find ratio when v(room)=$&vh fall=1 from=2262u to=2270u
meas tran vin_ramp find v(vin) when v(room)=$&vh fall=1 from=2262u to=2270u
let room_lag_mv = 1000 * (room_ramp - room_rise) * vin_ramp

* check the outputs at both ends of the triangle
meas tran buck_at_zero find v(buck) at=15u
meas tran boost_at_zero find v(boost) at=15u
meas tran buck_at_top find v(buck) at=1035u
meas tran boost_at_top find v(boost) at=1035u
meas tran room_at_zero find v(room) at=15u
meas tran room_at_top find v(room) at=1035u

* count output edges in the ripple sweeps
let npts = length(time)
let later = time[1,npts-1]
let window_buck = (later gt 2062u) and (later lt 2160u)
let window_boost = (later gt 2162u) and (later lt 2260u)
let buck_high = v(buck) gt vh
let boost_high = v(boost) gt vh
let buck_step = (buck_high[1,npts-1] - buck_high[0,npts-2]) * window_buck
let boost_step = (boost_high[1,npts-1] - boost_high[0,npts-2]) * window_boost
let ripple_edges_buck = mean(abs(buck_step)) * length(buck_step)
let ripple_edges_boost = mean(abs(boost_step)) * length(boost_step)

* measure the applied ripple above the buck threshold
meas tran vout_top max v(vout) from=2111u to=2115u
meas tran vout_bottom min v(vout) from=2111u to=2115u
meas tran vin_top max v(vin) from=2111u to=2115u
meas tran vin_bottom min v(vin) from=2111u to=2115u
let ripple_vout = 1000 * (vout_top - vout_bottom)
let ripple_vin = 1000 * (vin_top - vin_bottom)

* measure quiescent current with the output at 0 V and 3.6 V
meas tran ivin_zero avg i(vsense) from=10u to=20u
meas tran iddl_zero avg i(vddl) from=10u to=20u
meas tran ivout_zero avg i(vripple) from=10u to=20u
meas tran ivin_top avg i(vsense) from=1030u to=1040u
meas tran iddl_top avg i(vddl) from=1030u to=1040u
meas tran ivout_top avg i(vripple) from=1030u to=1040u
let iq_zero = 1e6 * (abs(ivin_zero) + abs(iddl_zero) + abs(ivout_zero))
let iq_top = 1e6 * (abs(ivin_top) + abs(iddl_top) + abs(ivout_top))
let iq_vin = 1e6 * max(abs(ivin_zero), abs(ivin_top))
let iq_vddl = 1e6 * max(abs(iddl_zero), abs(iddl_top))
let iq_vout = 1e6 * abs(ivout_top)
let iq = max(iq_zero, iq_top)

echo "buck_at_zero_v = $&buck_at_zero"
echo "boost_at_zero_v = $&boost_at_zero"
echo "buck_at_top_v = $&buck_at_top"
echo "boost_at_top_v = $&boost_at_top"
echo "room_at_zero_v = $&room_at_zero"
echo "room_at_top_v = $&room_at_top"
echo "buck_rise_ratio = $&buck_rise"
echo "buck_fall_ratio = $&buck_fall"
echo "boost_rise_ratio = $&boost_rise"
echo "boost_fall_ratio = $&boost_fall"
echo "buck_hyst_pct = $&buck_hyst_pct"
echo "boost_hyst_pct = $&boost_hyst_pct"
echo "room_rise_ratio = $&room_rise"
echo "room_fall_ratio = $&room_fall"
echo "room_hyst_pct = $&room_hyst_pct"
echo "room_lag_mv = $&room_lag_mv"
echo "ripple_edges_buck = $&ripple_edges_buck"
echo "ripple_edges_boost = $&ripple_edges_boost"
echo "ripple_vout_mvpp = $&ripple_vout"
echo "ripple_vin_mvpp = $&ripple_vin"
echo "iq_vin_ua = $&iq_vin"
echo "iq_vddl_ua = $&iq_vddl"
echo "iq_vout_ua = $&iq_vout"
echo "iq_ua = $&iq"
.endc
.end
