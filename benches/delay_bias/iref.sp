* delay_bias trimmed reference current
vsup vdd 0 pwl(0 0 10u 3.3 865u 3.3 865.01u {vdd})
vss vss 0 0

* Hold IREF at 1.1 V, and below VDD while it ramps
* The diode this stands in for sits near 0 V until the supply is up; a fixed 1.1 V would forward-bias the output
* drain at t = 0.
bhold hold 0 v = min(1.1, v(vdd))
vref iref hold 0

* Count through the codes twice, one every 20 us from 225 us
vcount0 count0 0 pulse(0 1 245u 10n 10n 19.99u 40u)
vcount1 count1 0 pulse(0 1 265u 10n 10n 39.99u 80u)
vcount2 count2 0 pulse(0 1 305u 10n 10n 79.99u 160u)
vcount3 count3 0 pulse(0 1 385u 10n 10n 159.99u 320u)
vcount4 count4 0 pulse(0 1 545u 10n 10n 319.99u 640u)
btrim0 trim0 0 v = v(vdd) * v(count0)
btrim1 trim1 0 v = v(vdd) * v(count1)
btrim2 trim2 0 v = v(vdd) * v(count2)
btrim3 trim3 0 v = v(vdd) * v(count3)
btrim4 trim4 0 v = v(vdd) * v(count4)

xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref delay_bias

.control
set num_threads=1

* Power up to 3.30 V, count, then count again at the corner supply
* The codes are stepped in a transient: a DC sweep of the stand-in schematic fell into spurious states at some codes
* and corners. uic starts every node at 0 V, so the core must start by itself; code 0 is sampled 230 us after the
* ramp, which leaves room for a slow start. Gear keeps the current through the hold from ringing.
option method=gear
tran 20u 1505u 0 0.5u uic

* Rerun with finer steps after a jump outside the supplies
* Far outside its range the kit's xhigh_po model turns to negative resistance, and ngspice has jumped into
* such states at start-up, with the resistor chain near -230 V or v(sr) near +340 kV. A real v(sr) stays
* within the supplies.
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 20u 1505u 0 0.2u uic
end

* Sample each code 15 us after its edge
linearize vref#branch xdut.sr
let search = vref#branch[12,43]
let corner = vref#branch[44,75]

* Pick the code nearest 2.0 uA at 3.30 V and read it at the corner supply
let miss = abs(search - 2e-6)
let code = vecmax((miss eq vecmin(miss)) * vector(32))
let iref = corner[code]

* Check the core at every code of both counts
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
let core_mv = 1000 * vecmin(xdut.sr[12,75])
let running = (core_mv gt 20) * (vecmax(xdut.sr[12,75]) lt 1)

* Zero the current when the core is off at any code
let iref_ua = 1e6 * iref * running
print iref_ua code core_mv
.endc
.end
