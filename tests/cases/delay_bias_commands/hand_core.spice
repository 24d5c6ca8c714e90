* Stand-in of delay_bias for the hand bench, with SR held at a known voltage
.param sr_volts = 0.085
.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF
vsr SR VSS {sr_volts}
rload IREF VSS 1meg
.ends
