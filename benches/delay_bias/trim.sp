* delay_bias current trim over the 32 codes
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* Measure Iref into the block's own distribution diode
vref iref ibias 0

* Count through the codes, one every 10 us from 21 us
vcount0 count0 0 pulse(0 1 31u 10n 10n 9.99u 20u)
vcount1 count1 0 pulse(0 1 41u 10n 10n 19.99u 40u)
vcount2 count2 0 pulse(0 1 61u 10n 10n 39.99u 80u)
vcount3 count3 0 pulse(0 1 101u 10n 10n 79.99u 160u)
vcount4 count4 0 pulse(0 1 181u 10n 10n 159.99u 320u)
btrim0 trim0 0 v = v(vdd) * v(count0)
btrim1 trim1 0 v = v(vdd) * v(count1)
btrim2 trim2 0 v = v(vdd) * v(count2)
btrim3 trim3 0 v = v(vdd) * v(count3)
btrim4 trim4 0 v = v(vdd) * v(count4)

* Tie the pair trim and the delay units' inputs to VSS
xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias vss vss vss vss vss vss vss vss vss out1 out2 delay_bias

.control
set num_threads=1

* Power up and count
* The codes are stepped in a transient: a DC sweep of the stand-in schematic fell into spurious states at some codes
* and corners. uic starts every node at 0 V, so the core must start by itself; code 0 is sampled 20 us after the
* ramp, more than twice the slowest start of the start-up bench (7.9 us at ss_2v97).
option method=gear
tran 10u 341u 0 0.5u uic

* Rerun with finer steps after a jump outside the supplies
* Far outside its range the kit's xhigh_po model turns to negative resistance, and ngspice has jumped into
* such states at start-up, with the resistor chain near -230 V or v(sr) near +340 kV. A real v(sr) stays
* within the supplies.
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 10u 341u 0 0.2u uic
end

* Sample each code 9 us after its edge
* After the largest code steps Iref into the IBIAS diode of the extracted block was within 0.001 % 8 us after the
* edge.
linearize vref#branch xdut.sr
let current = vref#branch[3,34]

* Measure the steps and the range
let lsb = (current[31] - current[0]) / 31
let steps = current[1,31] - current[0,30]
let dnl = vecmax(abs(steps / lsb - 1))
let rising = vecmin(steps) gt 0
let down = 100 * (current[16] - current[0]) / current[16]
let up = 100 * (current[31] - current[16]) / current[16]

* Check the core at every code
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
let core_mv = 1000 * vecmin(xdut.sr[3,34])
let running = (core_mv gt 20) * (vecmax(xdut.sr[3,34]) lt 1)
let stopped = 1 - running

* Fail every figure when the core is off at any code
let dnl_lsb = dnl * running + 1000 * stopped
let monotonic = rising * running
let range_down_pct = down * running
let range_up_pct = up * running
let i16_ua = 1e6 * current[16]
print dnl_lsb monotonic range_down_pct range_up_pct i16_ua core_mv
.endc
.end
