* Comparator bank with interpolating latches

.subckt bank inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 clk slow dec6 dec5 dec4 dec3 dec2 dec1 dec0 vdda vss

* clock input buffer
XMck_p ck1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMck_n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier clock, driver for four preamplifiers
XMpg_p pclkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpg_n pclkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd_p pclk pclkb vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMpd_n pclk pclkb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch clock, driver for nine latches
* No delay is added beyond the buffer, because the PMOS input pairs stay off
* until the preamplifier outputs have fallen by a threshold.
XMld_p lclk ck1 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMld_n lclk ck1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* preamplifiers
XP0 inp0 inn0 outp0 outn0 pclk slow vdda vss preamp
XP1 inp1 inn1 outp1 outn1 pclk slow vdda vss preamp
XP2 inp2 inn2 outp2 outn2 pclk slow vdda vss preamp
XP3 inp3 inn3 outp3 outn3 pclk slow vdda vss preamp

* latches, odd ones interpolate
XL0 outp0 outn0 lclk dec0 decb0 vdda vss latch
XL1 outp1 outn0 lclk dec1 decb1 vdda vss latch
XL2 outp1 outn1 lclk dec2 decb2 vdda vss latch
XL3 outp2 outn1 lclk dec3 decb3 vdda vss latch
XL4 outp2 outn2 lclk dec4 decb4 vdda vss latch
XL5 outp3 outn2 lclk dec5 decb5 vdda vss latch
XL6 outp3 outn3 lclk dec6 decb6 vdda vss latch

* dummies on the free outputs of P0 and P3
* Their other input is held at vdda, so only the loaded output sees a latch. With the whole
* tail in one device that input loads its output more than the interpolating neighbour's
* does the other output, so the dummies' input pairs are 6.3 % narrower.
XLdummy0 outp0 vdda lclk dummy_q0 dummy_qb0 vdda vss latch win=6.56
XLdummy3 vdda outn3 lclk dummy_q3 dummy_qb3 vdda vss latch win=6.56

.ends bank
