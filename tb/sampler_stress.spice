sampler_stress: device voltages and held samples of both samplers on an over-range input

* References are 0.9 V +- 0.4 V / alpha with the typical array gain, as in the SFDR bench.
.param vrefp_value = 1.3143
.param vrefn_value = 0.4857

* Gear integration, because trapezoidal ringing on lightly loaded clock nodes would read
* as overshoot in the device voltages.
.option method=gear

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

* input, 2.4 V differential over-range, 0.3 V and 1.5 V a side
* The input moves only in hold (2 ns to 7 ns after each sampling edge) and rests at
* either extreme through the next track phase and sampling edge, so every sample
* sees the opposite extreme at the start of track.
Vinp inp_source 0 PULSE(0.3 1.5 4n 5n 5n 5n 20n)
Rinp inp_source vinp 25
Vinn inn_source 0 PULSE(1.5 0.3 4n 5n 5n 5n 20n)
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

* six samples after the first, three at each extreme
.control
tran 10p 64n 0 50p

define larger(x, y) (x + y + abs(x - y)) / 2
define device(d, g, s) larger(larger(abs(g - s), abs(g - d)), abs(d - s))

* largest |Vgs|, |Vgd| or |Vds| of every sampler device
* The list follows the devices of the sampler cell, drain, gate and source.
let worst = 0 * time
foreach side p n
  let vin = v(vin{$side})
  let top0 = v(top_{$side}0)
  let top1 = v(top_{$side}1)
  let top2 = v(top_{$side}2)
  let top3 = v(top_{$side}3)
  let hold = v(xsampler_{$side}.hold)
  let track = v(xsampler_{$side}.track)
  let late = v(xsampler_{$side}.late)
  let boost_top = v(xsampler_{$side}.boost_top)
  let boost_bot = v(xsampler_{$side}.boost_bot)
  let gate = v(xsampler_{$side}.gate)
  let upper = v(xsampler_{$side}.upper)
  let mid = v(xsampler_{$side}.mid)
  let pgate = v(xsampler_{$side}.pgate)
  let shield = v(xsampler_{$side}.shield)

  let worst = larger(worst, device(hold, sample, vss))
  let worst = larger(worst, device(hold, sample, vdda))
  let worst = larger(worst, device(track, hold, vss))
  let worst = larger(worst, device(track, hold, vdda))
  let worst = larger(worst, device(late, track, vss))
  let worst = larger(worst, device(late, track, vdda))
  let worst = larger(worst, device(boost_bot, hold, vss))
  let worst = larger(worst, device(vdda, gate, boost_top))
  let worst = larger(worst, device(boost_bot, late, vss))
  let worst = larger(worst, device(gate, boost_top, upper))
  let worst = larger(worst, device(upper, vdda, mid))
  let worst = larger(worst, device(mid, hold, vss))
  let worst = larger(worst, device(gate, pgate, boost_top))
  let worst = larger(worst, device(shield, track, vdda))
  let worst = larger(worst, device(pgate, vss, shield))
  let worst = larger(worst, device(pgate, track, boost_bot))
  let worst = larger(worst, device(pgate, gate, boost_bot))
  let worst = larger(worst, device(vin, gate, boost_bot))
  let worst = larger(worst, device(top0, gate, vin))
  let worst = larger(worst, device(top1, gate, vin))
  let worst = larger(worst, device(top2, gate, vin))
  let worst = larger(worst, device(top3, gate, vin))
end
let max_stress_v = vecmax(worst)

* held differential sample against the input, 0.85 ns to 1.15 ns after each sampling edge
* The first sample is left out because it starts from the operating point. The row allows
* half an LSB, 12.5 mV. A switch that loses its gate drive at either extreme, or starts
* track late, leaves tens of millivolts of the previous sample on the plates.
let phase = time - 10n * floor(time / 10n)
let window = (phase gt 2.9n) and (phase lt 3.2n) and (time gt 10n)
let input = v(inp_source) - v(inn_source)
let error = 0 * time
foreach plate 0 1 2 3
  let error = larger(error, window * abs(v(top_p{$plate}) - v(top_n{$plate}) - input))
end
let hold_error_mv = 1000 * vecmax(error)

print max_stress_v hold_error_mv
.endc

.end
