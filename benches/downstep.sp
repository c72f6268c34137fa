Varirail reference step from 3.0 V down to 1.2 V
.param heavy=1 en=1
.param vin_v={vdd} iload=10m vout_start=3.0
Vref ref_src 0 pwl(0 0.75 3u 0.75 3.05u 0.3)
.include benches/board.inc
.control
set num_threads=1
set filetype=binary
save v(VOUT) v(LX1) v(LX2) v(VIN) v(xdut.vmax) v(ref_src) v(xdut.st_idle) v(xdut.st_chgl) v(xdut.st_ltoc) v(xdut.st_ltov) v(xdut.st_ctol) v(xdut.st_disl) i(lcoil) v(xdut.hsc) v(xdut.lsc) v(xdut.xdamper.mida) v(xdut.xdamper.midb) v(xdut.damp_h)
tran 1n 25u 0 2n
rusage time
write wave.raw
.endc
.end
