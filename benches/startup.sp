Bias and iref start-up on a VIN ramp
.param ramp_us=1
.csparam ramp_us={ramp_us}
.options method=gear reltol=1e-4

* supply ramp through the board network
VSRC src 0 PWL(0 0 {ramp_us*1u} {vdd})
RSRC src vin 50m
CBOARD vin esr 4.7u
RESR esr 0 10m

* blocks under test
XBIAS vin 0 biasn biasp bias
XIREF vin 0 iref dbias iref

* unit probe on BIASN
XPROBE probe biasn 0 0 sg13_hv_nmos w=2u l=2u
VPROBE vin probe 0

* limit_ref input diode on IREF
VIREF iref diode 0
XDIODE diode diode 0 0 sg13_hv_nmos w=6u l=4u ng=3

* gate loads of the comparator tails and delay lines
XLOADN loadn biasn 0 0 sg13_hv_nmos w=32u l=2u ng=16
XLOADP 0 biasp vin vin sg13_hv_pmos w=120u l=2u ng=20
XLOADD loadd dbias 0 0 sg13_hv_nmos w=8u l=2u ng=4
VLOADN vin loadn 0
VLOADD vin loadd 0

.control
set num_threads=1
save vin i(vprobe) i(viref)

* run the ramp and 20 us beyond it
let ramp = ramp_us*1e-6
let tend = ramp + 20e-6
let tmax = tend/4000
let tavg = tend - 2e-6
tran $&tmax $&tend
echo "startup: transient done"

* take final values from the last 2 us
meas tran bias_end avg i(vprobe) from=$&tavg to=$&tend
meas tran iref_end avg i(viref) from=$&tavg to=$&tend
let bias_ua = bias_end*1e6
let iref_ua = iref_end*1e6
echo "bias_ua = $&bias_ua"
echo "iref_ua = $&iref_ua"

* find the last exit from the 5 percent band
let eb = abs(i(vprobe)/bias_end - 1)
let ei = abs(i(viref)/iref_end - 1)
let err = (eb + ei + abs(eb - ei))/2
meas tran tlast when err=0.05 cross=last
let settle = (tlast - ramp)*1e6
if settle < 0
  let settle = 0
end

* fail a run that never started
if bias_ua < 1 or iref_ua < 1
  let settle = 999
end
echo "settle_us = $&settle"
.endc
.end
