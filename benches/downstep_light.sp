Varirail reference step from 3.3 V down to 0.8 V in the light range
.param heavy=0 en=1
.param vin_v=2.5 iload=5m vout_start=3.3
Vref ref_src 0 pwl(0 0.825 3u 0.825 3.05u 0.2)
.include benches/board.inc
.control
set num_threads=1
set filetype=binary
save v(VOUT) v(LX1) v(LX2) v(VIN) v(xdut.vmax) v(ref_src) v(xdut.st_idle) v(xdut.st_chgl) v(xdut.st_ltoc) v(xdut.st_ltov) v(xdut.st_ctol) v(xdut.st_disl) i(lcoil) v(xdut.hsc) v(xdut.lsc) v(xdut.xdamper.mida) v(xdut.xdamper.midb) v(xdut.damp_h)
tran 1n 22u 0 2n
rusage time
write wave.raw
.endc
.end
