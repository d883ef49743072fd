Comparator bank input-referred offset by bisection

.include $ROOT/cells/bank.spice

.param slow=0
.param d0=0 d1=0 d2=0 d3=0
.param exact=0

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vground ground 0 0
Rground ground vss 1

* one comparison, clock rises at 0.3 ns and falls at 2.3 ns
Vclock clock_source 0 PULSE(0 {vdd} 0.25n 100p 100p 1.9n 4n)
Rclock clock_source clk 50
Vslow slow_source 0 {slow*vdd}
Rslow slow_source slow 50

* search mode flag, read by the control block
Vexact exact_flag 0 {exact}
Rexact exact_flag 0 1meg

* top plates, preamplifier i sees d_i
Vp0 drive_p0 0 {0.9 + d0/2}
Vn0 drive_n0 0 {0.9 - d0/2}
Vp1 drive_p1 0 {0.9 + d1/2}
Vn1 drive_n1 0 {0.9 - d1/2}
Vp2 drive_p2 0 {0.9 + d2/2}
Vn2 drive_n2 0 {0.9 - d2/2}
Vp3 drive_p3 0 {0.9 + d3/2}
Vn3 drive_n3 0 {0.9 - d3/2}
Rp0 drive_p0 top_p0 25
Rn0 drive_n0 top_n0 25
Rp1 drive_p1 top_p1 25
Rn1 drive_n1 top_n1 25
Rp2 drive_p2 top_p2 25
Rn2 drive_n2 top_n2 25
Rp3 drive_p3 top_p3 25
Rn3 drive_n3 top_n3 25
Xdac_p0 top_p0 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n0 top_n0 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_p1 top_p1 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n1 top_n1 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_p2 top_p2 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n2 top_n2 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_p3 top_p3 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n3 top_n3 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15

* bank
Xbank top_p0 top_p1 top_p2 top_p3 top_n0 top_n1 top_n2 top_n3 clk slow
+ dec6 dec5 dec4 dec3 dec2 dec1 dec0 vdda vss bank

* hold latch inputs as load
XMload_p0 load0 dec0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n0 load0 dec0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p1 load1 dec1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n1 load1 dec1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p2 load2 dec2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n2 load2 dec2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p3 load3 dec3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n3 load3 dec3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p4 load4 dec4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n4 load4 dec4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p5 load5 dec5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n5 load5 dec5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMload_p6 load6 dec6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n6 load6 dec6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* dec wires to the logic column, from the floorplan
Cwire_dec0 dec0 vss 14.1f
Cwire_dec1 dec1 vss 12.1f
Cwire_dec2 dec2 vss 10.1f
Cwire_dec3 dec3 vss 5.6f
Cwire_dec4 dec4 vss 5.6f
Cwire_dec5 dec5 vss 8.7f
Cwire_dec6 dec6 vss 10.7f

* The set-reset latches have a balanced operating point with q = qb near
* vdd/2, which the operating point finds, and each first decision then starts
* from it. Start every latch at 0 as in a running converter.
.ic v(dec0)=0 v(dec1)=0 v(dec2)=0 v(dec3)=0 v(dec4)=0 v(dec5)=0 v(dec6)=0

.save v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(exact_flag)

.control
set num_threads=1

* The first short run reads the mode flag.
tran 20p 40p
let exact_mode = v(exact_flag)[0]
setplot const
if tran1.exact_mode > 0.5
* Exact search, one threshold at a time. Every preamplifier sees the input
* less its own threshold, as in the converter, so the latches that share a
* preamplifier with the searched one decide as they would there. It costs
* twice the grouped search, so only the systematic-offset row asks for it.
setplot const
let steps = 10
let span = 0.032
let spacing = vector(2)
let spacing[0] = 0.025
let spacing[1] = 0.2
let worst = 0

let config = 0
while config < 2
  let h = spacing[config]
  if config = 0
    set tag = fine
  else
    set tag = coarse
  end
  let m = 1
  while m < 8
    let lo = 0 - span
    let hi = span
    let step = 0
    while step < steps
      let x = (lo + hi) / 2
      let a0 = x + (m - 1) * h
      let a1 = x + (m - 3) * h
      let a2 = x + (m - 5) * h
      let a3 = x + (m - 7) * h
      alterparam d0 = $&a0
      alterparam d1 = $&a1
      alterparam d2 = $&a2
      alterparam d3 = $&a3
      reset
      tran 20p 2.2n
      let last = length(time) - 1
      let latch = m - 1
      let q = vector(7)
      let q[0] = v(dec0)[last]
      let q[1] = v(dec1)[last]
      let q[2] = v(dec2)[last]
      let q[3] = v(dec3)[last]
      let q[4] = v(dec4)[last]
      let q[5] = v(dec5)[last]
      let q[6] = v(dec6)[last]
      let decided = q[latch]
      setplot const
      if tran.decided > 0.8
        let hi = x
      else
        let lo = x
      end
      let step = step + 1
    end
    let found = 1000 * (lo + hi) / 2
    echo "{$tag}{$&m}_mv = $&found"
    if abs(found) > worst
      let worst = abs(found)
    end
    let m = m + 1
  end
  let config = config + 1
end
echo "largest_mv = $&worst"

else

* Each pass bisects the input offset x of one or more latches at once, since
* latches that share no preamplifier can be searched together. The search
* state lives in the const plot so that it survives every new tran plot.
setplot const
let steps = 9
let span = 0.032
let spacing = vector(2)
let spacing[0] = 0.025
let spacing[1] = 0.2

let config = 0
while config < 2
  let h = spacing[config]
  let pass = 0
  if config = 1
    let pass = 1
  end
  while pass < 3
    let lo = vector(7) * 0 - span
    let hi = vector(7) * 0 + span
    let step = 0
    while step < steps
      let x = (lo + hi) / 2
      let a = vector(4)
      if pass = 0
        let a[0] = x[0]
        let a[1] = x[2]
        let a[2] = x[4]
        let a[3] = x[6]
      end
      if pass = 1
        let a[0] = x[1] + h
        let a[1] = x[1] - h
        let a[2] = x[5] + h
        let a[3] = x[5] - h
      end
      if pass = 2
        let a[0] = x[3] + 3*h
        let a[1] = x[3] + h
        let a[2] = x[3] - h
        let a[3] = x[3] - 3*h
      end
      let a0 = a[0]
      let a1 = a[1]
      let a2 = a[2]
      let a3 = a[3]
      alterparam d0 = $&a0
      alterparam d1 = $&a1
      alterparam d2 = $&a2
      alterparam d3 = $&a3
      reset
      tran 20p 2.2n
      let last = length(time) - 1
      let q = vector(7)
      let q[0] = v(dec0)[last]
      let q[1] = v(dec1)[last]
      let q[2] = v(dec2)[last]
      let q[3] = v(dec3)[last]
      let q[4] = v(dec4)[last]
      let q[5] = v(dec5)[last]
      let q[6] = v(dec6)[last]
      setplot const
      let above = tran.q gt 0.8
      let hi = above * x + (1 - above) * hi
      let lo = above * lo + (1 - above) * x
      let step = step + 1
    end
    let found = 1000 * (lo + hi) / 2
    let f0 = found[0]
    let f1 = found[1]
    let f2 = found[2]
    let f3 = found[3]
    let f4 = found[4]
    let f5 = found[5]
    let f6 = found[6]
    if config = 0
      if pass = 0
        echo "fine1_mv = $&f0"
        echo "fine3_mv = $&f2"
        echo "fine5_mv = $&f4"
        echo "fine7_mv = $&f6"
      end
      if pass = 1
        echo "fine2_mv = $&f1"
        echo "fine6_mv = $&f5"
      end
      if pass = 2
        echo "fine4_mv = $&f3"
      end
    else
      if pass = 1
        echo "coarse2_mv = $&f1"
        echo "coarse6_mv = $&f5"
      end
      if pass = 2
        echo "coarse4_mv = $&f3"
      end
    end
    let pass = pass + 1
  end
  let config = config + 1
end

end
.endc

.end
