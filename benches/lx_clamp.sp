LX clamp at the peak coil current

.param vin=vdd
.param vout=1.2
.param vmax_ideal={max(vin, vout)}
.param ipeak=140m
.param fsw=1.7meg
.csparam input_v={vin}
.csparam vmax_v={vmax_ideal}
.csparam switching_hz={fsw}

* supplies
Vvin VIN 0 {vin}
Vvout VOUT 0 {vout}
Xsel VIN VOUT VMAX 0 vmax_sel

* power stage with every gate held off
Xstage VIN 0 LX1 LX2 VOUT VMAX VIN 0 0 0 VMAX VMAX SNSH SNSL VIN 0 power_stage

* clamp, metered on its rail pins
Vmvin VIN CLVIN 0
Vmvmax VMAX CLVMAX 0
Xclamp CLVIN 0 LX1 LX2 CLVMAX lx_clamp

* coil, the reverse limit at 10 ns, then the peak of ChgL at 20 ns
Icoil LX1 LX2 pwl(0 0 10n 0 10.05n {-ipeak} 12.05n {-ipeak} 12.1n 0 20n 0 20.05n {ipeak} 22.05n {ipeak} 22.1n 0)

* clamps alone at the peak current in either direction, for the DC drop
Vvin_ideal VIN_IDEAL 0 {vin}
Vvmax_ideal VMAX_IDEAL 0 {vmax_ideal}
Xfwd VIN_IDEAL 0 LXF1 LXF2 VMAX_IDEAL lx_clamp
Ifwd LXF1 LXF2 {ipeak}
Xrev VIN_IDEAL 0 LXR1 LXR2 VMAX_IDEAL lx_clamp
Irev LXR1 LXR2 {-ipeak}

* clamps alone with the nodes held, for capacitance and leakage
Xzero 0 0 LXZ1 LXZ2 0 lx_clamp
Vz1 LXZ1 0 dc 0 ac 1
Vz2 LXZ2 0 dc 0 ac 1
Xlow VIN_IDEAL 0 LXL1 LXL2 VMAX_IDEAL lx_clamp
Vl1 LXL1 0 dc 0 ac 1
Vl2 LXL2 0 dc 0 ac 1
Xmid VIN_IDEAL 0 LXM1 LXM2 VMAX_IDEAL lx_clamp
Vm1 LXM1 0 dc {vin/2} ac 1
Vm2 LXM2 0 dc {vmax_ideal/2} ac 1
Xhigh VIN_IDEAL 0 LXH1 LXH2 VMAX_IDEAL lx_clamp
Vh1 LXH1 0 dc {vin} ac 1
Vh2 LXH2 0 dc {vmax_ideal} ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
save VIN VMAX VOUT LX1 LX2 LXF1 LXF2 LXR1 LXR2 i(Vvin) i(Vmvin) i(Vmvmax) i(Vl1) i(Vl2) i(Vz1) i(Vz2) i(Vm1) i(Vm2) i(Vh1) i(Vh2)
tran 5p 30n

* Take extremes and means from masked vectors rather than meas, so no figure can keep a stale value.
let rest = (time ge 2n) and (time le 9n)
let reverse = (time ge 10n) and (time le 12.2n)
let forward = (time ge 20n) and (time le 22.2n)
let span = time ge 1n

* excursions beyond the rails, reverse limit then ChgL peak
let lx1_above_vin_v = vecmax((v(LX1) - v(VIN)) * reverse - 9 * (1 - reverse))
let lx2_below_pgnd_v = vecmax(-v(LX2) * reverse - 9 * (1 - reverse))
let lx1_below_pgnd_v = vecmax(-v(LX1) * forward - 9 * (1 - forward))
let lx2_above_vmax_v = vecmax((v(LX2) - v(VMAX)) * forward - 9 * (1 - forward))

* drain-source stress of the switches
let m1_vds_v = vecmax((v(VIN) - v(LX1)) * span)
let m2_vds_v = vecmax(v(LX1) * span)
let m3_vds_v = vecmax(v(LX2) * span)
let m5_vds_v = vecmax((v(VIN) - v(LX2)) * span)
let m4_vds_v = vecmax(abs(v(LX2) - v(VOUT)) * span)
let vmax_over_v = vecmax(v(VMAX) * span) - vmax_v

* time for each node to reach its rail after the ChgL step
let lx1_arrive_ns = (vecmin(time + (v(LX1) ge 0) + (time lt 20n)) - 20n) * 1e9
let lx2_arrive_ns = (vecmin(time + (v(LX2) le v(VMAX)) + (time lt 20n)) - 20n) * 1e9

* leakage before the first step, the stage from VIN and the clamp alone
let leak_vin_ua = -mean(i(Vvin) * rest) / mean(rest) * 1e6
let clamp_leak_ua = mean((i(Vmvin) + i(Vmvmax)) * rest) / mean(rest) * 1e6
let clamp_leak_rail_ua = mean((i(Vl1) + i(Vl2)) * rest) / mean(rest) * 1e6

* DC drop of the clamps alone
let dc_lx1_below_pgnd_v = -mean(v(LXF1) * rest) / mean(rest)
let dc_lx2_above_vmax_v = mean(v(LXF2) * rest) / mean(rest) - vmax_v
let dc_lx1_above_vin_v = mean(v(LXR1) * rest) / mean(rest) - input_v
let dc_lx2_below_pgnd_v = -mean(v(LXR2) * rest) / mean(rest)

* print the transient figures
foreach name lx1_below_pgnd_v lx1_above_vin_v lx2_below_pgnd_v lx2_above_vmax_v m1_vds_v m2_vds_v m3_vds_v m4_vds_v m5_vds_v vmax_over_v lx1_arrive_ns lx2_arrive_ns leak_vin_ua clamp_leak_ua clamp_leak_rail_ua dc_lx1_below_pgnd_v dc_lx1_above_vin_v dc_lx2_below_pgnd_v dc_lx2_above_vmax_v
  print $name
end

* small-signal capacitance at 100 MHz, near the rate of a dead-time edge
ac lin 1 100meg 100meg
let omega = 2 * pi * 100e6
let c_zero1 = abs(imag(i(Vz1))) / omega
let c_zero2 = abs(imag(i(Vz2))) / omega
let c_low1 = abs(imag(i(Vl1))) / omega
let c_low2 = abs(imag(i(Vl2))) / omega
let c_mid1 = abs(imag(i(Vm1))) / omega
let c_mid2 = abs(imag(i(Vm2))) / omega
let c_high1 = abs(imag(i(Vh1))) / omega
let c_high2 = abs(imag(i(Vh2))) / omega

* Weight the three bias points as Simpson's rule does, so the mean gives the charge of a full swing.
let c_swing1 = (c_low1 + 4 * c_mid1 + c_high1) / 6
let c_swing2 = (c_low2 + 4 * c_mid2 + c_high2) / 6
let e_cycle = c_swing1 * input_v^2 + c_swing2 * vmax_v^2

* print the capacitance figures
let c_lx1_zero_pf = real(c_zero1) * 1e12
let c_lx2_zero_pf = real(c_zero2) * 1e12
let c_lx1_rail_pf = real(c_low1) * 1e12
let c_lx2_rail_pf = real(c_low2) * 1e12
let c_lx1_swing_pf = real(c_swing1) * 1e12
let c_lx2_swing_pf = real(c_swing2) * 1e12
let e_cycle_pj = real(e_cycle) * 1e12
let cap_loss_mw = real(e_cycle) * switching_hz * 1e3
foreach name c_lx1_zero_pf c_lx2_zero_pf c_lx1_rail_pf c_lx2_rail_pf c_lx1_swing_pf c_lx2_swing_pf e_cycle_pj cap_loss_mw
  print $name
end
.endc
.end
