Window comparators with the divider, both ranges, 0.8 to 3.3 V
.csparam half_vddl={vddl/2}
.csparam vin_cs={vdd}
.options method=gear reltol=1e-4

* supplies
Vsupply vsupply 0 {vdd}
Rsource vsupply VIN 50m
Vddl VDDL 0 {vddl}

* bias as in the top
Xbias VIN 0 BIASN BIASP bias

* range select at VIN level through 1 kOhm
Vheavy heavy_src 0 0
Vheavyb heavyb_src 0 {vdd}
Rheavy heavy_src HEAVY 1k
Rheavyb heavyb_src HEAVYB 1k

* reference at a quarter through 1 kOhm, output ramps from 100 mV below to 250 mV above it and back
Vref ref_src 0 0.3
Rref ref_src REF 1k
Vbase base 0 1.2
Vramp out_src base pwl(0 -0.1 1u -0.1 11u 0.25 21u -0.1)
Rout out_src VOUT 10m
Xdivider VOUT FB FBH VIN VDDL BIASP HEAVY HEAVYB 0 divider

* comparators loaded as in the top
Xlo REF FB LO VIN VDDL 0 BIASP win_cmp
Xhi FBH REF HI VIN VDDL 0 BIASP win_cmp
Clo LO 0 6f
Chi HI 0 12f

.control
set num_threads=1
save v(vout) v(ref) v(fb) v(fbh) v(lo) v(hi)
let vin = vin_cs
compose level_list values 0.8 1.2 3.3
let range_index = 0
while range_index < 2
  let level_index = 0
  while level_index < 3
    let level = level_list[level_index]
    let quarter = level / 4
    let heavy_v = vin * range_index
    let heavyb_v = vin * (1 - range_index)
    alter vbase dc = $&level
    alter vref dc = $&quarter
    alter vheavy dc = $&heavy_v
    alter vheavyb dc = $&heavyb_v
    * 5 ns steps on a ramp of 35 mV/us at the output: under 0.05 mV at FB between points, which meas interpolates
    tran 5n 21u

    * thresholds of LO and HI, averaged over both directions, against the output target
    let lo_up = 0
    let lo_down = 0
    let hi_up = 0
    let hi_down = 0
    meas tran lo_up find v(vout) when v(lo)=$&half_vddl fall=1 from=1u to=11u
    meas tran lo_down find v(vout) when v(lo)=$&half_vddl rise=1 from=11u to=21u
    meas tran hi_up find v(vout) when v(hi)=$&half_vddl rise=1 from=1u to=11u
    meas tran hi_down find v(vout) when v(hi)=$&half_vddl fall=1 from=11u to=21u
    let lo_in_up = 0
    let lo_in_down = 0
    let hi_in_up = 0
    let hi_in_down = 0
    let lo_input = v(ref) - v(fb)
    let hi_input = v(fbh) - v(ref)
    meas tran lo_in_up find lo_input when v(lo)=$&half_vddl fall=1 from=1u to=11u
    meas tran lo_in_down find lo_input when v(lo)=$&half_vddl rise=1 from=11u to=21u
    meas tran hi_in_up find hi_input when v(hi)=$&half_vddl rise=1 from=1u to=11u
    meas tran hi_in_down find hi_input when v(hi)=$&half_vddl fall=1 from=11u to=21u
    let lo_mv = 500 * (lo_up + lo_down) - 1000 * level
    let hi_mv = 500 * (hi_up + hi_down) - 1000 * level
    let height_mv = hi_mv - lo_mv
    set tag = 08
    if level_index = 1
      set tag = 12
    end
    if level_index = 2
      set tag = 33
    end
    if range_index = 0 & level_index = 1
      let lo_input_mv = 500 * (lo_in_up + lo_in_down)
      let hi_input_mv = 500 * (hi_in_up + hi_in_down)
      echo "lo_input_mv = $&lo_input_mv"
      echo "hi_input_mv = $&hi_input_mv"
    end
    if range_index = 0
      echo "lo_light_{$tag}_mv = $&lo_mv"
      echo "hi_light_{$tag}_mv = $&hi_mv"
      echo "height_light_{$tag}_mv = $&height_mv"
    else
      echo "lo_heavy_{$tag}_mv = $&lo_mv"
      echo "hi_heavy_{$tag}_mv = $&hi_mv"
      echo "height_heavy_{$tag}_mv = $&height_mv"
    end
    echo "window: range $&range_index at $&level V done"
    let level_index = level_index + 1
  end
  let range_index = range_index + 1
end
.endc
.end
