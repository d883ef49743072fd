* freqdual-sar converter bench: supplies, clock, reset, mode and loads around the macro

* KLU and a step ceiling of 100 ps run about three times faster than the default solver at a 20 ps
* ceiling. A 200 or 400 ps ceiling let the comparators decide wrongly up to 14 mV from a threshold
* in slow mode at ff, which read as a missing code. At 100 ps one decision in three stretches of
* nine conversions there still went wrong, 6 mV from its threshold, and none at 50 ps, which costs
* about 1.6 times as much.
.option klu
* Bypass reuses a device's last evaluation while its terminals stay within tolerance. On ramp_fast
* at tt it cut the CPU time by about a fifth with the same codes, energy within 0.1 % and the fine
* margin within 7 ps.
.option bypass=1
.param tclock={1/(5*fsample)}
.param tconversion={1/fsample}
* references from the typical array gain (alpha 0.9656), the same at every corner
.param vref_half=0.41425
* the third sampling edge after reset starts the input, the last word is read 1.5 conversions after its edge
.param first_sample={(reset_clocks + 2*5)*tclock}
.param tstop={first_sample + (conversions + 1)*tconversion}

.include $ROOT/cells/bank.spice
.include $ROOT/cells/freqdual.spice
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

* clock, reset and mode
vclock clock_src 0 pulse(0 {vdd} 0 100p 100p {tclock/2 - 100p} {tclock})
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 {reset_clocks*tclock - tclock/4} 0 {reset_clocks*tclock - tclock/4 + 100p} {vdd})
rreset reset_src rst_n 50
vslow slow_src 0 {slow*vdd}
rslow slow_src slow 50

rinp src_p vinp 25
rinn src_n vinn 25

xdut vinp vinn vrefp vrefn clk rst_n slow dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd 0 freqdual

* output loads
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cvalid valid 0 5f
