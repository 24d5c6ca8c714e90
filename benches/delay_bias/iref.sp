* delay_bias trimmed reference current
vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* Measure Iref into the block's own distribution diode
vref iref ibias 0

* Set the trim code through five levels, which the search programs
vcount0 count0 0 pwl(0 0 22u 0 22.001u 1)
vcount1 count1 0 pwl(0 0 22u 0 22.001u 1)
vcount2 count2 0 pwl(0 0 22u 0 22.001u 1)
vcount3 count3 0 pwl(0 0 22u 0 22.001u 1)
vcount4 count4 0 pwl(0 0 22u 0 22.001u 1)
btrim0 trim0 0 v = v(vdd) * v(count0)
btrim1 trim1 0 v = v(vdd) * v(count1)
btrim2 trim2 0 v = v(vdd) * v(count2)
btrim3 trim3 0 v = v(vdd) * v(count3)
btrim4 trim4 0 v = v(vdd) * v(count4)

* Tie the pair trim and the delay units' inputs to VSS
xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias vss vss vss vss vss vss vss vss vss out1 out2 delay_bias

.control
set num_threads=1

* Search the code nearest 2.0 uA at 3.30 V, reading each code 9 us after it is set
* Each run is a transient from 0 V (uic), so the core must start by itself; the first code is read 20 us after the
* 1 us ramp, past the slowest start of the start-up bench (12.3 us at ss_2v97). Iref is linear in the
* code (trim_dnl at most 0.0072 LSB), so after codes 0 and 31 the search reads the four codes around the line's
* estimate, and the nearest of those is the nearest of all 32 while the code has a read neighbour on either side,
* which the deck checks. The trapezoidal rule rang in the supply and trim currents, so every run uses Gear.
option method=gear
let ramp = @vsup[pwl]
let vcorner = ramp[3]
alter @vsup[pwl] = [ 0 0 1u 3.3 ]
tran 1u 32u 0 0.5u uic

* Rerun with finer steps after a jump outside the supplies
* Far outside its range the kit's xhigh_po model turns to negative resistance, and ngspice has jumped into
* such states at start-up, with the resistor chain near -230 V or v(sr) near +340 kV. A real v(sr) stays
* within the supplies.
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 1u 32u 0 0.2u uic
end
meas tran iref_low find vref#branch at=21u
meas tran iref_high find vref#branch at=31u
meas tran core_low find xdut.sr at=21u
meas tran core_high find xdut.sr at=31u
set iref_low = $&iref_low
set iref_high = $&iref_high
set core_low = $&core_low
set core_high = $&core_high

* Read the four codes from one below the estimate
let estimate = floor(31 * (2e-6 - iref_low) / (iref_high - iref_low))
let first = estimate - 1
let first = (first gt 0) * first
let first = (first lt 28) * first + (first ge 28) * 28
let c0 = first
let c1 = first + 1
let c2 = first + 2
let c3 = first + 3
set c0 = $&c0
set c1 = $&c1
set c2 = $&c2
set c3 = $&c3
let b00 = c0 - 2 * floor(c0 / 2)
let b01 = c1 - 2 * floor(c1 / 2)
let b02 = c2 - 2 * floor(c2 / 2)
let b03 = c3 - 2 * floor(c3 / 2)
let b10 = floor(c0 / 2) - 2 * floor(c0 / 4)
let b11 = floor(c1 / 2) - 2 * floor(c1 / 4)
let b12 = floor(c2 / 2) - 2 * floor(c2 / 4)
let b13 = floor(c3 / 2) - 2 * floor(c3 / 4)
let b20 = floor(c0 / 4) - 2 * floor(c0 / 8)
let b21 = floor(c1 / 4) - 2 * floor(c1 / 8)
let b22 = floor(c2 / 4) - 2 * floor(c2 / 8)
let b23 = floor(c3 / 4) - 2 * floor(c3 / 8)
let b30 = floor(c0 / 8) - 2 * floor(c0 / 16)
let b31 = floor(c1 / 8) - 2 * floor(c1 / 16)
let b32 = floor(c2 / 8) - 2 * floor(c2 / 16)
let b33 = floor(c3 / 8) - 2 * floor(c3 / 16)
let b40 = floor(c0 / 16)
let b41 = floor(c1 / 16)
let b42 = floor(c2 / 16)
let b43 = floor(c3 / 16)
alter @vcount0[pwl] = [ 0 $&b00 22u $&b00 22.001u $&b01 32u $&b01 32.001u $&b02 42u $&b02 42.001u $&b03 ]
alter @vcount1[pwl] = [ 0 $&b10 22u $&b10 22.001u $&b11 32u $&b11 32.001u $&b12 42u $&b12 42.001u $&b13 ]
alter @vcount2[pwl] = [ 0 $&b20 22u $&b20 22.001u $&b21 32u $&b21 32.001u $&b22 42u $&b22 42.001u $&b23 ]
alter @vcount3[pwl] = [ 0 $&b30 22u $&b30 22.001u $&b31 32u $&b31 32.001u $&b32 42u $&b32 42.001u $&b33 ]
alter @vcount4[pwl] = [ 0 $&b40 22u $&b40 22.001u $&b41 32u $&b41 32.001u $&b42 42u $&b42 42.001u $&b43 ]
tran 1u 52u 0 0.5u uic
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 1u 52u 0 0.2u uic
end
meas tran iref_c0 find vref#branch at=21u
meas tran iref_c1 find vref#branch at=31u
meas tran iref_c2 find vref#branch at=41u
meas tran iref_c3 find vref#branch at=51u
meas tran core_c0 find xdut.sr at=21u
meas tran core_c1 find xdut.sr at=31u
meas tran core_c2 find xdut.sr at=41u
meas tran core_c3 find xdut.sr at=51u
set iref_c0 = $&iref_c0
set iref_c1 = $&iref_c1
set iref_c2 = $&iref_c2
set iref_c3 = $&iref_c3
set core_c0 = $&core_c0
set core_c1 = $&core_c1
set core_c2 = $&core_c2
set core_c3 = $&core_c3

* Pick the nearest of the six codes
setplot new
let trim_code = vector(6)
let read_ua = vector(6)
let read_mv = vector(6)
let trim_code[0] = 0
let trim_code[1] = 31
let trim_code[2] = $c0
let trim_code[3] = $c1
let trim_code[4] = $c2
let trim_code[5] = $c3
let read_ua[0] = 1e6 * $iref_low
let read_ua[1] = 1e6 * $iref_high
let read_ua[2] = 1e6 * $iref_c0
let read_ua[3] = 1e6 * $iref_c1
let read_ua[4] = 1e6 * $iref_c2
let read_ua[5] = 1e6 * $iref_c3
let read_mv[0] = 1000 * $core_low
let read_mv[1] = 1000 * $core_high
let read_mv[2] = 1000 * $core_c0
let read_mv[3] = 1000 * $core_c1
let read_mv[4] = 1000 * $core_c2
let read_mv[5] = 1000 * $core_c3
let miss = abs(read_ua - 2)
let code = vecmax((miss eq vecmin(miss)) * trim_code)

* The code needs a read neighbour on either side unless it is an end code
let below = vecmax(trim_code eq (code - 1)) + (code eq 0)
let above = vecmax(trim_code eq (code + 1)) + (code eq 31)
let bracketed = (below gt 0) * (above gt 0)
if bracketed eq 0
  echo the search did not read both neighbours of the nearest code
end
set code = $&code
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16)
let search_mv = vecmin(read_mv)
let search_high_mv = vecmax(read_mv)
set search_mv = $&search_mv
set search_high_mv = $&search_high_mv
set bracketed = $&bracketed

* Hold that code, start at 3.30 V, step the supply to the corner's at 30 us and read Iref 19 us later
alter @vsup[pwl] = [ 0 0 1u 3.3 30u 3.3 30.01u $&vcorner ]
alter @vcount0[pwl] = [ 0 $&bit0 1u $&bit0 ]
alter @vcount1[pwl] = [ 0 $&bit1 1u $&bit1 ]
alter @vcount2[pwl] = [ 0 $&bit2 1u $&bit2 ]
alter @vcount3[pwl] = [ 0 $&bit3 1u $&bit3 ]
alter @vcount4[pwl] = [ 0 $&bit4 1u $&bit4 ]
tran 1u 50u 0 0.5u uic
if (vecmin(v(xdut.sr)) lt -0.1) or (vecmax(v(xdut.sr)) gt 4)
  echo core resistor outside the supplies - rerun with 0.2 us steps
  tran 1u 50u 0 0.2u uic
end
meas tran iref find vref#branch at=49u
meas tran core_end find xdut.sr at=49u

* Check the core at every code read and at the corner supply
* The core's zero-current state leaves v(sr) near 0 V, against about 85 mV when it runs, so 20 mV splits the two;
* above 1 V the models are in one of their spurious states.
let core_mv = 1000 * core_end
let core_mv = (core_mv lt $search_mv) * core_mv + (core_mv ge $search_mv) * $search_mv
let running = (core_mv gt 20) * ($search_high_mv lt 1000) * (1000 * core_end lt 1000)

* Zero the current when the core is off at any code or the search missed a neighbour
let iref_ua = 1e6 * iref * running * $bracketed
let code = $code
print iref_ua code core_mv
.endc
.end
