* Dynamic integrating preamplifier with a switched half tail

.subckt preamp inp inn outp outn clk slow vdda vss

* input pair, 3.6 um2 each for about 2.5 mV offset
* It is drawn short and wide at that area for a third more current, so the latch decides sooner.
XMin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail halves, the second one idle in slow mode
* The second half is a clocked device over a static enable, both twice as wide. It turns
* off with the first one, so no current flows from the output reset into the tail once
* the clock falls, and the enable never switches while the converter runs.
XMtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail2 tail clk stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMenable stack fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset to vdda
XMrst_p outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrst_n outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* mode inverter
XMmode_p fast slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmode_n fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends preamp
