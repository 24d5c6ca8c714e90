* delay_bias delay units over the control range
vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref iref ibias 0

* Set the current trim code through five levels, which the search and then the cycles program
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

* Set pcode 8
vptrim0 ptrim0 0 0
vptrim1 ptrim1 0 0
vptrim2 ptrim2 0 0
bptrim3 ptrim3 0 v = v(vdd)

* Hold SMP and START low until the cycles run
vrun run 0 0

* Start cycle k at 1 + 4 (k - 1) us, from the operating point at the corner's supply
* A supply ramp would leave the gate line of the pair-trim legs settling for 12 us (1.7 mV short at 11.2 us at ss and
* 2.97 V). The operating point found the running core at the nine corners tried.
vsmpl smpl 0 pulse(0 1 1u 1n 1n 0.999u 4u)
bsmp smp 0 v = v(vdd) * v(smpl) * v(run)

* Raise START at 1.2 us and drop it at 3.5 us
* Cycle 16 holds START until 0.5 us into cycle 17's SMP, and cycle 17 drops it at 1.5 us, short of the delay.
vstartl startl 0 pwl(0 0 2.2u 0 2.201u 1 4.5u 1 4.501u 0
+ 6.2u 0 6.201u 1 8.5u 1 8.501u 0 10.2u 0 10.201u 1 12.5u 1 12.501u 0
+ 14.2u 0 14.201u 1 16.5u 1 16.501u 0 18.2u 0 18.201u 1 20.5u 1 20.501u 0
+ 22.2u 0 22.201u 1 24.5u 1 24.501u 0 26.2u 0 26.201u 1 28.5u 1 28.501u 0
+ 30.2u 0 30.201u 1 32.5u 1 32.501u 0 34.2u 0 34.201u 1 36.5u 1 36.501u 0
+ 38.2u 0 38.201u 1 40.5u 1 40.501u 0 42.2u 0 42.201u 1 44.5u 1 44.501u 0
+ 46.2u 0 46.201u 1 48.5u 1 48.501u 0 50.2u 0 50.201u 1 52.5u 1 52.501u 0
+ 54.2u 0 54.201u 1 56.5u 1 56.501u 0 58.2u 0 58.201u 1 60.5u 1 60.501u 0
+ 62.2u 0 62.201u 1 65.5u 1 65.501u 0
+ 66.2u 0 66.201u 1 66.5u 1 66.501u 0)
bstart1 start1 0 v = v(vdd) * v(startl) * v(run)
bstart2 start2 0 v = v(vdd) * v(startl) * v(run)

* Step VC at 2.0 us of the cycle before, while SMP is low
* Cycles 1 to 11 run 2.0 to 3.0 V on both units, 12 to 15 cross them, 16 is at 2.5 V and 17 at 3.0 V.
vvc1 vc1 0 pwl(0 0 1u 2.0 3u 2.0 3.001u 2.1 7u 2.1 7.001u 2.2
+ 11u 2.2 11.001u 2.3 15u 2.3 15.001u 2.4 19u 2.4 19.001u 2.5 23u 2.5 23.001u 2.6
+ 27u 2.6 27.001u 2.7 31u 2.7 31.001u 2.8 35u 2.8 35.001u 2.9 39u 2.9 39.001u 3.0
+ 43u 3.0 43.001u 2.0 47u 2.0 47.001u 3.0 59u 3.0 59.001u 2.5 63u 2.5 63.001u 3.0)
vvc2 vc2 0 pwl(0 0 1u 2.0 3u 2.0 3.001u 2.1 7u 2.1 7.001u 2.2
+ 11u 2.2 11.001u 2.3 15u 2.3 15.001u 2.4 19u 2.4 19.001u 2.5 23u 2.5 23.001u 2.6
+ 27u 2.6 27.001u 2.7 31u 2.7 31.001u 2.8 35u 2.8 35.001u 2.9 39u 2.9 39.001u 3.0
+ 51u 3.0 51.001u 2.0 55u 2.0 55.001u 3.0 59u 3.0 59.001u 2.5 63u 2.5 63.001u 3.0)

xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc1 vc2 smp start1 start2
+ out1 out2 delay_bias

* Start the operating point near the running core: the tt_3v30 solution, with the PMOS side tracking the supply
* From zero, Newton's method failed at 249 of 250 corner and supply cases and fell back to gmin stepping, whose
* iterates overflowed the kit's poly body resistor in 3 (out of range for ^), an error that voids the run. With
* these guesses it converged directly at 241 and found the same core (doc/design_review.rst, case OP-1).
.nodeset v(xdut.pg)={vdd-1.33} v(xdut.ng)=1.0 v(xdut.sr)=0.085 v(xdut.su)=0.01 v(xdut.vcasp)={vdd-1.7}
+ v(xdut.tn)=0.9 v(xdut.tp)={vdd-1.2} v(xdut.vcn)=1.5 v(ibias)=1.15 v(xdut.da)={vdd-1.55} v(xdut.ain)={vdd-1.23}
+ v(xdut.aout)={vdd-1.47} v(xdut.sm1)=0.45 v(xdut.sm2)=0.45 v(xdut.x1)=0.3 v(xdut.x2)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the corner supply and search at 3.30 V
let ramp = @vsup[pwl]
let vcorner = ramp[3]
alter @vsup[pwl] = [ 0 0 1u 3.3 ]

* Search the code nearest 2.0 uA at 3.30 V, reading the first code 20 us after the ramp and each other code 9 us
* after it is set
* At 18 us the first code still read 1.3 % low at tt_rchi_3v30, where the core starts slowest.
* Iref is linear in the code (trim_dnl at most 0.0043 LSB), so after codes 0 and 31 the search reads the four codes
* around the line's estimate, and the nearest of those is the nearest of all 32; vcdu.py checks that it has a read
* code on either side. After the largest code steps Iref on the extracted block was 0.33 % short 5 us after the
* step and within 0.001 % after 8 us. The trapezoidal rule rang in the supply and trim currents, alternating by 3 %
* of Iref from one step to the next, so every run uses Gear.
option method=gear
tran 1u 32u 0 0.5u uic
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

* Keep the six read codes, Iref and the core for the post script, and pick the nearest
setplot new
let trim_code = vector(6)
let iref_ua = vector(6)
let core_mv = vector(6)
let trim_code[0] = 0
let trim_code[1] = 31
let trim_code[2] = $c0
let trim_code[3] = $c1
let trim_code[4] = $c2
let trim_code[5] = $c3
let iref_ua[0] = 1e6 * $iref_low
let iref_ua[1] = 1e6 * $iref_high
let iref_ua[2] = 1e6 * $iref_c0
let iref_ua[3] = 1e6 * $iref_c1
let iref_ua[4] = 1e6 * $iref_c2
let iref_ua[5] = 1e6 * $iref_c3
let core_mv[0] = 1000 * $core_low
let core_mv[1] = 1000 * $core_high
let core_mv[2] = 1000 * $core_c0
let core_mv[3] = 1000 * $core_c1
let core_mv[4] = 1000 * $core_c2
let core_mv[5] = 1000 * $core_c3
wrdata search.txt iref_ua core_mv
let miss = abs(iref_ua - 2)
let code = vecmax((miss eq vecmin(miss)) * trim_code)

* Set the code, the corner supply and release SMP and START
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16)
alter @vcount0[pwl] = [ 0 $&bit0 1u $&bit0 ]
alter @vcount1[pwl] = [ 0 $&bit1 1u $&bit1 ]
alter @vcount2[pwl] = [ 0 $&bit2 1u $&bit2 ]
alter @vcount3[pwl] = [ 0 $&bit3 1u $&bit3 ]
alter @vcount4[pwl] = [ 0 $&bit4 1u $&bit4 ]
alter @vsup[pwl] = [ 0 $&vcorner 1u $&vcorner ]
alter vrun dc = 1

* Run the 17 cycles at default tolerances
* Every OUT edge then comes about 2.4 ns early against a 0.5 ns run at tight tolerances, the same to 0.2 ns for
* every edge (the steps bench), which the slopes, residuals and differences below do not see. The tight tolerances
* took four times the CPU time.
option method=gear
tran 10n 69u 0 10n
wrdata vcdu.txt v(out1) v(out2) v(start1) v(start2) v(smp) v(vc1) v(vc2) v(xdut.x1) v(xdut.x2) i(vsup) v(xdut.sr) v(vdd)
.endc
.end
