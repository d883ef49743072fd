* full-scale input ramp, half an LSB a conversion, a quarter LSB from each code edge
.param ramp_start={-0.79375 - 0.0125*first_sample/tconversion}
.param ramp_stop={-0.79375 + 0.0125*(tstop - first_sample)/tconversion}
vinp src_p 0 pwl(0 {0.9 + ramp_start/2} {tstop} {0.9 + ramp_stop/2})
vinn src_n 0 pwl(0 {0.9 - ramp_start/2} {tstop} {0.9 - ramp_stop/2})
