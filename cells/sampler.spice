* Bootstrapped NMOS sampling switch for the four DAC top plates of one side

.subckt sampler vin top0 top1 top2 top3 sample vdda vss

* sample buffer
* hold rises one stage after sample falls, so the gate pull-down starts first and
* the pull-up of the boost PMOS gate (track falling) follows one stage later
XMin1n hold sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1p hold sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2n track hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2p track hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* late release of the bottom plate
* late falls about 0.14 ns after track rises. The delay comes mostly from the long NMOS, which
* costs less energy than a larger capacitor. The 14 fF capacitor stays, because without it the
* keeper's overlap drags late below ground as the bottom plate falls at the hold edge.
XMin3n late track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Min3p is narrow, so the keeper turns on only after the gate pull-down has turned the switch off.
XMin3p late track vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdelay late vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* boost capacitor, 560 fF
* The switch sees Vgs near 0.85 vdda. The capacitor also charges the gate line along the
* arrays, and at 460 fF the held sample at 1.5 V input missed by 14 mV at ss. A larger one
* costs energy, because the charge it hands to the gate node is drawn again from vdda every cycle.
XCboost boost_top boost_bot sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

* recharge during hold
* the PMOS bodies sit on boost_top, the highest node, and share one n-well
XMbot boost_bot hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcharge vdda gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate held through the start of track
* While the boost PMOS charges the gate node, the bottom plate must not float, or the
* capacitor is pulled below ground and the devices on boost_bot and pgate see vdd plus
* that dip. Mkeep carries the gate charging current, up to 0.7 mA at ff. At 8 um the dip stays
* under 0.15 V at ss, and its gate is the largest load on late.
XMkeep boost_bot late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-down, two cascodes
* The gate reaches vin + 0.87 vdd, 3.2 V at ff with a 1.5 V input. Mdown3 takes its gate
* from boost_top, which equals the gate in track and vdda in hold, so upper stays a
* threshold below the gate and Mdown2 holds the rest. A single cascode on vdda leaves
* vin + 0.87 vdd - vdd + Vt across itself, 2 V at ss.
* The node upper is charged from the gate every cycle, so the cascodes stay narrow.
XMdown3 gate boost_top upper vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown2 upper vdda mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdown1 mid hold vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* boost PMOS and its gate drive, small except the boost PMOS
* Mshield, its gate on vss, keeps Mpre's gate overlap off pgate and its drain a threshold
* above ground, so the kick from track and any dip of pgate below ground stay off Mpre.
XMon gate pgate boost_top boost_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpre shield track vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshield pgate vss shield vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstart pgate track boost_bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfollow pgate gate boost_bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor follows vin during track
* twice the first width, so the bottom plate reaches vin soon after Mkeep lets go
XMin vin gate boost_bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switches, one per top plate, under 200 Ohm at ss
* Each switch sits at the foot of its array and the boost circuit at the end of the row, so
* the gate and input lines run about 185 um along the arrays. The gate line is on metal 3 at
* 1.1 um spacing (0.079 fF/um), the input line on metal 2 at the routing pitch (0.161 fF/um).
Cwire_gate gate vss 15f
Cwire_vin vin vss 30f
XMsw0 top0 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw1 top1 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw2 top2 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw3 top3 gate vin vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends sampler
