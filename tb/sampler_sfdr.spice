sampler_sfdr: both samplers with their eight DACs on a near-Nyquist full-scale sine

* References are 0.9 V +- 0.4 V / alpha with the typical array gain (alpha = 0.9656 at tt,
* preamplifiers in reset), and stay the same at every corner.
.param vrefp_value = 1.3143
.param vrefn_value = 0.4857
.param fin = {31 / 64 * 100e6}

* Held errors must stay well under 0.1 % of full scale to resolve spurs near -70 dBc.
.option reltol=1e-4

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

* input, 1.6 Vpp differential at 0.9 V
Vinp inp_source 0 SIN(0.9 0.4 {fin} 0 0 0)
Rinp inp_source vinp 25
Vinn inn_source 0 SIN(0.9 -0.4 {fin} 0 0 0)
Rinn inn_source vinn 25

* sample clock, track for the first 2 ns of every 10 ns
Vsample sample_source 0 PULSE(0 {vdd} 0 100p 100p 1.9n 10n)
Rsample sample_source sample 50
* sample wire from the logic to both samplers, from the floorplan
Cwire_sample sample vss 27.5f

* samplers
Xsampler_p vinp top_p0 top_p1 top_p2 top_p3 sample vdda vss sampler
Xsampler_n vinn top_n0 top_n1 top_n2 top_n3 sample vdda vss sampler

* DACs held at the track preset
Vhigh high 0 {vdd}
Xdac_p0 top_p0 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_p1 top_p1 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_p2 top_p2 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_p3 top_p3 high vss vss vss vss vss vrefp vrefn vdda vss cdac
Xdac_n0 top_n0 vss high high high high high vrefp vrefn vdda vss cdac
Xdac_n1 top_n1 vss high high high high high vrefp vrefn vdda vss cdac
Xdac_n2 top_n2 vss high high high high high vrefp vrefn vdda vss cdac
Xdac_n3 top_n3 vss high high high high high vrefp vrefn vdda vss cdac

* preamplifiers in reset as the top-plate load
Xpreamp0 top_p0 top_n0 out_p0 out_n0 vss vss vdda vss preamp
Xpreamp1 top_p1 top_n1 out_p1 out_n1 vss vss vdda vss preamp
Xpreamp2 top_p2 top_n2 out_p2 out_n2 vss vss vdda vss preamp
Xpreamp3 top_p3 top_n3 out_p3 out_n3 vss vss vdda vss preamp

* 65 periods, the first left out by the figure script
.control
save v(sample) v(top_p0) v(top_n0) v(vinp) v(vinn)
tran 10p 650n 0 50p
write sampler.raw v(sample) v(top_p0) v(top_n0) v(vinp) v(vinn)
.endc

.end
