* Dynamic integrating preamplifier with a switched half tail

.subckt preamp inp inn outp outn clk slow vdda vss

* input pair, 3.6 um2 each for about 2.5 mV offset
XMin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail halves, the second one idle in slow mode
XMtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 tail clk_fast vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output reset to vdda
XMrst_p outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrst_n outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second tail clock, clk and not slow
* The clock is gated rather than the tail, so the idle half draws no gate
* charge in slow mode.
XMclkb_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnor1_p nor_mid clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor2_p clk_fast slow nor_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor1_n clk_fast clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnor2_n clk_fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends preamp
