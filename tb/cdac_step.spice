cdac_step: bit steps, gain and MSB settling of one differential DAC pair

* References are 0.9 V +- 0.4 V / alpha with the typical array gain (alpha = 0.9656 at tt,
* preamplifiers in reset), and stay the same at every corner.
.param vrefp_value = 1.3143
.param vrefn_value = 0.4857
.param edge = 100p

* supplies and references
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vground ground 0 0
Rground ground vss 1
Vrefp refp_source 0 {vrefp_value}
Rrefp refp_source vrefp 10
Vrefn refn_source 0 {vrefn_value}
Rrefn refn_source vrefn 10
XCdecap_p vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdecap_n vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* input at common mode
Vinp inp_source 0 0.9
Rinp inp_source vinp 25
Vinn inn_source 0 0.9
Rinn inn_source vinn 25

* one track phase, sampling edge near 2.6 ns
Vsample sample_source 0 PULSE(0 {vdd} 0.5n {edge} {edge} 2n 1u)
Rsample sample_source sample 50
* sample wire from the logic to both samplers, from the floorplan
Cwire_sample sample vss 27.5f

* samplers
Xsampler_p vinp top_p0 top_p1 top_p2 top_p3 sample vdda vss sampler
Xsampler_n vinn top_n0 top_n1 top_n2 top_n3 sample vdda vss sampler

* DAC 0 pair, the one under test
* P code 32, 0, 32, 48, 56, 60, 62, 63 at 4 ns intervals, N code its complement
Vp5 p5s 0 PWL(0 {vdd} 4n {vdd} {4n+edge} 0 8n 0 {8n+edge} {vdd})
Vp4 p4s 0 PWL(0 0 12n 0 {12n+edge} {vdd})
Vp3 p3s 0 PWL(0 0 16n 0 {16n+edge} {vdd})
Vp2 p2s 0 PWL(0 0 20n 0 {20n+edge} {vdd})
Vp1 p1s 0 PWL(0 0 24n 0 {24n+edge} {vdd})
Vp0 p0s 0 PWL(0 0 28n 0 {28n+edge} {vdd})
Vn5 n5s 0 PWL(0 0 4n 0 {4n+edge} {vdd} 8n {vdd} {8n+edge} 0)
Vn4 n4s 0 PWL(0 {vdd} 12n {vdd} {12n+edge} 0)
Vn3 n3s 0 PWL(0 {vdd} 16n {vdd} {16n+edge} 0)
Vn2 n2s 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0)
Vn1 n1s 0 PWL(0 {vdd} 24n {vdd} {24n+edge} 0)
Vn0 n0s 0 PWL(0 {vdd} 28n {vdd} {28n+edge} 0)
Rp5 p5s p5 50
Rp4 p4s p4 50
Rp3 p3s p3 50
Rp2 p2s p2 50
Rp1 p1s p1 50
Rp0 p0s p0 50
Rn5 n5s n5 50
Rn4 n4s n4 50
Rn3 n3s n3 50
Rn2 n2s n2 50
Rn1 n1s n1 50
Rn0 n0s n0 50
* code wires of the longest runs in the floorplan (dacn0 13.8 fF, dacp3 13.7 fF)
Cwire_p5 p5 vss 13.8f
Cwire_p4 p4 vss 13.8f
Cwire_p3 p3 vss 13.8f
Cwire_p2 p2 vss 13.8f
Cwire_p1 p1 vss 13.8f
Cwire_p0 p0 vss 13.8f
Cwire_n5 n5 vss 13.8f
Cwire_n4 n4 vss 13.8f
Cwire_n3 n3 vss 13.8f
Cwire_n2 n2 vss 13.8f
Cwire_n1 n1 vss 13.8f
Cwire_n0 n0 vss 13.8f
Xdac_p0 top_p0 p5 p4 p3 p2 p1 p0 vrefp vrefn vdda vss cdac
Xdac_n0 top_n0 n5 n4 n3 n2 n1 n0 vrefp vrefn vdda vss cdac

* DACs 1 to 3 held at the track preset
Vhigh high 0 {vdd}
Xdac_p1 top_p1 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_p2 top_p2 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_p3 top_p3 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_n1 top_n1 vss high high high high high vrefp vrefn vdda vss cdac
Xdac_n2 top_n2 vss high high high high high vrefp vrefn vdda vss cdac
Xdac_n3 top_n3 vss high high high high high vrefp vrefn vdda vss cdac

* preamplifiers in reset as the top-plate load
Xpreamp0 top_p0 top_n0 out_p0 out_n0 vss vss vdda vss preamp
Xpreamp1 top_p1 top_n1 out_p1 out_n1 vss vss vdda vss preamp
Xpreamp2 top_p2 top_n2 out_p2 out_n2 vss vss vdda vss preamp
Xpreamp3 top_p3 top_n3 out_p3 out_n3 vss vss vdda vss preamp

.control
save v(top_p0) v(top_n0) v(p5) v(vrefp) v(vrefn) v(high)
tran 2p 32n 0 10p

let diff = v(top_p0) - v(top_n0)
meas tran level0 find diff at=7.9n
meas tran level32 find diff at=11.9n
meas tran level48 find diff at=15.9n
meas tran level56 find diff at=19.9n
meas tran level60 find diff at=23.9n
meas tran level62 find diff at=27.9n
meas tran level63 find diff at=31.9n

let step5_mv = 1000 * (level32 - level0)
let step4_mv = 1000 * (level48 - level32)
let step3_mv = 1000 * (level56 - level48)
let step2_mv = 1000 * (level60 - level56)
let step1_mv = 1000 * (level62 - level60)
let step0_mv = 1000 * (level63 - level62)
meas tran refp find v(vrefp) at=31.9n
meas tran refn find v(vrefn) at=31.9n
let alpha = (level63 - level0) / (2 * 63 / 64 * (refp - refn))

* settling of the MSB step, measured from the d5 edge at the DAC input
let error = abs(diff - level32)
meas tran logic_high find v(high) at=1n
let half = logic_high / 2
meas tran edge5 when v(p5)=$&half rise=1 from=7n
meas tran settled when error=2.5m fall=last from=8n to=12n
let settle_ns = 1e9 * (settled - edge5)

print step5_mv step4_mv step3_mv step2_mv step1_mv step0_mv
print alpha settle_ns
.endc

.end
