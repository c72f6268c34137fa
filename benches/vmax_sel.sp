VMAX selector under driver load
* The VMAX drivers switch M4 and M5 at 2 MHz into the power stage while VOUT sits
* at 1.2 V, at 3.3 V, and sweeps through VIN and back at 0.17 V/us.

.param vin=vdd
.param vl=vddl
.param period=500n

* supplies, the block metered on each pin
Vvin VIN 0 {vin}
Vvout VOUT 0 pwl(0 1.2 2u 1.2 2.5u 3.3 5u 3.3 5.5u 1.2 9u 1.2 9.5u 3.3 13u 3.3 19u {vin-0.5} 25u 3.3)
Vvddl VDDL 0 {vl}
Voff OFF 0 0
Vmin VIN SELIN 0
Vmout VOUT SELOUT 0
Vmmax SELMAX VMAX 0
Xsel SELIN SELOUT SELMAX 0 vmax_sel

* resistance load
Iload VMAX 0 pwl(0 0 1u 0 1.05u 20m 2u 20m 2.05u 0 4u 0 4.05u 20m 5u 20m 5.05u 0)

* power stage with resistive loads, VIN switches held off
Xstage VIN 0 LX1 LX2 VOUT VMAX G1 G2 G3 G4N G4P G5 SNSH SNSL REPH REPL power_stage
Vg1 G1 0 {vin}
Vg2 G2 0 0
Vg3 G3 0 0
Rlx1 LX1 MID 10
Rlx2 LX2 MID 10
Vmid MID 0 {vin/2}
Rreph REPH 0 100k
Rrepl REPL VIN 100k

* M4 on for 200 ns, M5 on 5 ns later for 290 ns
Vin4 IN4 0 pulse(0 {vl} 6u 100p 100p 200n {period})
Vib4 INB4 0 pulse({vl} 0 6u 100p 100p 200n {period})
Vin5 IN5 0 pulse(0 {vl} 6.205u 100p 100p 290n {period})
Vib5 INB5 0 pulse({vl} 0 6.205u 100p 100p 290n {period})

* VMAX level shifters and drivers
XL4N IN4 INB4 OFF L4N L4NB VDDL VMAX 0 level_shift
XL4P IN4 INB4 OFF L4P L4PB VDDL VMAX 0 level_shift
XL5 IN5 INB5 OFF L5 L5B VDDL VMAX 0 level_shift
XD4N L4N G4N VMAX 0 driver_g4n
XD4P L4PB G4P VMAX 0 driver_g4p
XD5 L5B G5 VMAX 0 driver_g5

.options method=gear reltol=1e-4
.control
set num_threads=1
save VIN VOUT VMAX G4N G5 xsel.sel i(Vmin) i(Vmout) i(Vmmax)
tran 0.2n 25u
let top = (v(VIN) + v(VOUT) + abs(v(VIN) - v(VOUT))) / 2
let sag = top - v(VMAX)
let rise = v(VMAX) - top
let half = v(VMAX) / 2
let iblock = i(Vmin) + i(Vmout) - i(Vmmax)
let delta = v(VOUT) - v(VIN)

* defaults that fail
let droop_a = 9
let droop_b = 9
let droop_c = 9
let above = 9
let r_in = 999
let r_out = 999
let iq_a = 999e-6
let iq_b = 999e-6
let up_mv = 999
let down_mv = 999

* switch resistance at 20 mA
echo "measuring switch resistance"
meas tran drop_in avg sag from=1.7u to=1.95u
meas tran drop_out avg sag from=4.7u to=4.95u
let r_in = drop_in / 20m
let r_out = drop_out / 20m

* quiescent current of the block alone
echo "measuring quiescent current"
meas tran iq_a avg iblock from=0.6u to=0.95u
meas tran iq_b avg iblock from=3.5u to=3.95u

* droop while the drivers switch
echo "measuring droop"
meas tran droop_a max sag from=6u to=9u
meas tran droop_b max sag from=10u to=13u
meas tran droop_c max sag from=13u to=25u
meas tran above max rise from=6u to=25u

* select thresholds in the sweep
echo "measuring select thresholds"
meas tran t_down when v(xsel.sel)=half fall=1 from=13u to=19u
meas tran t_up when v(xsel.sel)=half rise=1 from=19u to=25u
meas tran down_v find delta at=t_down
meas tran up_v find delta at=t_up
let down_mv = down_v * 1000
let up_mv = up_v * 1000

* check that select holds its state between the two edges of the sweep
let t_hold_down = t_down + 0.2u
let t_hold_up = t_up + 0.2u
let t_hold_high = t_down - 0.2u
meas tran high_start min v(xsel.sel) from=13.2u to=$&t_hold_high
meas tran low_peak max v(xsel.sel) from=$&t_hold_down to=19u
meas tran high_dip min v(xsel.sel) from=$&t_hold_up to=25u
let chatter = 0
if low_peak > 0.5
  let chatter = 1
end
if high_dip < 2.0
  let chatter = 1
end
if high_start < 2.0
  let chatter = 1
end

* report
let droop = droop_a
if droop_b > droop
  let droop = droop_b
end
if droop_c > droop
  let droop = droop_c
end
let iq = iq_a
if iq_b > iq
  let iq = iq_b
end
let iq = iq * 1e6
echo "vmax_droop_v = $&droop"
echo "droop_low_v = $&droop_a"
echo "droop_high_v = $&droop_b"
echo "droop_sweep_v = $&droop_c"
echo "vmax_above_v = $&above"
echo "ron_in_ohm = $&r_in"
echo "ron_out_ohm = $&r_out"
echo "iq_ua = $&iq"
echo "select_up_mv = $&up_mv"
echo "select_down_mv = $&down_mv"
echo "select_chatter = $&chatter"
.endc
.end
