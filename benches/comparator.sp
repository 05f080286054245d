comparator testbench
* supply and clock
vdd vin 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.9u 2n 2n 498n 1u)
rclk clks clk 200

* INP is 1.27 V plus d, through 100 kOhm onto 1 pF
* d is +2, -2, -2, +2, +2, -2 mV at the strobes from 0.9 us, changed 50 ns after a falling edge
vcm cm 0 1.27
vpat pat cm pwl(0 2m 1.45u 2m 1.46u -2m 3.45u -2m 3.46u 2m 5.45u 2m 5.46u -2m)
voff src pat 0
rsrc src inp 100k
cinp inp 0 1p

* INN at the reference, through 1 kOhm
vref ref 0 1.27
rref ref inn 1k

xdut vin 0 inp inn clk q qb comparator

* level_down inputs
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save v(vin) v(inp) v(src) v(clk) v(q) v(qb) i(vdd)
tran 0.5n 7u

* decisions, read in each low half while the latch holds Q
meas tran vsupply find v(vin) at=1u
let half = vsupply / 2
meas tran q1 find v(q) at=1.65u
meas tran q2 find v(q) at=2.65u
meas tran q3 find v(q) at=3.65u
meas tran q4 find v(q) at=4.65u
meas tran q5 find v(q) at=5.65u
meas tran q6 find v(q) at=6.65u
let decision_pos = (q1 gt half) * (q4 gt half) * (q5 gt half)
let decision_neg = (q2 gt half) + (q3 gt half) + (q6 gt half) gt 0
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"

* delay from CLK to Q, falling at 1.9 us and rising at 3.9 us
meas tran tfall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran trise trig v(clk) val=$&half rise=4 targ v(q) val=$&half rise=1 td=3.5u
let tdelay_ns = 1e9 * (tfall gt trise ? tfall : trise)
echo "tdelay_ns = $&tdelay_ns"

* kickback on INP against its source, over two strobes where d holds still
let dev = v(inp) - v(src)
meas tran kmax1 max dev from=0.85u to=1.44u
meas tran kmin1 min dev from=0.85u to=1.44u
meas tran kmax2 max dev from=4.85u to=5.44u
meas tran kmin2 min dev from=4.85u to=5.44u
let kick_max = kmax1 gt kmax2 ? kmax1 : kmax2
let kick_min = kmin1 lt kmin2 ? kmin1 : kmin2
let kick_mv = 1e3 * (abs(kick_max) gt abs(kick_min) ? abs(kick_max) : abs(kick_min))
echo "kick_mv = $&kick_mv"

* kickback while the decision is made, the high half alone
meas tran smax1 max dev from=0.85u to=1.39u
meas tran smin1 min dev from=0.85u to=1.39u
meas tran smax2 max dev from=4.85u to=5.39u
meas tran smin2 min dev from=4.85u to=5.39u
let strobe_max = smax1 gt smax2 ? smax1 : smax2
let strobe_min = smin1 lt smin2 ? smin1 : smin2
let kick_strobe_mv = 1e3 * (abs(strobe_max) gt abs(strobe_min) ? abs(strobe_max) : abs(strobe_min))
echo "kick_strobe_mv = $&kick_strobe_mv"

* supply current over one clock cycle and late in a low half
meas tran iclk avg i(vdd) from=2.9u to=3.9u
meas tran ilow avg i(vdd) from=3.6u to=3.85u
let idd_clock_ua = -1e6 * iclk
let idd_static_na = -1e9 * ilow
echo "idd_clock_ua = $&idd_clock_ua"
echo "idd_static_na = $&idd_static_na"

* input offset by bisection on the first strobe (d is +2 mV there)
set low = -20m
set high = 20m
set threshold = "$&half"
repeat 10
  let mid = ($low + $high) / 2
  let trial = mid - 2m
  set middle = "$&mid"
  alter @voff[dc] = $&trial
  tran 1n 1.7u
  meas tran qs find v(q) at=1.65u
  if qs gt $threshold
    set high = $middle
  else
    set low = $middle
  end
end
let vos_mv = 1e3 * ($low + $high) / 2
echo "vos_mv = $&vos_mv"
.endc
.end
