* delay_bias start-up on fast and slow supply ramps
vsup vdd 0 pwl(0 0 10u {vdd})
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

* Read the corner supply from the ramp
let ramp = @vsup[pwl]
let vcorner = ramp[3]

* Ramp VDD in 10 us, reaching 90 % at 9 us
* uic starts every node at 0 V, so the core must start by itself. Gear matters here: trapezoidal steps of 0.5 us left
* Iref off by several percent for hundreds of microseconds, which reads as a slow start. Far outside its range the
* kit's xhigh_po model turns to negative resistance, and ngspice has jumped into such states at start-up, with the
* resistor chain near -230 V or v(sr) near +340 kV; a real v(sr) stays within the supplies, so a ramp that leaves
* them is rerun with finer steps.
option method=gear
tran 0.1u 409u 0 0.5u uic
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.1 us steps
  tran 0.1u 409u 0 0.1u uic
end
set fast = $curplot

* Measure 200 us past 90 % and the settling to 1 %
meas tran fast_200 find i(vref) at=209u
let final = i(vref)[length(time) - 1]
let outside = abs(i(vref) - final) gt 0.01 * abs(final)
let last = vecmax(outside * vector(length(time)))
let settle = time[last + 1] - 9u
let settle_us = 1e6 * (settle + abs(settle)) / 2
let end_mv = 1000 * v(xdut.sr)[length(time) - 1]
let near = abs(fast_200 - final) le 0.05 * abs(final)
let started = near * (end_mv gt 20) * (end_mv lt 1000)

* Ramp VDD in 1 ms, reaching 90 % at 900 us
alter @vsup[pwl] = [ 0 0 1m $&vcorner ]
tran 1u 1300u 0 1u uic
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 1u 1300u 0 0.2u uic
end

* Measure 200 us past 90 % and the settling to 1 %
meas tran slow_200 find i(vref) at=1100u
let final = i(vref)[length(time) - 1]
let outside = abs(i(vref) - final) gt 0.01 * abs(final)
let last = vecmax(outside * vector(length(time)))
let settle = time[last + 1] - 900u
let settle_us = 1e6 * (settle + abs(settle)) / 2
let end_mv = 1000 * v(xdut.sr)[length(time) - 1]
let near = abs(slow_200 - final) le 0.05 * abs(final)
let started = near * (end_mv gt 20) * (end_mv lt 1000)

* Combine the two ramps
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
* A ramp that ends with the core off has no final value to settle to, so its time is set far past the run.
let fast_mv = {$fast}.end_mv
let core_mv = (fast_mv + end_mv - abs(fast_mv - end_mv)) / 2
let highest_mv = (fast_mv + end_mv + abs(fast_mv - end_mv)) / 2
let running = (core_mv gt 20) * (highest_mv lt 1000)
let started = started * {$fast}.started
let settle_fast_us = {$fast}.settle_us
let settle_slow_us = settle_us
let longer = (settle_fast_us + settle_slow_us + abs(settle_fast_us - settle_slow_us)) / 2
let t_start_us = longer * running + 1000 * (1 - running)
let final_fast_ua = 1e6 * {$fast}.final
let final_slow_ua = 1e6 * final
print started t_start_us settle_fast_us settle_slow_us final_fast_ua final_slow_ua core_mv
.endc
.end
