.subckt delay_bias_flat NG OUT1
X0 NG.t0 NG.t1 NG.t2 OUT1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
R0 NG.t0 NG.n0 10
R1 NG.t1 NG.n0 20
R2 NG.t2 NG.n0 40
C0 NG.n0 OUT1 3f $ **FLOATING
.ends
