* Top-plate-sampled binary capacitor array with its bottom-plate drivers

.subckt cdac top d5 d4 d3 d2 d1 d0 vrefp vrefn vdda vss

* input buffers
* Two small inverters ahead of each driver keep the load on the logic near one gate, because
* the bit-5 driver input alone is about 30 fF and a weak logic cell then moves the plates too late in track.
* The second bit-5 inverter has a low-threshold NMOS, so that at ss a falling d5 reaches the
* driver about as early as a rising one.
XMbuf5an inverted5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMbuf5ap inverted5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMbuf5bn buffered5 inverted5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMbuf5bp buffered5 inverted5 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbuf4an inverted4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf4ap inverted4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf4bn buffered4 inverted4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf4bp buffered4 inverted4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMbuf3an inverted3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf3ap inverted3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf3bn buffered3 inverted3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf3bp buffered3 inverted3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf2an inverted2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf2ap inverted2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf2bn buffered2 inverted2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf2bp buffered2 inverted2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf1an inverted1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf1ap inverted1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf1bn buffered1 inverted1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf1bp buffered1 inverted1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf0an inverted0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf0ap inverted0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf0bn buffered0 inverted0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf0bp buffered0 inverted0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bottom-plate drivers
* Two inverters per bit, the second between vrefp and vrefn, so a bit of 1 leaves its
* plate on vrefp. The first stage is about a fifth of the second.
* The last PMOS sit in an n-well of their own on vrefp. Without the 0.49 V of back bias that
* a well on vdda gave them they are 35 % narrower for the same settling, and the gate charge
* of the last stage is most of what the DAC draws from vdda.
* The last NMOS is a low-threshold device at three quarters of the scaled width. Its gate drive
* falls with vdda and its source sits on vrefn, so at ss a regular NMOS let the falling MSB plate
* trail the rising one by 55 ps. Mid-swing it now carries a third more current at ss and about
* the same at tt.
* The PMOS of bits 4, 3, 1 and 0 are 15 % over the binary scale. In an MSB step these bits hold
* their plates on vrefp against the kick from the top plate, and at scale they recovered later
* than the MSB plate settled.

* bit 5 driver, 0.40 ns to 0.1 LSB at ss
XMfirst5n bar5 buffered5 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XMfirst5p bar5 buffered5 vdda vdda sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 ad=2.523 as=2.523 pd=17.98 ps=17.98
XMlast5n plate5 bar5 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMlast5p plate5 bar5 vrefp vrefp sky130_fd_pr__pfet_01v8 w=41.6 l=0.15 ad=12.064 as=12.064 pd=83.78 ps=83.78

* bit 4 driver, half of bit 5
XMfirst4n bar4 buffered4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMfirst4p bar4 buffered4 vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMlast4n plate4 bar4 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlast4p plate4 bar4 vrefp vrefp sky130_fd_pr__pfet_01v8 w=24.05 l=0.15 ad=6.974 as=6.974 pd=48.68 ps=48.68

* bit 3 driver, quarter of bit 5
XMfirst3n bar3 buffered3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
XMfirst3p bar3 buffered3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMlast3n plate3 bar3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlast3p plate3 bar3 vrefp vrefp sky130_fd_pr__pfet_01v8 w=12.03 l=0.15 ad=3.489 as=3.489 pd=24.64 ps=24.64

* bit 2 driver, eighth of bit 5
* Bit 2 keeps its regular devices. Its 2 um NMOS is within 5 % of the scaled low-threshold one
* at ss, and scaling bit 2 like bits 4 and 3 gave no faster MSB settling.
XMfirst2n bar2 buffered2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfirst2p bar2 buffered2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMlast2n plate2 bar2 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlast2p plate2 bar2 vrefp vrefp sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* bit 1 driver, sixteenth of bit 5
XMfirst1n bar1 buffered1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfirst1p bar1 buffered1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMlast1n plate1 bar1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
XMlast1p plate1 bar1 vrefp vrefp sky130_fd_pr__pfet_01v8 w=2.99 l=0.15 ad=0.867 as=0.867 pd=6.56 ps=6.56

* bit 0 driver, thirty-second of bit 5, last NMOS at the kit minimum
XMfirst0n bar0 buffered0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfirst0p bar0 buffered0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlast0n plate0 bar0 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlast0p plate0 bar0 vrefp vrefp sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56

* unit capacitors, 2 um by 2 um
* one instance a unit, so every unit draws its own mismatch
* bit 5, 32 units
XC5_0 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_1 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_2 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_3 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_4 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_5 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_6 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_7 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_8 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_9 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_10 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_11 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_12 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_13 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_14 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_15 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_16 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_17 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_18 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_19 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_20 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_21 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_22 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_23 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_24 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_25 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_26 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_27 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_28 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_29 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_30 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5_31 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 4, 16 units
XC4_0 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_1 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_2 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_3 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_4 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_5 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_6 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_7 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_8 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_9 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_10 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_11 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_12 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_13 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_14 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4_15 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 3, 8 units
XC3_0 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_1 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_2 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_3 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_4 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_5 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_6 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_7 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 2, 4 units
XC2_0 top plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_1 top plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_2 top plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_3 top plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 1, 2 units
XC1_0 top plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_1 top plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 0, one unit
XC0_0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dummy unit on vrefn
XCdummy top vrefn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire estimate, top plate routing to switch and preamplifier
Cwire top vss 8f

.ends cdac
