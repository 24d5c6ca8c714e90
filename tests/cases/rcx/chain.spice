.subckt delay_bias_flat SR OUT1
X0 SR.t0 OUT1 SR.t1 OUT1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
R0 SR.t0 SR.n1 100
R1 SR.n1 SR.n2 200
R2 SR.n2 SR.t1 300
C0 SR.n1 OUT1 1f
C1 SR.n2 OUT1 2f
.ends
