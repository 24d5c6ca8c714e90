* delay_bias line sensitivity at code 16
vsup vdd 0 pwl(0 0 10u {vdd} 205u {vdd} 205.01u 3.0 245u 3.0 245.01u 3.1 265u 3.1 265.01u 3.2 285u 3.2
+ 285.01u 3.3 305u 3.3 305.01u 3.4 325u 3.4 325.01u 3.5 345u 3.5 345.01u 3.6)
vss vss 0 0

* Measure Iref into the block's own distribution diode
vref iref ibias 0

* Set code 16 with the trim inputs following VDD
vcode code 0 16
btrim0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* Tie the pair trim and the delay units' inputs to VSS
xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias vss vss vss vss vss vss vss vss vss out1 out2 delay_bias

.control
set num_threads=1

* Power up to the corner supply, drop to 3.0 V at 205 us, then step by 0.1 V every 20 us up to 3.6 V
* The staircase takes the place of the corner's supply after start-up. It is stepped in a transient: a DC
* sweep of the stand-in schematic fell into spurious states at -40 C. uic starts every node at 0 V, so the core
* must start by itself, and 195 us leaves room for a slow start.
option method=gear
tran 20u 365u 0 0.5u uic

* Rerun with finer steps after a jump outside the supplies
* Far outside its range the kit's xhigh_po model turns to negative resistance, and ngspice has jumped into
* such states at start-up, with the resistor chain near -230 V or v(sr) near +340 kV. A real v(sr) stays
* within the supplies.
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 20u 365u 0 0.2u uic
end

* Sample each supply 15 us after its edge
linearize vref#branch xdut.sr
let current = vref#branch[12,18]

* Take the largest step against the current at 3.30 V
let steps = current[1,6] - current[0,5]
let sens = 100 * vecmax(abs(steps)) / (current[3] * 0.1)

* Check the core at every supply
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
let core_mv = 1000 * vecmin(xdut.sr[12,18])
let running = (core_mv gt 20) * (vecmax(xdut.sr[12,18]) lt 1)

* Fail the figure when the core is off at any supply
let sens_pct_per_v = sens * running + 1000 * (1 - running)
let iref_ua = 1e6 * current[3]
print sens_pct_per_v iref_ua core_mv
.endc
.end
