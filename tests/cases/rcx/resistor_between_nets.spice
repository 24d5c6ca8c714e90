.subckt delay_bias_flat SR OUT1
R0 SR.t0 OUT1.t1 12.5
.ends
