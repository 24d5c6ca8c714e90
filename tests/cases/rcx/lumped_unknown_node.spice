.subckt delay_bias_flat NG OUT1
C0 SU OUT1 2.5f
.ends
