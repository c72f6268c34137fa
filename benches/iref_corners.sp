Reference currents and supply currents at one corner
.options method=gear reltol=1e-4

* supply through the board network
VSRC src 0 PWL(0 0 1u {vdd})
RSRC src vin 50m
CBOARD vin esr 4.7u
RESR esr 0 10m

* blocks with their own supply meters
VQBIAS vin vinbias 0
XBIAS vinbias 0 biasn biasp bias
VQIREF vin viniref 0
XIREF viniref 0 iref dbias iref

* limit_ref input diode on IREF
VIREF iref diode 0
XDIODE diode diode 0 0 sg13_hv_nmos w=6u l=4u ng=3

* unit probes, drains at mid supply
VMID mid 0 1.2
XPROBEN probe_n biasn 0 0 sg13_hv_nmos w=2u l=2u
VPROBEN mid probe_n 0
XPROBEP probe_p biasp vin vin sg13_hv_pmos w=6u l=2u
VPROBEP probe_p mid 0
XPROBED probe_d dbias 0 0 sg13_hv_nmos w=2u l=2u
VPROBED mid probe_d 0

.control
set num_threads=1
save i(viref) i(vqbias) i(vqiref) i(vproben) i(vprobep) i(vprobed)
tran 10n 10u
echo "iref_corners: transient done"

* reference outputs
meas tran iref avg i(viref) from=8u to=10u
meas tran idbias avg i(vprobed) from=8u to=10u
meas tran ibiasp avg i(vprobep) from=8u to=10u
meas tran ibiasn avg i(vproben) from=8u to=10u
let iref_ua = iref*1e6
let dbias_ua = idbias*1e6
let biasp_ua = ibiasp*1e6
let biasn_ua = ibiasn*1e6
echo "iref_ua = $&iref_ua"
echo "dbias_ua = $&dbias_ua"
echo "biasn_ua = $&biasn_ua"
echo "biasp_ua = $&biasp_ua"

* supply currents of each block
meas tran qbias avg i(vqbias) from=8u to=10u
meas tran qiref avg i(vqiref) from=8u to=10u
let iq_bias_ua = qbias*1e6
let iq_iref_ua = qiref*1e6
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_iref_ua = $&iq_iref_ua"
.endc
.end
