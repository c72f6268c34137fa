Feedback divider ratio and pole
.options method=gear reltol=1e-4

* output steps from 0.8 V to 3.3 V at 1 us, 1 ns edge through 1 ohm
VOUT outs 0 PWL(0 0.8 1u 0.8 1.001u 3.3)
ROUT outs vout 1
XDIV vout fb fbh VIN VDDL BIASP HEAVY HEAVYB 0 divider

* window comparators as in the top
Vsupply VIN 0 {vdd}
Vddl VDDL 0 {vddl}
Xbias VIN 0 BIASN BIASP bias
Vref ref_src 0 0.5
Rref ref_src REF 1k
* range select, light
Vheavy HEAVY 0 0
Vheavyb HEAVYB 0 {vdd}

Xlo REF fb LO VIN VDDL 0 BIASP win_cmp
Xhi fbh REF HI VIN VDDL 0 BIASP win_cmp
Clo LO 0 6f
Chi HI 0 12f

.control
set num_threads=1
save v(vout) v(fb) v(fbh)
tran 0.5n 2u
echo "divider: transient done"

* ratios at both ends of the output range
meas tran fb_low avg v(fb) from=0.8u to=0.99u
meas tran fbh_low avg v(fbh) from=0.8u to=0.99u
meas tran fb_high avg v(fb) from=1.8u to=2u
meas tran fbh_high avg v(fbh) from=1.8u to=2u
let fb_ratio_low = fb_low/0.8
let fbh_ratio_low = fbh_low/0.8
let fb_ratio_high = fb_high/3.3
let fbh_ratio_high = fbh_high/3.3
echo "fb_ratio_low = $&fb_ratio_low"
echo "fbh_ratio_low = $&fbh_ratio_low"
echo "fb_ratio_high = $&fb_ratio_high"
echo "fbh_ratio_high = $&fbh_ratio_high"

* time constant of FB from its 63 percent point
let fb63 = fb_low + 0.632*(fb_high - fb_low)
meas tran t63 when v(fb)=$&fb63 rise=1
let fb_tau_ns = (t63 - 1.0005u)*1e9
echo "fb_tau_ns = $&fb_tau_ns"

* settling error after the step
meas tran fb_5n find v(fb) at=1.006u
meas tran fb_50n find v(fb) at=1.051u
let fb_error_5ns_pct = (fb_5n/fb_high - 1)*100
let fb_error_50ns_pct = (fb_50n/fb_high - 1)*100
echo "fb_error_5ns_pct = $&fb_error_5ns_pct"
echo "fb_error_50ns_pct = $&fb_error_50ns_pct"
.endc
.end
