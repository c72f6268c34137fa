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
save v(VOUT) v(VIN)
tran 1n 26u 0 2n
rusage time
write wave.raw
.endc
.end
