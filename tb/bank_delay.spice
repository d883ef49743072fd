Comparator bank decision time at 2 mV overdrive

.include $ROOT/cells/bank.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vground ground 0 0
Rground ground vss 1

* clock, fast mode
Vclock clock_source 0 PULSE(0 {vdd} 0.95n 100p 100p 1.9n 4n)
Rclock clock_source clk 50
Vslow slow_source 0 0
Rslow slow_source slow 50

* input and preamplifier thresholds
* Every threshold is crossed 2 mV above and then 2 mV below, in rising order,
* so that each case toggles its own dec. A cycle at -1 V clears every dec
* before the coarse set (0 to 60 ns) and before the fine set with j = 3.
Vin vin 0 PWL(0.00n -1.0000 3.45n -1.0000 3.50n -0.5980 7.45n -0.5980 7.50n -0.6020 11.45n -0.6020 11.50n -0.3980 15.45n -0.3980 15.50n -0.4020 19.45n -0.4020 19.50n -0.1980 23.45n -0.1980 23.50n -0.2020 27.45n -0.2020 27.50n 0.0020 31.45n 0.0020 31.50n -0.0020 35.45n -0.0020 35.50n 0.2020 39.45n 0.2020 39.50n 0.1980 43.45n 0.1980 43.50n 0.4020 47.45n 0.4020 47.50n 0.3980 51.45n 0.3980 51.50n 0.6020 55.45n 0.6020 55.50n 0.5980 59.45n 0.5980 59.50n -1.0000 63.45n -1.0000 63.50n -0.1730 67.45n -0.1730 67.50n -0.1770 71.45n -0.1770 71.50n -0.1480 75.45n -0.1480 75.50n -0.1520 79.45n -0.1520 79.50n -0.1230 83.45n -0.1230 83.50n -0.1270 87.45n -0.1270 87.50n -0.0980 91.45n -0.0980 91.50n -0.1020 95.45n -0.1020 95.50n -0.0730 99.45n -0.0730 99.50n -0.0770 103.45n -0.0770 103.50n -0.0480 107.45n -0.0480 107.50n -0.0520 111.45n -0.0520 111.50n -0.0230 115.45n -0.0230 115.50n -0.0270)
Vt0 thr0 0 PWL(0.00n -0.6000 59.45n -0.6000 59.50n -0.1750)
Vt1 thr1 0 PWL(0.00n -0.2000 59.45n -0.2000 59.50n -0.1250)
Vt2 thr2 0 PWL(0.00n 0.2000 59.45n 0.2000 59.50n -0.0750)
Vt3 thr3 0 PWL(0.00n 0.6000 59.45n 0.6000 59.50n -0.0250)

* top plates, tracked while the bank is in reset
* Tracking starts at time zero, so the first clock already sees the -1 V input and clears
* every dec whatever state the operating point left the latches in.
* Cwire is the top-plate wire estimate.
Vtrack track 0 PULSE(1 0 0.5n 50p 50p 2.65n 4n)
Bdrive_p0 drive_p0 0 V={0.9 + (v(vin) - v(thr0))/2}
Bdrive_n0 drive_n0 0 V={0.9 - (v(vin) - v(thr0))/2}
Rsource_p0 drive_p0 switch_p0 25
Rsource_n0 drive_n0 switch_n0 25
Strack_p0 switch_p0 top_p0 track 0 sampler
Strack_n0 switch_n0 top_n0 track 0 sampler
Xdac_p0 top_p0 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n0 top_n0 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Cwire_p0 top_p0 vss 15f
Cwire_n0 top_n0 vss 15f
Bdrive_p1 drive_p1 0 V={0.9 + (v(vin) - v(thr1))/2}
Bdrive_n1 drive_n1 0 V={0.9 - (v(vin) - v(thr1))/2}
Rsource_p1 drive_p1 switch_p1 25
Rsource_n1 drive_n1 switch_n1 25
Strack_p1 switch_p1 top_p1 track 0 sampler
Strack_n1 switch_n1 top_n1 track 0 sampler
Xdac_p1 top_p1 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n1 top_n1 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Cwire_p1 top_p1 vss 15f
Cwire_n1 top_n1 vss 15f
Bdrive_p2 drive_p2 0 V={0.9 + (v(vin) - v(thr2))/2}
Bdrive_n2 drive_n2 0 V={0.9 - (v(vin) - v(thr2))/2}
Rsource_p2 drive_p2 switch_p2 25
Rsource_n2 drive_n2 switch_n2 25
Strack_p2 switch_p2 top_p2 track 0 sampler
Strack_n2 switch_n2 top_n2 track 0 sampler
Xdac_p2 top_p2 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n2 top_n2 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Cwire_p2 top_p2 vss 15f
Cwire_n2 top_n2 vss 15f
Bdrive_p3 drive_p3 0 V={0.9 + (v(vin) - v(thr3))/2}
Bdrive_n3 drive_n3 0 V={0.9 - (v(vin) - v(thr3))/2}
Rsource_p3 drive_p3 switch_p3 25
Rsource_n3 drive_n3 switch_n3 25
Strack_p3 switch_p3 top_p3 track 0 sampler
Strack_n3 switch_n3 top_n3 track 0 sampler
Xdac_p3 top_p3 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Xdac_n3 top_n3 vss sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
Cwire_p3 top_p3 vss 15f
Cwire_n3 top_n3 vss 15f
.model sampler sw vt=0.5 vh=0.1 ron=50 roff=1e12

* bank
Xbank top_p0 top_p1 top_p2 top_p3 top_n0 top_n1 top_n2 top_n3 clk slow
+ dec6 dec5 dec4 dec3 dec2 dec1 dec0 vdda vss bank

* hold latch inputs and dec wires as load
XMload_p0 load0 dec0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n0 load0 dec0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec0 dec0 vss 14.1f
XMload_p1 load1 dec1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n1 load1 dec1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec1 dec1 vss 12.1f
XMload_p2 load2 dec2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n2 load2 dec2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec2 dec2 vss 10.1f
XMload_p3 load3 dec3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n3 load3 dec3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec3 dec3 vss 5.6f
XMload_p4 load4 dec4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n4 load4 dec4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec4 dec4 vss 5.6f
XMload_p5 load5 dec5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n5 load5 dec5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec5 dec5 vss 8.7f
XMload_p6 load6 dec6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_n6 load6 dec6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Cwire_dec6 dec6 vss 10.7f

.save v(clk) v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6)
.tran 20p 121n

* every case, from the bank clock to its dec
.meas tran coarse1_up TRIG v(clk) VAL={vdd/2} TD=4.8n RISE=1 TARG v(dec0) VAL={vdd/2} TD=4.8n RISE=1
.meas tran coarse1_down TRIG v(clk) VAL={vdd/2} TD=8.8n RISE=1 TARG v(dec0) VAL={vdd/2} TD=8.8n FALL=1
.meas tran coarse2_up TRIG v(clk) VAL={vdd/2} TD=12.8n RISE=1 TARG v(dec1) VAL={vdd/2} TD=12.8n RISE=1
.meas tran coarse2_down TRIG v(clk) VAL={vdd/2} TD=16.8n RISE=1 TARG v(dec1) VAL={vdd/2} TD=16.8n FALL=1
.meas tran coarse3_up TRIG v(clk) VAL={vdd/2} TD=20.8n RISE=1 TARG v(dec2) VAL={vdd/2} TD=20.8n RISE=1
.meas tran coarse3_down TRIG v(clk) VAL={vdd/2} TD=24.8n RISE=1 TARG v(dec2) VAL={vdd/2} TD=24.8n FALL=1
.meas tran coarse4_up TRIG v(clk) VAL={vdd/2} TD=28.8n RISE=1 TARG v(dec3) VAL={vdd/2} TD=28.8n RISE=1
.meas tran coarse4_down TRIG v(clk) VAL={vdd/2} TD=32.8n RISE=1 TARG v(dec3) VAL={vdd/2} TD=32.8n FALL=1
.meas tran coarse5_up TRIG v(clk) VAL={vdd/2} TD=36.8n RISE=1 TARG v(dec4) VAL={vdd/2} TD=36.8n RISE=1
.meas tran coarse5_down TRIG v(clk) VAL={vdd/2} TD=40.8n RISE=1 TARG v(dec4) VAL={vdd/2} TD=40.8n FALL=1
.meas tran coarse6_up TRIG v(clk) VAL={vdd/2} TD=44.8n RISE=1 TARG v(dec5) VAL={vdd/2} TD=44.8n RISE=1
.meas tran coarse6_down TRIG v(clk) VAL={vdd/2} TD=48.8n RISE=1 TARG v(dec5) VAL={vdd/2} TD=48.8n FALL=1
.meas tran coarse7_up TRIG v(clk) VAL={vdd/2} TD=52.8n RISE=1 TARG v(dec6) VAL={vdd/2} TD=52.8n RISE=1
.meas tran coarse7_down TRIG v(clk) VAL={vdd/2} TD=56.8n RISE=1 TARG v(dec6) VAL={vdd/2} TD=56.8n FALL=1
.meas tran fine1_up TRIG v(clk) VAL={vdd/2} TD=64.8n RISE=1 TARG v(dec0) VAL={vdd/2} TD=64.8n RISE=1
.meas tran fine1_down TRIG v(clk) VAL={vdd/2} TD=68.8n RISE=1 TARG v(dec0) VAL={vdd/2} TD=68.8n FALL=1
.meas tran fine2_up TRIG v(clk) VAL={vdd/2} TD=72.8n RISE=1 TARG v(dec1) VAL={vdd/2} TD=72.8n RISE=1
.meas tran fine2_down TRIG v(clk) VAL={vdd/2} TD=76.8n RISE=1 TARG v(dec1) VAL={vdd/2} TD=76.8n FALL=1
.meas tran fine3_up TRIG v(clk) VAL={vdd/2} TD=80.8n RISE=1 TARG v(dec2) VAL={vdd/2} TD=80.8n RISE=1
.meas tran fine3_down TRIG v(clk) VAL={vdd/2} TD=84.8n RISE=1 TARG v(dec2) VAL={vdd/2} TD=84.8n FALL=1
.meas tran fine4_up TRIG v(clk) VAL={vdd/2} TD=88.8n RISE=1 TARG v(dec3) VAL={vdd/2} TD=88.8n RISE=1
.meas tran fine4_down TRIG v(clk) VAL={vdd/2} TD=92.8n RISE=1 TARG v(dec3) VAL={vdd/2} TD=92.8n FALL=1
.meas tran fine5_up TRIG v(clk) VAL={vdd/2} TD=96.8n RISE=1 TARG v(dec4) VAL={vdd/2} TD=96.8n RISE=1
.meas tran fine5_down TRIG v(clk) VAL={vdd/2} TD=100.8n RISE=1 TARG v(dec4) VAL={vdd/2} TD=100.8n FALL=1
.meas tran fine6_up TRIG v(clk) VAL={vdd/2} TD=104.8n RISE=1 TARG v(dec5) VAL={vdd/2} TD=104.8n RISE=1
.meas tran fine6_down TRIG v(clk) VAL={vdd/2} TD=108.8n RISE=1 TARG v(dec5) VAL={vdd/2} TD=108.8n FALL=1
.meas tran fine7_up TRIG v(clk) VAL={vdd/2} TD=112.8n RISE=1 TARG v(dec6) VAL={vdd/2} TD=112.8n RISE=1
.meas tran fine7_down TRIG v(clk) VAL={vdd/2} TD=116.8n RISE=1 TARG v(dec6) VAL={vdd/2} TD=116.8n FALL=1

* slowest case
.meas tran coarse_worst param='max(max(max(max(max(max(max(max(max(max(max(max(max(coarse1_up,coarse1_down),coarse2_up),coarse2_down),coarse3_up),coarse3_down),coarse4_up),coarse4_down),coarse5_up),coarse5_down),coarse6_up),coarse6_down),coarse7_up),coarse7_down)'
.meas tran fine_worst param='max(max(max(max(max(max(max(max(max(max(max(max(max(fine1_up,fine1_down),fine2_up),fine2_down),fine3_up),fine3_down),fine4_up),fine4_down),fine5_up),fine5_down),fine6_up),fine6_down),fine7_up),fine7_down)'
.meas tran decision_ns param='max(coarse_worst, fine_worst)*1e9'

.end
