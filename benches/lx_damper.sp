Idle damper resistance, off-state stress, delay and leakage

.param vin=vdd
.param vl=vddl
.param lx_low=-0.5
.param lx_high={vin+0.5}
.param vmax_high={max(vin, 3.0)}
.param step=0.1
.csparam test_step={step}

* supplies
Vvmax VMAX 0 {vin}
Vvmaxh VMAXH 0 {vmax_high}
Vvddl VDDL 0 {vl}
Voff OFF 0 0

* on-resistance at three common modes, the damper held on
Xcm04 A04 B04 VMAX VMAX 0 lx_damper
Va04 A04 0 {0.4+step/2}
Vb04 B04 0 {0.4-step/2}
Xcm12 A12 B12 VMAX VMAX 0 lx_damper
Va12 A12 0 {1.2+step/2}
Vb12 B12 0 {1.2-step/2}

* A common mode near 2.9 V comes with about 3.0 V out, so VMAX is at least that.
Xcm29 A29 B29 VMAXH VMAXH 0 lx_damper
Va29 A29 0 {2.9+step/2}
Vb29 B29 0 {2.9-step/2}

* ON from the level shifter of the top
Vdamp DAMP 0 pwl(0 0 20n 0 20.1n {vl} 100n {vl} 100.1n 0 400n 0 400.1n {vl} 480n {vl} 480.1n 0)
Vdampb DAMPB 0 pwl(0 {vl} 20n {vl} 20.1n 0 100n 0 100.1n {vl} 400n {vl} 400.1n 0 480n 0 480.1n {vl})
Xshift DAMP DAMPB OFF ON ONB VDDL VMAX 0 level_shift

* Drive LX1 and LX2 through 10 Ohm with edges of about 10 V/ns: an Idle with the damper on, ChgL, the ChgL to LtoC
* dead time (LX2 minus LX1 at +4 V at 3.0 V in), LtoC, the CtoL to DisL dead time (-4 V), and a second Idle. Last,
* both nodes leave an Idle straight for +4 V. Each dead time lasts 3 ns, twice the longest dead delay.
Vlx1 S1 0 pwl(0 1.2 110n 1.2 110.3n {vin} 200n {vin} 200.35n {lx_low} 203n {lx_low} 203.1n 0
+ 300n 0 300.4n {lx_high} 303n {lx_high} 303.3n 1.2 500n 1.2 500.2n {lx_low} 503n {lx_low} 503.2n 1.2)
Vlx2 S2 0 pwl(0 1.2 110n 1.2 110.2n 0 200n 0 200.35n {lx_high} 203n {lx_high} 203.3n 1.2
+ 300n 1.2 300.2n {lx_low} 303n {lx_low} 303.2n 1.2 500n 1.2 500.4n {lx_high} 503n {lx_high} 503.4n 1.2)
Rlx1 S1 LX1 10
Rlx2 S2 LX2 10
Xstress LX1 LX2 ON VMAX 0 lx_damper

* leakage at rest, off, both nodes at the Idle common mode
Vleak VMAX LVMAX 0
Xleak L1 L2 0 LVMAX 0 lx_damper
Vl1 L1 0 1.2
Vl2 L2 0 1.2

.options method=gear reltol=1e-4
.control
set num_threads=1
save ON LX1 LX2 VMAX xstress.mida xstress.midb xstress.half xstress.gp xstress.gn
+ A04 B04 xcm04.mida xcm04.midb i(Va04) A12 B12 xcm12.mida xcm12.midb i(Va12) A29 B29 xcm29.mida xcm29.midb i(Va29)
+ i(Vleak)
tran 10p 600n

* defaults that fail
let ron_cm04_ohm = 999
let ron_cm12_ohm = 999
let ron_cm29_ohm = 999
let r_total_ohm = 999
let vds_pos_v = 9
let vds_neg_v = 9
let vds_max_v = 9
let delay_on_ns = 99
let delay_off_ns = 99
let leak_ua = 999

* switch resistance, both switches in series
echo "measuring on-resistance"
let quiet = (time ge 10n) and (time le 90n)
let span = mean(quiet)
let ron04 = (v(A04) - v(xcm04.mida) + v(xcm04.midb) - v(B04)) / (-i(Va04))
let ron12 = (v(A12) - v(xcm12.mida) + v(xcm12.midb) - v(B12)) / (-i(Va12))
let ron29 = (v(A29) - v(xcm29.mida) + v(xcm29.midb) - v(B29)) / (-i(Va29))
let ron_cm04_ohm = mean(ron04 * quiet) / span
let ron_cm12_ohm = mean(ron12 * quiet) / span
let ron_cm29_ohm = mean(ron29 * quiet) / span
let r_total_ohm = mean(test_step / (-i(Va12)) * quiet) / span

* drain-source voltage of every device, then the two dead times
echo "measuring off-state stress"
let sw1 = abs(v(LX1) - v(xstress.mida))
let sw2 = abs(v(LX2) - v(xstress.midb))
let hold1 = abs(v(xstress.mida) - v(xstress.half))
let hold2 = abs(v(xstress.midb) - v(xstress.half))
let driver = vecmax(v(VMAX))
let worst = sw1
let worse = sw2 gt worst
let worst = worst + worse * (sw2 - worst)
let worse = hold1 gt worst
let worst = worst + worse * (hold1 - worst)
let worse = hold2 gt worst
let worst = worst + worse * (hold2 - worst)
let positive = ((time ge 199n) and (time le 210n)) or ((time ge 499n) and (time le 510n))
let negative = (time ge 299n) and (time le 310n)
let settled = time ge 5n
let vds_pos_v = vecmax(worst * positive)
let vds_neg_v = vecmax(worst * negative)
let vds_max_v = vecmax(worst * settled)
if driver > vds_max_v
  let vds_max_v = driver
end

* gate delays from ON, worst of the two polarities
echo "measuring delays"
let half_rail = vecmax(v(VMAX)) / 2
meas tran t_on_up when v(ON)=half_rail rise=1
meas tran t_gn_up when v(xstress.gn)=half_rail rise=1
meas tran t_gp_down when v(xstress.gp)=half_rail fall=1
meas tran t_on_down when v(ON)=half_rail fall=1
meas tran t_gn_down when v(xstress.gn)=half_rail fall=1
meas tran t_gp_up when v(xstress.gp)=half_rail rise=1
let delay_on_ns = (t_gn_up - t_on_up) * 1e9
if (t_gp_down - t_on_up) * 1e9 > delay_on_ns
  let delay_on_ns = (t_gp_down - t_on_up) * 1e9
end
let delay_off_ns = (t_gn_down - t_on_down) * 1e9
if (t_gp_up - t_on_down) * 1e9 > delay_off_ns
  let delay_off_ns = (t_gp_up - t_on_down) * 1e9
end

* leakage from VMAX at rest
echo "measuring leakage"
let rest = (time ge 50n) and (time le 550n)
let leak_ua = mean(i(Vleak) * rest) / mean(rest) * 1e6

* report
foreach name ron_cm04_ohm ron_cm12_ohm ron_cm29_ohm r_total_ohm vds_pos_v vds_neg_v vds_max_v delay_on_ns delay_off_ns leak_ua
  print $name
end
.endc
.end
