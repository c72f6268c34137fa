Varirail idle current, no load
.param heavy=1
.param en=0
.param vin_v={vdd} iload=0 vout_start=1.2
Vref ref_src 0 0.3
.include benches/board.inc
.control
set num_threads=1
set filetype=binary
save v(VOUT) i(vin_meter) i(vddl_meter)
tran 1n 6u 0 5n
write wave.raw
.endc
.end
