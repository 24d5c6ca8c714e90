* Stand-in of delay_bias whose LSB copies a kit NMOS at Vgs = 1.5 V, about 39.8 nA at tt, so that the FET
* corner moves the searched code
.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP
+ START1 START2 OUT1 OUT2
vsr SR VSS 0.085
vgate gate VSS 1.5
vsense VDD drain 0
xlsb drain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
biref VDD IREF i = 3.5578e-3 * i(vsense) * (36 + (v(TRIM0) > 1.65 ? 1 : 0) + 2 * (v(TRIM1) > 1.65 ? 1 : 0)
+ + 4 * (v(TRIM2) > 1.65 ? 1 : 0) + 8 * (v(TRIM3) > 1.65 ? 1 : 0) + 16 * (v(TRIM4) > 1.65 ? 1 : 0))

* Load IBIAS like the distribution diode, 2 uA at about 1.13 V, and hold both outputs low
bdiode IBIAS VSS i = 18.4u * pow(max(v(IBIAS, VSS) - 0.8, 0), 2) + v(IBIAS, VSS) / 10meg
bout1 OUT1 VSS v = 0
bout2 OUT2 VSS v = 0
.ends
