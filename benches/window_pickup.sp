Input ripple at the window comparator inputs
.options method=gear reltol=1e-4

* supply with a unit AC ripple, bias as in the top
Vsupply vsupply 0 dc {vdd} ac 1
Rsource vsupply VIN 50m
Vddl VDDL 0 {vddl}
Xbias VIN 0 BIASN BIASP bias

* reference at a quarter of 1.2 V through 1 kOhm, output held
Vref ref_src 0 0.3
Rref ref_src REF 1k
Vout VOUT 0 1.2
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
ac lin 1 200k 200k
echo "window_pickup: ac done"

* ripple share at each input and across each comparator, at 200 kHz
let lo_input = v(ref) - v(fb)
let hi_input = v(fbh) - v(ref)
let fb_pct = 100 * vm(fb)
let ref_pct = 100 * vm(ref)
let lo_pct = 100 * vm(lo_input)
let hi_pct = 100 * vm(hi_input)
let tail_pct = 100 * vm(xlo.tail)
echo "fb_pickup_pct = $&fb_pct"
echo "ref_pickup_pct = $&ref_pct"
echo "lo_pickup_pct = $&lo_pct"
echo "hi_pickup_pct = $&hi_pct"
echo "tail_pickup_pct = $&tail_pct"
.endc
.end
