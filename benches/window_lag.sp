FB lag behind the output with the window comparators
.options method=gear reltol=1e-4

* supplies and bias as in the top
Vsupply VIN 0 {vdd}
Vddl VDDL 0 {vddl}
Xbias VIN 0 BIASN BIASP bias

* reference at a quarter of 3.0 V through 1 kOhm
Vref ref_src 0 0.75
Rref ref_src REF 1k

* output ramps at 0.1 V/us, the slope of 10 mA on 100 nF, then steps 50 mV in 100 ns like a pulse
Vout out_src 0 pwl(0 3.02 2u 3.02 2.5u 2.97 4u 2.97 4.5u 3.02 6u 3.02 6.1u 2.97 8u 2.97 8.1u 3.02 10u 3.02)
Rout out_src VOUT 10m
Xdivider VOUT FB FBH VIN VDDL BIASP HEAVY HEAVYB 0 divider

* comparators loaded as in the top
* range select, light
Vheavy HEAVY 0 0
Vheavyb HEAVYB 0 {vdd}

Xlo REF FB LO VIN VDDL 0 BIASP win_cmp
Xhi FBH REF HI VIN VDDL 0 BIASP win_cmp
Clo LO 0 6f
Chi HI 0 12f

.control
set num_threads=1
save v(vout) v(fb) v(fbh) v(lo) v(hi)
tran 0.2n 10u
echo "window_lag: transient done"

* divider ratio from the settled ends
meas tran fb_high find v(fb) at=1.9u
meas tran fb_low find v(fb) at=3.9u
let ratio = (fb_high - fb_low) / 0.05

* lag halfway down and halfway up each ramp, from FB referred to the output
meas tran fb_down find v(fb) at=2.25u
meas tran fb_up find v(fb) at=4.25u
let lag_down_ns = ((fb_down - fb_low) / ratio - 0.025) / 0.1 * 1000
let lag_up_ns = (0.025 - (fb_up - fb_low) / ratio) / 0.1 * 1000

* error after the 50 mV step up, and overshoot, referred to the output
meas tran fb_max max v(fb) from=8.1u to=10u
meas tran fb_end find v(fb) at=9.9u
meas tran fb_150n find v(fb) at=8.25u
let overshoot_mv = (fb_max - fb_end) / ratio * 1000
let error_150ns_mv = (fb_150n - fb_end) / ratio * 1000

echo "ratio = $&ratio"
echo "lag_down_ns = $&lag_down_ns"
echo "lag_up_ns = $&lag_up_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "error_150ns_mv = $&error_150ns_mv"
.endc
.end
