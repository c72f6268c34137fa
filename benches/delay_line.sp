Dead and blank delay lines
.options method=gear reltol=1e-4
.param load_dead=1.4 load_blank=8.2
.csparam vddl={vddl}

* supplies
VSRC src 0 {vdd}
RSRC src vin 50m
CBOARD vin esr 4.7u
RESR esr 0 10m
VL vddls 0 {vddl}
RL vddls rail 1

* bias from iref
XIREF vin 0 iref dbias iref
XLIMIT iref iref 0 0 sg13_hv_nmos w=6u l=4u ng=3

* request from the logic, 100 ps edges through 200 ohm
VREQ reqs 0 PWL(0 0 3u 0 3.0001u {vddl} 3.05u {vddl} 3.0501u 0 3.1u 0 3.1001u {vddl} 3.15u {vddl} 3.1501u 0)
RREQ reqs req 200

* lines under test, each ACK loaded by a standard-cell input and bridge
XDEAD req ackdead rail 0 dbias delay_line load_um={load_dead}
XBLANK req ackblank rail 0 dbias delay_line load_um={load_blank}
CDEAD ackdead 0 8f
CBLANK ackblank 0 8f

.control
set num_threads=1
save v(req) v(ackdead) v(ackblank) i(vl)
tran 10p 3.2u
echo "delay_line: transient done"
let half = vddl/2

* rising-edge delays, second pulse
meas tran treq when v(req)=$&half rise=2
meas tran tdead when v(ackdead)=$&half rise=2
meas tran tblank when v(ackblank)=$&half rise=2
let dead_ns = (tdead - treq)*1e9
let blank_ns = (tblank - treq)*1e9
echo "dead_ns = $&dead_ns"
echo "blank_ns = $&blank_ns"

* falling-edge delays
meas tran treqf when v(req)=$&half fall=2
meas tran tdeadf when v(ackdead)=$&half fall=2
meas tran tblankf when v(ackblank)=$&half fall=2
let dead_fall_ns = (tdeadf - treqf)*1e9
let blank_fall_ns = (tblankf - treqf)*1e9
echo "dead_fall_ns = $&dead_fall_ns"
echo "blank_fall_ns = $&blank_fall_ns"

* static current from VDDL, both lines, REQ low
meas tran ivddl avg i(vl) from=2u to=3u
let ivddl_ua = -ivddl*1e6
echo "ivddl_ua = $&ivddl_ua"
.endc
.end
