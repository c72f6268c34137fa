VMAX selector switch resistance
* VOUT sits 1 V below VIN, so the selector closes its VIN switch; VMAX delivers
* 20 mA and the drop from VIN gives the switch resistance. An operating point
* serves, because with 1 V of overdrive the comparator has one state.

.param vin=vdd

* supplies, the block alone
Vvin VIN 0 {vin}
Vvout VOUT 0 {vin-1}
Xsel VIN VOUT VMAX 0 vmax_sel
Iload VMAX 0 20m

* The extracted selector has a transistor for every finger, over 3,000 of them;
* the default solver spent more than 8 minutes on its operating point, KLU 20 s.
.options klu
.control
set num_threads=1
echo "solving the selector at 20 mA"
op
let ron = (v(VIN) - v(VMAX)) / 20m
let select = v(xsel.sel)
echo "ron_in_ohm = $&ron"
echo "select_v = $&select"
.endc
.end
