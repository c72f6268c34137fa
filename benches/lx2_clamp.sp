LX2 clamp during dead time
* The coil is a 120 mA source into LX2. M3 turns off at 10 ns and M4N turns on
* 1.5 ns later. Copy A is the power stage alone, copy B adds a kit Schottky
* diode (schottky_nbl1, 2000 cells) from LX2 to VOUT.

.param vin=vdd
.param cells=2000

* supplies
Vvin VIN 0 {vin}
Vina VINA 0 {vin}
Vinb VINB 0 {vin}
Vout VOUT 0 1.2
Vouta VOUTA VOUT 0
Voutb VOUTB VOUT 0

* gates, M3 off at 10 ns and M4N on at 11.5 ns
Vg1 G1 0 {vin}
Vg2 G2 0 0
Vg3 G3 0 pulse({vin} 0 10n 200p 200p 100n)
Vg4n G4N 0 pulse(0 {vin} 11.5n 200p 200p 100n)

* copy A
XselA VINA VOUTA VMAXA 0 vmax_sel
XstageA VINA 0 LX1A LX2A VOUTA VMAXA G1 G2 G3 G4N VMAXA VMAXA SNSHA SNSLA REPHA REPLA power_stage
IcoilA 0 LX2A 120m
RlxA LX1A 0 1k
VrephA REPHA 0 {vin}
VreplA REPLA 0 0

* copy B with the Schottky clamp
XselB VINB VOUTB VMAXB 0 vmax_sel
XstageB VINB 0 LX1B LX2B VOUTB VMAXB G1 G2 G3 G4N VMAXB VMAXB SNSHB SNSLB REPHB REPLB power_stage
XclampB LX2B VOUTB 0 schottky_nbl1 l=1u w=0.3u Nx={cells} Ny=1
IcoilB 0 LX2B 120m
RlxB LX1B 0 1k
VrephB REPHB 0 {vin}
VreplB REPLB 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save LX2A LX2B VMAXA VMAXB i(Vina) i(Vinb) i(Vouta) i(Voutb)
tran 5p 30n

* peaks and charge that misses the output in the dead time
meas tran peak_a max v(LX2A) from=9n to=14n
meas tran peak_b max v(LX2B) from=9n to=14n
meas tran vmax_a max v(VMAXA) from=9n to=30n
meas tran vmax_b max v(VMAXB) from=9n to=30n
meas tran qout_a integ i(Vouta) from=10n to=12n
meas tran qout_b integ i(Voutb) from=10n to=12n
meas tran qin_a integ i(Vina) from=10n to=30n
meas tran qin_b integ i(Vinb) from=10n to=30n

* leakage of the clamp with LX2 held low by M3
meas tran leak_a avg i(Vouta) from=4n to=9n
meas tran leak_b avg i(Voutb) from=4n to=9n
let leak = (leak_a - leak_b) * 1e6
let lost_a = qin_a * 1e12
let lost_b = qin_b * 1e12
let out_a = qout_a * 1e12
let out_b = qout_b * 1e12
echo "lx2_peak_v = $&peak_a"
echo "lx2_peak_schottky_v = $&peak_b"
echo "vmax_peak_v = $&vmax_a"
echo "vmax_peak_schottky_v = $&vmax_b"
echo "q_to_vin_pc = $&lost_a"
echo "q_to_vin_schottky_pc = $&lost_b"
echo "q_to_vout_pc = $&out_a"
echo "q_to_vout_schottky_pc = $&out_b"
echo "schottky_leak_ua = $&leak"
.endc
.end
