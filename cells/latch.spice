* PMOS-input StrongARM latch with a driven set-reset latch

.subckt latch inp inn clk q qb vdda vss win=7

* clock inverter
XMck_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMck_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, wide so that top stays near vdda
* Its gate is charged on every comparison, so it is no wider than that needs. At 16 um
* the converter took 0.23 pJ a conversion more and decided 0.01 to 0.09 ns sooner at ss.
XMtail top clkb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* Short channels lower the threshold (about 1 V at ss, -40 C), so the latch
* starts while the preamplifier outputs are still well above its input pair's
* saturation limit. W*L = 1.4 um2 keeps the pair's offset near 7 mV.
XMin_p xn inp top vdda sky130_fd_pr__pfet_01v8 w={win} l=0.2 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}
XMin_n xp inn top vdda sky130_fd_pr__pfet_01v8 w={win} l=0.2 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}

* cross-coupled pair, small NMOS so the PMOS side can lift rp and rn
* The PMOS are low threshold (l=0.35 is the kit minimum) because at ss, -40 C a
* standard PMOS conducts only once xn and xp have risen about 1 V. The NMOS are
* low threshold too, because rn and rp regenerate around 0.7 V, where a standard
* NMOS at ss, -40 C barely conducts. At 2 um the PMOS decide about 0.15 ns sooner
* at ss than at 1 um.
XMcp_n rn rp xn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp_p rp rn xp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn_n rn rp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcn_p rp rn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset low
XMrx_n xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrx_p xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrr_n rn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrr_p rp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch driven from both sides
* rn pulls q down directly, and rp pulls it up through an inverter, so neither edge waits
* for the losing node to fall back from its common-mode rise. The keeper only holds q
* while rn and rp are reset.
XMrinv_np rni rn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrinv_nn rni rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrinv_pp rpi rp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrinv_pn rpi rp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMset_p q rpi vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMset_n q rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_p qb rni vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMreset_n qb rp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkeep_qp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_qbp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends latch
