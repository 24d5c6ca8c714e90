* Stand-in of delay_bias for the trim search, IREF = lsb_amps (36 + code) with SR held at sr_volts, or at
* 5 mV for the code off_code
.param lsb_amps = 40n
.param sr_volts = 0.085
.param off_code = -1
.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP
+ START1 START2 OUT1 OUT2
bcode code VSS v = (v(TRIM0) > 1.65 ? 1 : 0) + 2 * (v(TRIM1) > 1.65 ? 1 : 0) + 4 * (v(TRIM2) > 1.65 ? 1 : 0)
+ + 8 * (v(TRIM3) > 1.65 ? 1 : 0) + 16 * (v(TRIM4) > 1.65 ? 1 : 0)
bsr SR VSS v = abs(v(code) - {off_code}) < 0.5 ? 0.005 : {sr_volts}
biref VDD IREF i = {lsb_amps} * (36 + v(code))

* Load IBIAS like the distribution diode, 2 uA at about 1.13 V, and hold both outputs low
bdiode IBIAS VSS i = 18.4u * pow(max(v(IBIAS, VSS) - 0.8, 0), 2) + v(IBIAS, VSS) / 10meg
bout1 OUT1 VSS v = 0
bout2 OUT2 VSS v = 0
.ends
