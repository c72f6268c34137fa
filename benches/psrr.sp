Varirail input ripple rejection, 1.2 V out, 20 mA, heavy range, 50 mV at 200 kHz on the input
.param vref=1.2
.param heavy=1 en=1
.param vin_v={vdd} iload=20m vout_start={vref}
Vref ref_src 0 {vref/4}
.include benches/board.inc
.param tone_amplitude=50m tone_frequency=200k
.control
set num_threads=1
set filetype=binary
save v(VOUT) v(LX1) v(LX2) v(VIN) v(xdut.vmax) v(ref_src) v(xdut.st_idle) v(xdut.st_chgl) v(xdut.st_ltoc) v(xdut.st_ltov) v(xdut.st_ctol) v(xdut.st_disl) i(lcoil) v(xdut.hsc) v(xdut.lsc) v(xdut.xdamper.mida) v(xdut.xdamper.midb) v(xdut.damp_h)
tran 1n 26u 0 2n
rusage time
write wave.raw
.endc
.end
