Dead and blank delay lines after long and short gaps
.options method=gear reltol=1e-4
.param load_dead=1.25 load_blank=9.45
.csparam vddl={vddl}

* feed VIN and VDDL, one meter for each line
VSRC src 0 {vdd}
RSRC src vin 50m
CBOARD vin esr 4.7u
RESR esr 0 10m
VL vddls 0 {vddl}
RL vddls rail 1
VDEAD rail raildead 0
VBLANK rail railblank 0

* take the bias from iref
XIREF vin 0 iref dbias iref
XLIMIT iref iref 0 0 sg13_hv_nmos w=6u l=4u ng=3

* Drive the request with 100 ps edges through 200 ohm. After 1 us low it goes high for 20 ns,
* drops for 1 ns, high 20 ns, drops 1 ns, high 3 ns (a shortest state), drops 1 ns and stays high.
VREQ reqs 0 PWL(0 0 1000n 0 1000.1n {vddl} 1020n {vddl} 1020.1n 0 1021n 0 1021.1n {vddl}
+ 1041n {vddl} 1041.1n 0 1042n 0 1042.1n {vddl} 1045n {vddl} 1045.1n 0 1046n 0 1046.1n {vddl})
RREQ reqs req 200

* load each ACK as DACK and BACK in the top
XDEAD req ackdead raildead 0 dbias delay_line load_um={load_dead}
XBLANK req ackblank railblank 0 dbias delay_line load_um={load_blank}
CDEAD ackdead 0 9f
CBLANK ackblank 0 11f

.control
set num_threads=1
save v(req) v(ackdead) v(ackblank) i(vdead) i(vblank)
tran 10p 1200n 0 50p
echo "delay_line: transient done"
let half = vddl/2

* find the request edges at the line input
let req_rise = vector(4)
let req_fall = vector(2)
foreach edge 1 2 3 4
  let crossing = -1
  meas tran crossing when v(req)=$&half rise=$edge > /dev/null
  let req_rise[$edge - 1] = crossing
end
foreach edge 1 2
  let crossing = -1
  meas tran crossing when v(req)=$&half fall=$edge > /dev/null
  let req_fall[$edge - 1] = crossing
end

* Take each acknowledge edge as the first crossing after its request edge. A missing crossing
* keeps the value -1 and becomes a delay of 999 ns.
foreach line dead blank
  let rise_ns = vector(4)
  foreach edge 1 2 4
    let crossing = -1
    let start = req_rise[$edge - 1]
    meas tran crossing when v(ack{$line})=$&half rise=1 td=$&start > /dev/null
    if crossing < 0
      let rise_ns[$edge - 1] = 999
    else
      let rise_ns[$edge - 1] = (crossing - start)*1e9
    end
  end
  let fall_ns = vector(2)
  foreach edge 1 2
    let crossing = -1
    let start = req_fall[$edge - 1]
    meas tran crossing when v(ack{$line})=$&half fall=1 td=$&start > /dev/null
    if crossing < 0
      let fall_ns[$edge - 1] = 999
    else
      let fall_ns[$edge - 1] = (crossing - start)*1e9
    end
  end
  let long_ns = rise_ns[0]
  let after_long_ns = rise_ns[1]
  let after_short_ns = rise_ns[3]
  let gaps = vector(2)
  let gaps[0] = after_long_ns
  let gaps[1] = after_short_ns
  let gap_ns = vecmin(gaps)
  let gap_pct = 100*gap_ns/long_ns
  let worst_fall_ns = vecmax(fall_ns)
  echo "{$line}_long_ns = $&long_ns"
  echo "{$line}_gap_after_long_ns = $&after_long_ns"
  echo "{$line}_gap_after_short_ns = $&after_short_ns"
  echo "{$line}_gap_ns = $&gap_ns"
  echo "{$line}_gap_pct = $&gap_pct"
  echo "{$line}_fall_ns = $&worst_fall_ns"
end

* Take the static current of each line with REQ low and with REQ high. A missing average
* keeps the value 1 A.
let total = 0
foreach line dead blank
  let static = vector(2)
  let ilow = 1
  let ihigh = 1
  meas tran ilow avg i(v{$line}) from=500n to=1000n > /dev/null
  meas tran ihigh avg i(v{$line}) from=1150n to=1200n > /dev/null
  let static[0] = abs(ilow)
  let static[1] = abs(ihigh)
  let line_ua = vecmax(static)*1e6
  let total = total + line_ua
  echo "ivddl_{$line}_ua = $&line_ua"
end
echo "ivddl_ua = $&total"
.endc
.end
