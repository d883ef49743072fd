* freqdual-sar, fast mode, inputs 2 mV either side of every coarse threshold
.param fsample=100e6
.param slow=0
.param reset_clocks=4
.param conversions=15
.include $ROOT/tb/converter_body.spice

* input levels
* Each level is held from half a conversion before its sampling edge to half a conversion
* after it, and neighbouring levels sit on opposite sides of the range, so every coarse
* decision changes the fine MSBs. 0.31 V (code 44) is a mid-code input for reference.
.param level0=-0.602
.param level1=0.602
.param level2=-0.398
.param level3=0.398
.param level4=-0.202
.param level5=0.202
.param level6=-0.002
.param level7=0.31
.param level8=0.002
.param level9=-0.598
.param level10=0.598
.param level11=-0.402
.param level12=0.402
.param level13=-0.198
.param level14=0.198
vinp src_p 0 pwl(
+ 0 {0.9 + level0/2} {first_sample + 0.5*tconversion} {0.9 + level0/2}
+ {first_sample + 0.5*tconversion + 100p} {0.9 + level1/2} {first_sample + 1.5*tconversion} {0.9 + level1/2}
+ {first_sample + 1.5*tconversion + 100p} {0.9 + level2/2} {first_sample + 2.5*tconversion} {0.9 + level2/2}
+ {first_sample + 2.5*tconversion + 100p} {0.9 + level3/2} {first_sample + 3.5*tconversion} {0.9 + level3/2}
+ {first_sample + 3.5*tconversion + 100p} {0.9 + level4/2} {first_sample + 4.5*tconversion} {0.9 + level4/2}
+ {first_sample + 4.5*tconversion + 100p} {0.9 + level5/2} {first_sample + 5.5*tconversion} {0.9 + level5/2}
+ {first_sample + 5.5*tconversion + 100p} {0.9 + level6/2} {first_sample + 6.5*tconversion} {0.9 + level6/2}
+ {first_sample + 6.5*tconversion + 100p} {0.9 + level7/2} {first_sample + 7.5*tconversion} {0.9 + level7/2}
+ {first_sample + 7.5*tconversion + 100p} {0.9 + level8/2} {first_sample + 8.5*tconversion} {0.9 + level8/2}
+ {first_sample + 8.5*tconversion + 100p} {0.9 + level9/2} {first_sample + 9.5*tconversion} {0.9 + level9/2}
+ {first_sample + 9.5*tconversion + 100p} {0.9 + level10/2} {first_sample + 10.5*tconversion} {0.9 + level10/2}
+ {first_sample + 10.5*tconversion + 100p} {0.9 + level11/2} {first_sample + 11.5*tconversion} {0.9 + level11/2}
+ {first_sample + 11.5*tconversion + 100p} {0.9 + level12/2} {first_sample + 12.5*tconversion} {0.9 + level12/2}
+ {first_sample + 12.5*tconversion + 100p} {0.9 + level13/2} {first_sample + 13.5*tconversion} {0.9 + level13/2}
+ {first_sample + 13.5*tconversion + 100p} {0.9 + level14/2} {tstop} {0.9 + level14/2}
+ )
vinn src_n 0 pwl(
+ 0 {0.9 - level0/2} {first_sample + 0.5*tconversion} {0.9 - level0/2}
+ {first_sample + 0.5*tconversion + 100p} {0.9 - level1/2} {first_sample + 1.5*tconversion} {0.9 - level1/2}
+ {first_sample + 1.5*tconversion + 100p} {0.9 - level2/2} {first_sample + 2.5*tconversion} {0.9 - level2/2}
+ {first_sample + 2.5*tconversion + 100p} {0.9 - level3/2} {first_sample + 3.5*tconversion} {0.9 - level3/2}
+ {first_sample + 3.5*tconversion + 100p} {0.9 - level4/2} {first_sample + 4.5*tconversion} {0.9 - level4/2}
+ {first_sample + 4.5*tconversion + 100p} {0.9 - level5/2} {first_sample + 5.5*tconversion} {0.9 - level5/2}
+ {first_sample + 5.5*tconversion + 100p} {0.9 - level6/2} {first_sample + 6.5*tconversion} {0.9 - level6/2}
+ {first_sample + 6.5*tconversion + 100p} {0.9 - level7/2} {first_sample + 7.5*tconversion} {0.9 - level7/2}
+ {first_sample + 7.5*tconversion + 100p} {0.9 - level8/2} {first_sample + 8.5*tconversion} {0.9 - level8/2}
+ {first_sample + 8.5*tconversion + 100p} {0.9 - level9/2} {first_sample + 9.5*tconversion} {0.9 - level9/2}
+ {first_sample + 9.5*tconversion + 100p} {0.9 - level10/2} {first_sample + 10.5*tconversion} {0.9 - level10/2}
+ {first_sample + 10.5*tconversion + 100p} {0.9 - level11/2} {first_sample + 11.5*tconversion} {0.9 - level11/2}
+ {first_sample + 11.5*tconversion + 100p} {0.9 - level12/2} {first_sample + 12.5*tconversion} {0.9 - level12/2}
+ {first_sample + 12.5*tconversion + 100p} {0.9 - level13/2} {first_sample + 13.5*tconversion} {0.9 - level13/2}
+ {first_sample + 13.5*tconversion + 100p} {0.9 - level14/2} {tstop} {0.9 - level14/2}
+ )

.tran 100p {tstop}

.control
save v(src_p) v(src_n) v(vdda_src) v(vddd_src) i(vdda) i(vddd) i(vrefp)
save @r.xdut.rsupply_sampler[i] @r.xdut.rsupply_dac[i] @r.xdut.rsupply_bank[i]
save v(xdut.sample) v(xdut.cmp_clk) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
save v(xdut.top_p0) v(xdut.top_p1) v(xdut.top_p2) v(xdut.top_p3)
save v(xdut.top_n0) v(xdut.top_n1) v(xdut.top_n2) v(xdut.top_n3)
run
write coarse_edges.raw
.endc
.end
