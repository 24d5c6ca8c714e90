.subckt delay_bias_flat SR
R0 SR.t0
.ends
