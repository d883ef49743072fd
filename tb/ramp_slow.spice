* freqdual-sar ramp, slow mode
.param fsample=25e6
.param slow=1
.param reset_clocks=4
.param conversions=128
.include $ROOT/tb/converter_body.spice
.include $ROOT/tb/ramp_input.spice

.tran 100p {tstop}

.control
save v(src_p) v(src_n) v(vdda_src) v(vddd_src) i(vdda) i(vddd) i(vrefp)
save @r.xdut.rsupply_sampler[i] @r.xdut.rsupply_dac[i] @r.xdut.rsupply_bank[i]
save v(xdut.sample) v(xdut.cmp_clk) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
save v(xdut.top_p0) v(xdut.top_p1) v(xdut.top_p2) v(xdut.top_p3)
save v(xdut.top_n0) v(xdut.top_n1) v(xdut.top_n2) v(xdut.top_n3)
run
write ramp.raw
.endc
.end
