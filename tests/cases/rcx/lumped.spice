.subckt delay_bias_flat NG OUT1
X0 NG NG NG OUT1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
C0 NG OUT1 2.5f
C1 a_10_20# OUT1 1f $ **FLOATING
.ends
