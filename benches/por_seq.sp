Power-on reset sequence
.options method=gear reltol=1e-4
.csparam vddl={vddl}

* VIN ramps first, VDDL follows, then dips
VSRC src 0 PWL(0 0 1u {vdd})
RSRC src vin 1
CBOARD vin 0 100n
VL vddls 0 PWL(0 0 10u 0 11u {vddl} 20u {vddl} 20.2u 0.6 21u 0.6 21.2u {vddl})
RL vddls rail 1

* blocks
XBIAS vin 0 biasn biasp bias
XPOR vin rail biasn off rst 0 por
VQ vin vinpor 0
XPORQ vinpor rail biasn offq rstq 0 por

* level-shifter and logic loads
COFF off 0 20f
CRST rst 0 5f
COFFQ offq 0 20f
CRSTQ rstq 0 5f

.control
set num_threads=1
save v(vin) v(rail) v(off) v(rst) i(vq)
tran 5n 30u
echo "por_seq: transient done"
let vinhalf = 1.4
let lhalf = vddl/2

* release on the VDDL ramp
meas tran toff when v(off)=$&vinhalf fall=1
meas tran trst when v(rst)=$&lhalf fall=1
meas tran vddl_release find v(rail) when v(off)=$&vinhalf fall=1
let rst_delay_ns = (trst - toff)*1e9
echo "vddl_release = $&vddl_release"
echo "rst_delay_ns = $&rst_delay_ns"

* OFF held while VDDL is absent
meas tran off_early min v(off) from=2u to=9.9u
echo "off_early = $&off_early"

* re-assertion on the dip
meas tran toff2 when v(off)=$&vinhalf rise=1 from=15u
meas tran vddl_assert find v(rail) when v(off)=$&vinhalf rise=1 from=15u
echo "vddl_assert = $&vddl_assert"
let off_assert_ns = (toff2 - 20u)*1e9
echo "off_assert_ns = $&off_assert_ns"

* reset held after VDDL recovers
meas tran toff3 when v(off)=$&vinhalf fall=1 from=21u
meas tran trst3 when v(rst)=$&lhalf fall=1 from=21u
let rst_hold_ns = (trst3 - toff3)*1e9
echo "rst_hold_ns = $&rst_hold_ns"

* quiescent current of one por from VIN
meas tran iq avg i(vq) from=16u to=19u
let iq_ua = iq*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
