* two matched groups in one cell, with a cascode level that takes no offset
.subckt delay_bias_core_nmos IN OUT1 OUT2 VCAS SIN SOUT1 SOUT2 VSS
xmref_0_0 mref_0_0 IN SIN VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
xmref_0_1 IN VCAS mref_0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
xmref_1_0 mref_1_0 IN SIN VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
xmref_1_1 IN VCAS mref_1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
xmout1_0_0 mout1_0_0 IN SOUT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
xmout1_0_1 OUT1 VCAS mout1_0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w='3' l='12' nf='1' m='1'
.ends delay_bias_core_nmos
.subckt delay_bias_trim IN OUT VDD
xmin IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w='0.5' l='20' nf='1' m='24'
.ends
