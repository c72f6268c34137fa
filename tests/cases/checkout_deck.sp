Varirail short light-range run from another checkout
.param vref=1.2
.param heavy=0 en=1
.param vin_v={vdd} iload=10m vout_start={vref}
Vref ref_src 0 {vref/4}
.include benches/board.inc
.control
set num_threads=1
set filetype=binary
save v(VOUT) v(xdut.st_idle) v(xdut.st_chgl) v(xdut.st_ltoc)
tran 1n 2.8u 0 2n
rusage time
write wave.raw
.endc
.end
