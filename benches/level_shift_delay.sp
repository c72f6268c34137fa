level shifter propagation delay
* IN and INB swing on VDDL with 100 ps edges; OUT and OUTB each drive the first
* stage of a gate driver, taken as 10 fF.

.param vhi=vdd
.param vl=vddl

* supplies and inputs
Vvhi VHI 0 {vhi}
Vvddl VDDL 0 {vl}
Voff OFF 0 0
Vin IN 0 pulse(0 {vl} 5n 100p 100p 10n 20n)
Vinb INB 0 pulse({vl} 0 5n 100p 100p 10n 20n)

* block and loads
Xls IN INB OFF OUT OUTB VDDL VHI 0 level_shift
Cout OUT 0 10f
Coutb OUTB 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save IN OUT VDDL VHI
echo "switching the level shifter"
tran 5p 45n
let hl = v(VDDL)[0] / 2
let hh = v(VHI)[0] / 2
let rise = 999e-9
let fall = 999e-9
meas tran rise trig v(IN) val=$&hl rise=2 targ v(OUT) val=$&hh rise=2
meas tran fall trig v(IN) val=$&hl fall=2 targ v(OUT) val=$&hh fall=2
let worst = rise * 1e9
if fall > rise
  let worst = fall * 1e9
end
echo "delay_ns = $&worst"
.endc
.end
