* Stand-in of delay_bias for the pair-trim bench: each X node holds 1.05 pF and its wiring, tracks VCn while SMP
* is high and sinks In while STARTn is high, with I2 = ratio I1 + (pcode - 8) plsb
.param i1 = 2u
.param ratio = 1
.param plsb = 12n
.param drop_code = -1
.param drop = 0
.param dead_code = -1
.param sr_volts = 0.085

.subckt pair_mim TOP VSS
cmim TOP VSS 1.05p
.ends

.subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 PTRIM3 VC1 VC2 SMP
+ START1 START2 OUT1 OUT2

* Hold the core and the reference, and load IBIAS like the distribution diode
vsr SR VSS {sr_volts}
biref VDD IREF i = 2u
bdiode IBIAS VSS i = 18.4u * pow(max(v(IBIAS, VSS) - 0.8, 0), 2) + v(IBIAS, VSS) / 10meg
bout1 OUT1 VSS v = 0
bout2 OUT2 VSS v = 0

* Decode the pair trim
bpcode pcode VSS v = (v(PTRIM0, VSS) > 1.65 ? 1 : 0) + 2 * (v(PTRIM1, VSS) > 1.65 ? 1 : 0)
+ + 4 * (v(PTRIM2, VSS) > 1.65 ? 1 : 0) + 8 * (v(PTRIM3, VSS) > 1.65 ? 1 : 0)
bi2 i2 VSS v = {ratio} * {i1} + (v(pcode) - 8) * {plsb} - (abs(v(pcode) - {drop_code}) < 0.5 ? {drop} : 0)
+ - (abs(v(pcode) - {dead_code}) < 0.5 ? {ratio} * {i1} + (v(pcode) - 8) * {plsb} : 0)

* Sampling capacitors and their wiring
xcap1 X1 VSS pair_mim
xcap2 X2 VSS pair_mim
cwire1 X1 VSS 0f
cwire2 X2 VSS 0f

* Track while SMP is high, sink while START is high, fading out near VSS
btrack1 X1 VSS i = v(SMP, VSS) > 1.65 ? 1m * (v(X1, VSS) - v(VC1, VSS)) : 0
btrack2 X2 VSS i = v(SMP, VSS) > 1.65 ? 1m * (v(X2, VSS) - v(VC2, VSS)) : 0
bsink1 X1 VSS i = v(START1, VSS) > 1.65 ? {i1} * min(max(v(X1, VSS) / 0.2, 0), 1) : 0
bsink2 X2 VSS i = v(START2, VSS) > 1.65 ? v(i2) * min(max(v(X2, VSS) / 0.2, 0), 1) : 0
.ends
