* Bootstrapped NMOS sampling switch for the four DAC top plates of one side

.subckt sampler vin top0 top1 top2 top3 sample vdda vss

* sample buffer
* hold rises one stage after sample falls, so the gate pull-down starts first and
* the pull-up of the boost PMOS gate (track falling) follows one stage later
XMin1n hold sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1p hold sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2n track hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2p track hold vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost capacitor, 400 fF
* about eight times the gate node load, so the switch sees Vgs near 0.9 vdda
XCboost boost_top boost_bot sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* recharge during hold
* the PMOS bodies sit on boost_top, the highest node, and share one n-well
XMbot boost_bot hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcharge vdda gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pull-down, cascoded
* The gate reaches vin + vdd. The cascode, its gate on vdda, keeps both devices below 1.8 V Vds.
XMdown2 gate vdda mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown1 mid hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost PMOS and its gate drive, small except the boost PMOS
XMon gate pgate boost_top boost_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpre pgate track vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart pgate track boost_bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfollow pgate gate boost_bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor follows vin during track
XMin vin gate boost_bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switches, one per top plate, under 200 Ohm at ss
XMsw0 top0 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw1 top1 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw2 top2 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw3 top3 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends sampler
