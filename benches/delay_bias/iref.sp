* delay_bias trimmed reference current
vsup vdd 0 pwl(0 0 10u 3.3 341u 3.3 341.01u {vdd})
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

* Power up to 3.30 V and count, then hold the code nearest 2.0 uA while the supply moves to the corner's
* The codes are stepped in a transient: a DC sweep of the stand-in schematic fell into spurious states at some codes
* and corners. uic starts every node at 0 V, so the core must start by itself; code 0 is sampled 20 us after the
* ramp, more than twice the slowest start of the start-up bench (7.9 us at ss_2v97). The run halts after the count
* to set the code and goes on to read it at the corner supply.
option method=gear
stop when time > 341u
tran 10u 361u 0 0.5u uic

* Rerun with finer steps after a jump outside the supplies
* Far outside its range the kit's xhigh_po model turns to negative resistance, and ngspice has jumped into
* such states at start-up, with the resistor chain near -230 V or v(sr) near +340 kV. A real v(sr) stays
* within the supplies.
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 10u 361u 0 0.2u uic
end
set run = $curplot

* Sample each code 9 us after its edge and pick the code nearest 2.0 uA at 3.30 V
* After the largest code steps Iref into the IBIAS diode of the extracted block was within 0.001 % 8 us after the
* edge.
linearize vref#branch xdut.sr
let search = vref#branch[3,34]
let miss = abs(search - 2e-6)
let code = vecmax((miss eq vecmin(miss)) * vector(32))
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16)
set code = $&code
set bit0 = $&bit0
set bit1 = $&bit1
set bit2 = $&bit2
set bit3 = $&bit3
set bit4 = $&bit4

* Hold that code and read Iref 19 us after the supply step
setplot $run
alter @vcount0[pulse] = [ $bit0 $bit0 0 10n 10n 1u 2u ]
alter @vcount1[pulse] = [ $bit1 $bit1 0 10n 10n 1u 2u ]
alter @vcount2[pulse] = [ $bit2 $bit2 0 10n 10n 1u 2u ]
alter @vcount3[pulse] = [ $bit3 $bit3 0 10n 10n 1u 2u ]
alter @vcount4[pulse] = [ $bit4 $bit4 0 10n 10n 1u 2u ]
delete all
resume
linearize vref#branch xdut.sr
let iref = vref#branch[36]
let code = $code

* Check the core at every code of the count and at the corner supply
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
let core_mv = 1000 * vecmin(xdut.sr[3,36])
let running = (core_mv gt 20) * (vecmax(xdut.sr[3,36]) lt 1)

* Zero the current when the core is off at any code
let iref_ua = 1e6 * iref * running
print iref_ua code core_mv
.endc
.end
