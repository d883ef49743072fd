late_decision: coarse decision at the bank's reset against the fine comparator edge

* Solver as in tb/converter_body.spice (KLU, bypass, 100 ps step ceiling)
.option klu
.option bypass=1
.param fsample=100e6
.param tclock={1/(5*fsample)}
.param reset_clocks=4
.param vref_half=0.41425
* the third sampling edge after reset, as the ramp's first sample
.param late_sample={(reset_clocks + 2*5)*tclock}
* The clock stops after the fine edge of that conversion, so the next track phase and preset
* code leave the top plates alone while their settled value is read 2 ns later.
.param clock_pulses={reset_clocks + 2*5 + 4}
.param tstop={late_sample + 4.75*tclock}

.include $ROOT/build/logic/sar_ctrl.spice

* supplies and references
vdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vddd vddd_src 0 {vdd}
rvddd vddd_src vddd 1
vrefp vrefp_src 0 {0.9 + vref_half}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {0.9 - vref_half}
rrefn vrefn_src vrefn 10

* supply straps and reference decoupling of cells/freqdual.spice
rsupply_sampler vdda vdda_sampler 0.5
rsupply_dac vdda vdda_dac 0.5
rsupply_bank vdda vdda_bank 0.5
xdecouple_ref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdecouple_refp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xdecouple_refn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* clock and reset
vclock clock_src 0 pulse(0 {vdd} 0 100p 100p {tclock/2 - 100p} {tclock} {clock_pulses})
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 {reset_clocks*tclock - tclock/4} 0 {reset_clocks*tclock - tclock/4 + 100p} {vdd})
rreset reset_src rst_n 50

* input at 0 V
vinp src_p 0 0.9
vinn src_n 0 0.9
rinp src_p vinp 25
rinn src_n vinn 25

* samplers
xsample_p vinp top_p0 top_p1 top_p2 top_p3 sample vdda_sampler 0 sampler
xsample_n vinn top_n0 top_n1 top_n2 top_n3 sample vdda_sampler 0 sampler

* DAC arrays
xdac_p0 top_p0 dacp0_5 dacp0_4 dacp0_3 dacp0_2 dacp0_1 dacp0_0 vrefp vrefn vdda_dac 0 cdac
xdac_p1 top_p1 dacp1_5 dacp1_4 dacp1_3 dacp1_2 dacp1_1 dacp1_0 vrefp vrefn vdda_dac 0 cdac
xdac_p2 top_p2 dacp2_5 dacp2_4 dacp2_3 dacp2_2 dacp2_1 dacp2_0 vrefp vrefn vdda_dac 0 cdac
xdac_p3 top_p3 dacp3_5 dacp3_4 dacp3_3 dacp3_2 dacp3_1 dacp3_0 vrefp vrefn vdda_dac 0 cdac
xdac_n0 top_n0 dacn0_5 dacn0_4 dacn0_3 dacn0_2 dacn0_1 dacn0_0 vrefp vrefn vdda_dac 0 cdac
xdac_n1 top_n1 dacn1_5 dacn1_4 dacn1_3 dacn1_2 dacn1_1 dacn1_0 vrefp vrefn vdda_dac 0 cdac
xdac_n2 top_n2 dacn2_5 dacn2_4 dacn2_3 dacn2_2 dacn2_1 dacn2_0 vrefp vrefn vdda_dac 0 cdac
xdac_n3 top_n3 dacn3_5 dacn3_4 dacn3_3 dacn3_2 dacn3_1 dacn3_0 vrefp vrefn vdda_dac 0 cdac

* preamplifiers in reset as the top-plate load
xpreamp0 top_p0 top_n0 out_p0 out_n0 0 0 vdda_bank 0 preamp
xpreamp1 top_p1 top_n1 out_p1 out_n1 0 0 vdda_bank 0 preamp
xpreamp2 top_p2 top_n2 out_p2 out_n2 0 0 vdda_bank 0 preamp
xpreamp3 top_p3 top_n3 out_p3 out_n3 0 0 vdda_bank 0 preamp

* conversion logic
xlogic clk rst_n dec0 dec1 dec2 dec3 dec4 dec5 dec6 sample cmp_clk
+ dacp0_0 dacp0_1 dacp0_2 dacp0_3 dacp0_4 dacp0_5 dacp1_0 dacp1_1 dacp1_2 dacp1_3 dacp1_4 dacp1_5
+ dacp2_0 dacp2_1 dacp2_2 dacp2_3 dacp2_4 dacp2_5 dacp3_0 dacp3_1 dacp3_2 dacp3_3 dacp3_4 dacp3_5
+ dacn0_0 dacn0_1 dacn0_2 dacn0_3 dacn0_4 dacn0_5 dacn1_0 dacn1_1 dacn1_2 dacn1_3 dacn1_4 dacn1_5
+ dacn2_0 dacn2_1 dacn2_2 dacn2_3 dacn2_4 dacn2_5 dacn3_0 dacn3_1 dacn3_2 dacn3_3 dacn3_4 dacn3_5
+ dout0 dout1 dout2 dout3 dout4 dout5 valid vddd 0 sar_ctrl
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cvalid valid 0 5f

* bank decisions, an input just above 0 V
* dec0 to dec2 stay high and dec4 to dec6 low, so j = 3 in every conversion until dec3 sets.
vdecided decided_src 0 {vdd}
rdec0 decided_src dec0 50
rdec1 decided_src dec1 50
rdec2 decided_src dec2 50
rdec4 dec4 0 50
rdec5 dec5 0 50
rdec6 dec6 0 50

* late dec3
* With the enable low, the o21ai is a NOR of the enable and cmp_clk, so dec3 rises one gate after
* cmp_clk falls, the latest a coarse decision can land. The x4 cell takes about half the delay of
* an x1 cell on the dec3 load. The enable falls only in the middle of the chosen coarse
* comparison. Once dec3 is high the nand2 turns the o21ai into a hold, so dec3 stays high through
* the fine cycle as the bank's set-reset latch would keep it.
venable enable_src 0 pwl(0 {vdd} {late_sample + 1.5*tclock} {vdd} {late_sample + 1.5*tclock + 100p} 0
+ {late_sample + 3*tclock} 0 {late_sample + 3*tclock + 100p} {vdd})
renable enable_src enable 50
xlate_set enable cmp_clk dec3_unset 0 0 vddd vddd dec3 sky130_fd_sc_hd__o21ai_4
xlate_hold dec3 rst_n 0 0 vddd vddd dec3_unset sky130_fd_sc_hd__nand2_1

* wires between the blocks, from cells/freqdual.spice
cwire_dacp0_5 dacp0_5 0 10.6f
cwire_dacp0_4 dacp0_4 0 10.6f
cwire_dacp0_3 dacp0_3 0 10.6f
cwire_dacp0_2 dacp0_2 0 10.6f
cwire_dacp0_1 dacp0_1 0 10.6f
cwire_dacp0_0 dacp0_0 0 10.6f
cwire_dacn0_5 dacn0_5 0 13.8f
cwire_dacn0_4 dacn0_4 0 13.8f
cwire_dacn0_3 dacn0_3 0 13.8f
cwire_dacn0_2 dacn0_2 0 13.8f
cwire_dacn0_1 dacn0_1 0 13.8f
cwire_dacn0_0 dacn0_0 0 13.8f
cwire_dacp1_5 dacp1_5 0 4.2f
cwire_dacp1_4 dacp1_4 0 4.2f
cwire_dacp1_3 dacp1_3 0 4.2f
cwire_dacp1_2 dacp1_2 0 4.2f
cwire_dacp1_1 dacp1_1 0 4.2f
cwire_dacp1_0 dacp1_0 0 4.2f
cwire_dacn1_5 dacn1_5 0 7.4f
cwire_dacn1_4 dacn1_4 0 7.4f
cwire_dacn1_3 dacn1_3 0 7.4f
cwire_dacn1_2 dacn1_2 0 7.4f
cwire_dacn1_1 dacn1_1 0 7.4f
cwire_dacn1_0 dacn1_0 0 7.4f
cwire_dacp2_5 dacp2_5 0 7.2f
cwire_dacp2_4 dacp2_4 0 7.2f
cwire_dacp2_3 dacp2_3 0 7.2f
cwire_dacp2_2 dacp2_2 0 7.2f
cwire_dacp2_1 dacp2_1 0 7.2f
cwire_dacp2_0 dacp2_0 0 7.2f
cwire_dacn2_5 dacn2_5 0 4.0f
cwire_dacn2_4 dacn2_4 0 4.0f
cwire_dacn2_3 dacn2_3 0 4.0f
cwire_dacn2_2 dacn2_2 0 4.0f
cwire_dacn2_1 dacn2_1 0 4.0f
cwire_dacn2_0 dacn2_0 0 4.0f
cwire_dacp3_5 dacp3_5 0 13.7f
cwire_dacp3_4 dacp3_4 0 13.7f
cwire_dacp3_3 dacp3_3 0 13.7f
cwire_dacp3_2 dacp3_2 0 13.7f
cwire_dacp3_1 dacp3_1 0 13.7f
cwire_dacp3_0 dacp3_0 0 13.7f
cwire_dacn3_5 dacn3_5 0 10.5f
cwire_dacn3_4 dacn3_4 0 10.5f
cwire_dacn3_3 dacn3_3 0 10.5f
cwire_dacn3_2 dacn3_2 0 10.5f
cwire_dacn3_1 dacn3_1 0 10.5f
cwire_dacn3_0 dacn3_0 0 10.5f
cwire_dec0 dec0 0 14.1f
cwire_dec1 dec1 0 12.1f
cwire_dec2 dec2 0 10.1f
cwire_dec3 dec3 0 5.6f
cwire_dec4 dec4 0 5.6f
cwire_dec5 dec5 0 8.7f
cwire_dec6 dec6 0 10.7f
cwire_cmp_clk cmp_clk 0 5.6f
cwire_sample sample 0 27.5f
cwire_clk clk 0 8f
cwire_rst_n rst_n 0 8f

.tran 100p {tstop}

.control
save v(vddd_src) v(enable) v(cmp_clk) v(dec3) v(dacp0_5) v(dacn0_5)
save v(top_p0) v(top_n0) v(top_p1) v(top_n1) v(top_p2) v(top_n2) v(top_p3) v(top_n3)
run

* edges of the chosen conversion
meas tran supply find v(vddd_src) at=1n
let half = supply / 2
meas tran enable_fall when v(enable)=$&half fall=1
meas tran reset_edge when v(cmp_clk)=$&half fall=1 from=$&enable_fall
meas tran dec3_edge when v(dec3)=$&half rise=1 from=$&enable_fall
meas tran dacp0_5_edge when v(dacp0_5)=$&half fall=1 from=$&enable_fall
meas tran dacn0_5_edge when v(dacn0_5)=$&half rise=1 from=$&enable_fall
meas tran fine_edge when v(cmp_clk)=$&half rise=1 from=$&reset_edge

* settling of each DAC pair to 0.1 LSB of its value 2 ns after the fine edge
let read_time = fine_edge + 2e-9
let difference0 = v(top_p0) - v(top_n0)
let difference1 = v(top_p1) - v(top_n1)
let difference2 = v(top_p2) - v(top_n2)
let difference3 = v(top_p3) - v(top_n3)
meas tran final0 find difference0 at=$&read_time
meas tran final1 find difference1 at=$&read_time
meas tran final2 find difference2 at=$&read_time
meas tran final3 find difference3 at=$&read_time
let error0 = abs(difference0 - final0)
let error1 = abs(difference1 - final1)
let error2 = abs(difference2 - final2)
let error3 = abs(difference3 - final3)
meas tran settled0 when error0=2.5m fall=last from=$&enable_fall to=$&read_time
meas tran settled1 when error1=2.5m fall=last from=$&enable_fall to=$&read_time
meas tran settled2 when error2=2.5m fall=last from=$&enable_fall to=$&read_time
meas tran settled3 when error3=2.5m fall=last from=$&enable_fall to=$&read_time

* results in ns
let reset_ns = 1e9 * reset_edge
let dec3_ns = 1e9 * dec3_edge
let dacp0_5_ns = 1e9 * dacp0_5_edge
let dacn0_5_ns = 1e9 * dacn0_5_edge
let settled0_ns = 1e9 * settled0
let settled1_ns = 1e9 * settled1
let settled2_ns = 1e9 * settled2
let settled3_ns = 1e9 * settled3
let fine_ns = 1e9 * fine_edge
let latest = max(max(settled0, settled1), max(settled2, settled3))
let late_margin_ns = 1e9 * (fine_edge - latest)
print reset_ns dec3_ns dacp0_5_ns dacn0_5_ns
print settled0_ns settled1_ns settled2_ns settled3_ns
print fine_ns late_margin_ns
.endc

.end
