.subckt delay_bias_flat SR
R0 SR.t0 SR.t1 twelve
.ends
