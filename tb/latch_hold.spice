Latch hold through reset and decision time

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vground ground 0 0
Rground ground vss 1

* clock, high 2 ns in every 4 ns
Vclock clock_source 0 PULSE(0 {vdd} 0.95n 100p 100p 1.9n 4n)
Rclock clock_source clk 50

* preamplifier-like inputs
* Both inputs fall from vdda to about 0.3 V with 20 mV between them, as the
* preamplifier outputs do. In cycles 1, 4, 5 and 8 they stay at vdda, so the
* latch cannot decide and must keep its last level.
Vinp drive_p 0 PWL(0n {vdd} 1.00n {vdd} 1.60n 0.310 3.00n 0.310 3.20n {vdd} 9.00n {vdd} 9.60n 0.310 11.00n 0.310 11.20n {vdd} 13.00n {vdd} 13.60n 0.290 15.00n 0.290 15.20n {vdd} 25.00n {vdd} 25.60n 0.310 27.00n 0.310 27.20n {vdd} 29.00n {vdd} 29.60n 0.290 31.00n 0.290 31.20n {vdd} 37.00n {vdd} 37.60n 0.310 39.00n 0.310 39.20n {vdd})
Vinn drive_n 0 PWL(0n {vdd} 1.00n {vdd} 1.60n 0.290 3.00n 0.290 3.20n {vdd} 9.00n {vdd} 9.60n 0.290 11.00n 0.290 11.20n {vdd} 13.00n {vdd} 13.60n 0.310 15.00n 0.310 15.20n {vdd} 25.00n {vdd} 25.60n 0.290 27.00n 0.290 27.20n {vdd} 29.00n {vdd} 29.60n 0.310 31.00n 0.310 31.20n {vdd} 37.00n {vdd} 37.60n 0.290 39.00n 0.290 39.20n {vdd})
Rinp drive_p inp 25
Rinn drive_n inn 25
Cwire_p inp vss 5f
Cwire_n inn vss 5f

* latch
Xlatch inp inn clk q qb vdda vss latch

* hold latch input as load
XMload_p load q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n load q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_q q vss 3f

.save v(clk) v(q) v(vdda)

.control
set num_threads=1
tran 20p 41n

* decision time, falling and rising q
let half = v(vdda)[0] / 2
meas tran fall3 TRIG v(clk) VAL=$&half TD=12.8n RISE=1 TARG v(q) VAL=$&half TD=12.8n FALL=1
meas tran rise6 TRIG v(clk) VAL=$&half TD=24.8n RISE=1 TARG v(q) VAL=$&half TD=24.8n RISE=1
meas tran fall7 TRIG v(clk) VAL=$&half TD=28.8n RISE=1 TARG v(q) VAL=$&half TD=28.8n FALL=1
meas tran rise9 TRIG v(clk) VAL=$&half TD=36.8n RISE=1 TARG v(q) VAL=$&half TD=36.8n RISE=1
let slowest = 1e9 * max(max(fall3, rise6), max(fall7, rise9))
echo "latch_decision_ns = $&slowest"

* q just before each clock edge against the last decision
* Cycle n rises at 1 + 4n ns. A sample taken 0.1 ns before the fall shows the
* decision of cycle n, one 0.1 ns before the next rise shows the held level.
let expected = vector(10)
compose expected values 1 1 1 0 0 0 1 0 0 1
let errors = 0
let n = 0
while n < 10
  let t_high = (1 + 4*n + 1.9) * 1e-9
  let t_low = (1 + 4*n + 3.9) * 1e-9
  meas tran q_high find v(q) at=$&t_high
  meas tran q_low find v(q) at=$&t_low
  let high = q_high gt 0.9
  let low = q_low gt 0.9
  let want = expected[n]
  if high ne want
    let errors = errors + 1
  end
  if n lt 9
    if low ne want
      let errors = errors + 1
    end
  end
  let n = n + 1
end
echo "hold_errors = $&errors"
.endc

.end
