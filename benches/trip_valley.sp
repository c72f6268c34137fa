Valley trip of limit_ref with hs_cmp
.param vin_v={vdd}
.options method=gear reltol=1e-4
.csparam half_vddl={vddl/2}
.csparam half_vin={vdd/2}

* supply through the board network
Vsupply vsupply 0 {vin_v}
Rsource vsupply vboard 50m
Cboard vboard cboard_esr 4.7u
Rboard_esr cboard_esr 0 10m
Vin_meter vboard VIN 0
Vddl VDDL 0 {vddl}

* references and comparator
Xbias VIN 0 BIASN BIASP bias
Xiref VIN 0 IREF DBIAS iref
Xlimit VIN IREF REPH REPL SELH 0 HEAVY REFH REFL 0 SELV limit_ref
Xhs REFH SNSH HSC 0 VIN VDDL 0 BIASN hs_cmp
Chsc HSC 0 5f

* M1 on, every other switch off, VOUT held at 1.2 V
Vgate_on g_on 0 0
Vgate_hi g_hi 0 {vin_v}
Vout VOUT 0 1.2
Xpower VIN 0 LX1 LX2 VOUT VIN g_on g_on g_on g_on g_hi g_hi SNSH SNSL REPH REPL power_stage
Rlx2 LX2 0 1k

* select lines through 1 kOhm, light range first
Vselh selh_src 0 {vin_v}
Rselh selh_src SELH 1k
Vheavy heavy_src 0 pwl(0 0 3u 0 3.01u {vin_v})
Rheavy heavy_src HEAVY 1k

* valley select from a level shifter, high over each valley
Vselv selv_src 0 pwl(0 0 1.6u 0 1.6002u {vin_v} 2u {vin_v} 2.0002u 0 4.7u 0 4.7002u {vin_v} 5.2u {vin_v} 5.2002u 0)
Rselv selv_src SELV 1k
Cselv SELV 0 3f

* Coil current per range: a ChgL ramp through the peak trip, then a valley run. The valley run rises to
* 50 mA (light) or 150 mA (heavy), holds while SELV rises, then falls at the boost LtoC slope of -0.5 A/us.
Iramp LX1 0 pwl(0 0 1u 0 1.2u 0.254 1.25u 0 1.5u 0 1.54u 0.05 1.8u 0.05 1.9u 0
+ 4u 0 4.2u 0.254 4.25u 0 4.5u 0 4.6u 0.15 4.9u 0.15 5.2u 0)

.control
set num_threads=1
save i(iramp) v(hsc) v(refh) v(vin) v(selv)
tran 0.1n 5.3u 0 0.5n
echo "trip_valley: transient done"

* peak trips with SELV low, as the trip bench
meas tran t_light when v(hsc)=$&half_vddl rise=1 from=1u to=1.25u
meas tran t_heavy when v(hsc)=$&half_vddl rise=1 from=4u to=4.25u
let peak_light_ma = 1e3*1.27e6*(t_light - 1u)
let peak_heavy_ma = 1e3*1.27e6*(t_heavy - 4u)
echo "peak_light_ma = $&peak_light_ma"
echo "peak_heavy_ma = $&peak_heavy_ma"

* valley trips on the falling ramp
let t_valley_light = 0
let t_valley_heavy = 0
meas tran t_valley_light when v(hsc)=$&half_vddl fall=1 from=1.8u to=1.9u
meas tran t_valley_heavy when v(hsc)=$&half_vddl fall=1 from=4.9u to=5.2u
let valley_light_ma = 1e3*(0.05 - 0.5e6*(t_valley_light - 1.8u))
let valley_heavy_ma = 1e3*(0.15 - 0.5e6*(t_valley_heavy - 4.9u))
let valley_light_pct = 100*valley_light_ma/peak_light_ma
let valley_heavy_pct = 100*valley_heavy_ma/peak_heavy_ma
echo "valley_light_ma = $&valley_light_ma"
echo "valley_heavy_ma = $&valley_heavy_ma"
echo "valley_light_pct = $&valley_light_pct"
echo "valley_heavy_pct = $&valley_heavy_pct"

* REFH settling within 0.5 mV after SELV rises, current held
let drop = v(vin) - v(refh)
meas tran ts_light when v(selv)=$&half_vin rise=1 from=1.5u to=1.7u
meas tran ts_heavy when v(selv)=$&half_vin rise=1 from=4.6u to=4.8u
meas tran final_light avg drop from=1.75u to=1.8u
meas tran final_heavy avg drop from=4.85u to=4.9u
let error_light = abs(drop - final_light)
let error_heavy = abs(drop - final_heavy)
let te_light = 1
let te_heavy = 1
meas tran te_light when error_light=0.5m cross=last from=1.6u to=1.8u
meas tran te_heavy when error_heavy=0.5m cross=last from=4.7u to=4.9u
let settle_light_ns = 1e9*(te_light - ts_light)
let settle_heavy_ns = 1e9*(te_heavy - ts_heavy)
let valley_settle_ns = settle_light_ns
if settle_heavy_ns > settle_light_ns
  let valley_settle_ns = settle_heavy_ns
end
echo "settle_light_ns = $&settle_light_ns"
echo "settle_heavy_ns = $&settle_heavy_ns"
echo "valley_settle_ns = $&valley_settle_ns"
meas tran peak_drop_heavy avg drop from=4.6u to=4.7u
let step_heavy_mv = 1e3*(peak_drop_heavy - final_heavy)
echo "step_heavy_mv = $&step_heavy_mv"
.endc
.end
