Peak-current trip of limit_ref with hs_cmp
.param vin_v={vdd}
.options method=gear reltol=1e-4
.csparam half_vddl={vddl/2}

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
Xlimit VIN IREF REPH REPL SELH 0 HEAVY REFH REFL 0 0 limit_ref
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

* coil current ramps at the ChgL slope, 1.27 A/us, light then heavy
Iramp LX1 0 pwl(0 0 1u 0 1.2u 0.254 1.25u 0 4u 0 4.2u 0.254 4.25u 0)

.control
set num_threads=1
save i(iramp) v(hsc)
tran 0.1n 4.3u 0 0.5n
meas tran t_light when v(hsc)=$&half_vddl rise=1 from=1u to=1.25u
meas tran t_heavy when v(hsc)=$&half_vddl rise=1 from=4u to=4.25u
let trip_light_ma = 1e3*1.27e6*(t_light - 1u)
let trip_heavy_ma = 1e3*1.27e6*(t_heavy - 4u)
echo "trip_light_ma = $&trip_light_ma"
echo "trip_heavy_ma = $&trip_heavy_ma"
.endc
.end
