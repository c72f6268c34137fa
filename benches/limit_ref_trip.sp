Peak and reverse limit references with replicas
.options method=gear reltol=1e-4
.param w1=11012u w2=9111u nrep=6000
.csparam vdd={vdd}

* supply through the board network
VSRC src 0 {vdd}
RSRC src vin 50m
CBOARD vin esr 4.7u
RESR esr 0 10m

* reference chain
XIREF vin 0 iref dbias iref
VQ vin vinlr 0
XLIMIT vinlr iref reph repl selh sell heavy refh refl 0 0 limit_ref

* replicas at 1/N of M1 and M2
XREPH reph 0 srch vin sg13_hv_pmos w={w1/nrep} l=0.45u
VREPH vin srch 0
XREPL repl vin srcl 0 sg13_hv_nmos w={w2/nrep} l=0.45u
VREPL srcl 0 0

* comparator input loads
CREFH refh 0 50f
CREFL refl 0 50f

* select logic from level shifters
VSELH selhs 0 PWL(0 {vdd} 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd})
VSELL sells 0 PWL(0 {vdd} 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd})
VHEAVY heavys 0 PWL(0 0 5u 0 5.0001u {vdd})
RSELH selhs selh 1k
RSELL sells sell 1k
RHEAVY heavys heavy 1k

* full-size switches for their on-resistance
VM1 vm1 0 {vdd}
XM1 dm1 0 vm1 vm1 sg13_hv_pmos w={w1} l=0.45u ng=200
IM1 dm1 0 120m
VM2 vm2 0 {vdd}
XM2 dm2 vm2 0 0 sg13_hv_nmos w={w2} l=0.45u ng=200
IM2 0 dm2 120m

.control
set num_threads=1
save vin v(reph) v(refh) v(refl) v(repl) i(vq) v(dm1) v(dm2) i(vreph) i(vrepl)
tran 2n 14u
echo "limit_ref_trip: transient done"

* on-resistance of M1 and M2
meas tran vd1 avg v(dm1) from=1u to=2u
meas tran vd2 avg v(dm2) from=1u to=2u
let rm1 = (vdd - vd1)/0.12
let rm2 = vd2/0.12
echo "rm1_ohm = $&rm1"
echo "rm2_ohm = $&rm2"

* replica drops, light then heavy
let droph = v(vin) - v(refh)
meas tran dh_light avg droph from=4u to=5u
meas tran dh_heavy avg droph from=9u to=10u
meas tran dl_light avg v(refl) from=4u to=5u
meas tran dl_heavy avg v(refl) from=9u to=10u
let ih = i(vreph)
let il = i(vrepl)
meas tran ih_light avg ih from=4u to=5u
meas tran ih_heavy avg ih from=9u to=10u
meas tran il_light avg il from=4u to=5u
meas tran il_heavy avg il from=9u to=10u
let reph_light_ua = abs(ih_light)*1e6
let reph_heavy_ua = abs(ih_heavy)*1e6
let repl_light_ua = abs(il_light)*1e6
let repl_heavy_ua = abs(il_heavy)*1e6
echo "reph_light_ua = $&reph_light_ua"
echo "reph_heavy_ua = $&reph_heavy_ua"
echo "repl_light_ua = $&repl_light_ua"
echo "repl_heavy_ua = $&repl_heavy_ua"

* trip currents seen by the comparators
let trip_light_ma = dh_light/rm1*1e3
let trip_heavy_ma = dh_heavy/rm1*1e3
let reverse_light_ma = dl_light/rm2*1e3
let reverse_heavy_ma = dl_heavy/rm2*1e3
echo "trip_light_ma = $&trip_light_ma"
echo "trip_heavy_ma = $&trip_heavy_ma"
echo "reverse_light_ma = $&reverse_light_ma"
echo "reverse_heavy_ma = $&reverse_heavy_ma"

* deselected references
meas tran refh_off avg droph from=11u to=12u
meas tran refl_off avg v(refl) from=11u to=12u
let refh_off_mv = refh_off*1e3
let refl_off_mv = refl_off*1e3
echo "refh_off_mv = $&refh_off_mv"
echo "refl_off_mv = $&refl_off_mv"

* quiescent current, supply pin and M1 replica sink
meas tran iq_light avg i(vq) from=4u to=5u
meas tran iq_heavy avg i(vq) from=9u to=10u
let iq_light_ua = iq_light*1e6 + reph_light_ua
let iq_heavy_ua = iq_heavy*1e6 + reph_heavy_ua
echo "iq_light_ua = $&iq_light_ua"
echo "iq_heavy_ua = $&iq_heavy_ua"

* settling of REFH after SELH rises
let herr = abs(droph - dh_heavy)
meas tran tset when herr=1m cross=last from=12u
let refh_settle_ns = (tset - 12u)*1e9
echo "refh_settle_ns = $&refh_settle_ns"
.endc
.end
