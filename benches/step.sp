Varirail reference step from 0.9 V to 3.0 V
.param heavy=1 en=1
.param vin_v={vdd} iload=10m vout_start=0.9
Vref ref_src 0 pwl(0 0.225 3u 0.225 3.05u 0.75)
.include benches/board.inc

* Hold VIN from the start and bring up the preset, the logic rail and the pins early, so that the output
* regulates at 0.9 V for over 2 us and the zone_cmp taps have settled when the reference steps
.param vin_start={vin_v} t_preset=10n t_vddl=0.4u t_logic=0.7u t_release=0.8u

.control
set num_threads=1
set filetype=binary
save v(VOUT) v(LX1) v(LX2) v(VIN) v(xdut.vmax) v(ref_src) v(xdut.fb) v(xdut.fbh) v(REF) v(xdut.lo) v(xdut.hi) v(xdut.st_idle) v(xdut.st_chgl) v(xdut.st_ltoc) v(xdut.st_ltov) v(xdut.st_ctol) v(xdut.st_disl) i(lcoil) v(xdut.hsc) v(xdut.lsc) v(xdut.xdamper.mida) v(xdut.xdamper.midb) v(xdut.damp_h) v(xdut.buck) v(xdut.boost) v(xdut.room)
tran 1n 25u 0 2n
rusage time
write wave.raw
.endc
.end
