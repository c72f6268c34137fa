Window comparators with the divider
.csparam half_vddl={vddl/2}
.options method=gear reltol=1e-4

* supplies
Vsupply vsupply 0 {vdd}
Rsource vsupply VIN 50m
Vddl VDDL 0 {vddl}

* bias as in the top
Xbias VIN 0 BIASN BIASP bias

* reference at a quarter of 1.2 V through 1 kOhm
Vref ref_src 0 0.3
Rref ref_src REF 1k

* output ramps through the window and back, slowly against the divider pole
Vout out_src 0 pwl(0 1.15 1u 1.15 11u 1.40 21u 1.15)
Rout out_src VOUT 10m
Xdivider VOUT FB FBH 0 divider

* comparators loaded as in the top
Xlo REF FB LO VIN VDDL 0 BIASP win_cmp
Xhi FBH REF HI VIN VDDL 0 BIASP win_cmp
Clo LO 0 6f
Chi HI 0 12f

.control
set num_threads=1
save v(vout) v(ref) v(fb) v(fbh) v(lo) v(hi)
tran 1n 21u
echo "window: transient done"
let lo_input = v(ref) - v(fb)
let hi_input = v(fbh) - v(ref)

* edges of LO on the way up and down
let lo_up = 1
let lo_down = 1
let lo_vout_up = 0
let lo_vout_down = 0
meas tran lo_up find lo_input when v(lo)=$&half_vddl fall=1 from=1u to=11u
meas tran lo_down find lo_input when v(lo)=$&half_vddl rise=1 from=11u to=21u
meas tran lo_vout_up find v(vout) when v(lo)=$&half_vddl fall=1 from=1u to=11u
meas tran lo_vout_down find v(vout) when v(lo)=$&half_vddl rise=1 from=11u to=21u

* edges of HI on the way up and down
let hi_up = 1
let hi_down = 1
let hi_vout_up = 0
let hi_vout_down = 0
meas tran hi_up find hi_input when v(hi)=$&half_vddl rise=1 from=1u to=11u
meas tran hi_down find hi_input when v(hi)=$&half_vddl fall=1 from=11u to=21u
meas tran hi_vout_up find v(vout) when v(hi)=$&half_vddl rise=1 from=1u to=11u
meas tran hi_vout_down find v(vout) when v(hi)=$&half_vddl fall=1 from=11u to=21u

* offsets at the comparator inputs, and the thresholds referred to the output
let lo_input_mv = 500 * (lo_up + lo_down)
let hi_input_mv = 500 * (hi_up + hi_down)
let lo_output_mv = 500 * (lo_vout_up + lo_vout_down) - 1200
let hi_output_mv = 500 * (hi_vout_up + hi_vout_down) - 1200
echo "lo_input_mv = $&lo_input_mv"
echo "hi_input_mv = $&hi_input_mv"
echo "lo_output_mv = $&lo_output_mv"
echo "hi_output_mv = $&hi_output_mv"
.endc
.end
