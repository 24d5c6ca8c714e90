* Stand-in of delay_bias for the hand bench, with SR held at a known voltage
.param sr_volts = 0.085
.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP
+ START1 START2 OUT1 OUT2
vsr SR VSS {sr_volts}
rload IREF VSS 1meg

* Load IBIAS like the distribution diode, 2 uA at about 1.13 V, and hold both outputs low
bdiode IBIAS VSS i = 18.4u * pow(max(v(IBIAS, VSS) - 0.8, 0), 2) + v(IBIAS, VSS) / 10meg
bout1 OUT1 VSS v = 0
bout2 OUT2 VSS v = 0
.ends
