.subckt delay_bias_flat SR OUT1
X0 SR.t0 OUT1 SR.t1 OUT1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
R0 SR.t0 SR.t1 100
C0 SR.t0 OUT1 one
.ends
