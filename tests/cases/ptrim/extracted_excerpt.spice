* Excerpt of delay_bias as Magic extracts it, with lower-case inner nets and devices named X1 and X2
.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP START1 START2 OUT1 OUT2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=46.3768 ps=417.85999 w=2 l=4
X2 xunit1_n_discharge_1 START1 x1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.8
X100 x1 VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X195 x1 smpb1 VC1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.8
X246 x2 smpb2 VC2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.8
X309 x2 VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw32 OUT1 x1 3.5777e-16
Cw46 OUT2 x2 3.7277e-16
Cw284 VSS x1 7.55757e-14
Cw285 VSS x2 7.52381e-14
Cw492 smpb1 x1 6.42342e-15
Cw501 smpb2 x2 5.80813e-15
.ends delay_bias
