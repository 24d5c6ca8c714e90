* delay_bias delay units over the control range
vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref iref ibias 0

* Count the current trim codes, one every 10 us from 1 us
* Each code is read 9 us after its edge, on the 10 us grid of the search run. After the largest code steps Iref on the
* extracted block was 0.33 % short 5 us after the edge and within 0.001 % after 8 us.
vcount0 count0 0 pulse(0 1 11u 1n 1n 9.999u 20u)
vcount1 count1 0 pulse(0 1 21u 1n 1n 19.999u 40u)
vcount2 count2 0 pulse(0 1 41u 1n 1n 39.999u 80u)
vcount3 count3 0 pulse(0 1 81u 1n 1n 79.999u 160u)
vcount4 count4 0 pulse(0 1 161u 1n 1n 159.999u 320u)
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

* Start cycle k at 12 + 4 (k - 1) us
* VDD ramps in 1 us and the gate line of the pair-trim legs settles last. At ss and 2.97 V, the slowest of the five FET
* corners tried, it was 1.7 mV from final at 11.2 us and 0.16 mV at 12.2 us, so cycle 1's START waits until 13.2 us.
vsmpl smpl 0 pulse(0 1 12u 1n 1n 0.999u 4u)
bsmp smp 0 v = v(vdd) * v(smpl) * v(run)

* Raise START at 1.2 us and drop it at 3.5 us
* Cycle 16 holds START until 0.5 us into cycle 17's SMP, and cycle 17 drops it at 1.5 us, short of the delay.
vstartl startl 0 pwl(0 0 13.2u 0 13.201u 1 15.5u 1 15.501u 0
+ 17.2u 0 17.201u 1 19.5u 1 19.501u 0 21.2u 0 21.201u 1 23.5u 1 23.501u 0
+ 25.2u 0 25.201u 1 27.5u 1 27.501u 0 29.2u 0 29.201u 1 31.5u 1 31.501u 0
+ 33.2u 0 33.201u 1 35.5u 1 35.501u 0 37.2u 0 37.201u 1 39.5u 1 39.501u 0
+ 41.2u 0 41.201u 1 43.5u 1 43.501u 0 45.2u 0 45.201u 1 47.5u 1 47.501u 0
+ 49.2u 0 49.201u 1 51.5u 1 51.501u 0 53.2u 0 53.201u 1 55.5u 1 55.501u 0
+ 57.2u 0 57.201u 1 59.5u 1 59.501u 0 61.2u 0 61.201u 1 63.5u 1 63.501u 0
+ 65.2u 0 65.201u 1 67.5u 1 67.501u 0 69.2u 0 69.201u 1 71.5u 1 71.501u 0
+ 73.2u 0 73.201u 1 76.5u 1 76.501u 0
+ 77.2u 0 77.201u 1 77.5u 1 77.501u 0)
bstart1 start1 0 v = v(vdd) * v(startl) * v(run)
bstart2 start2 0 v = v(vdd) * v(startl) * v(run)

* Step VC at 2.0 us of the cycle before, while SMP is low
* Cycles 1 to 11 run 2.0 to 3.0 V on both units, 12 to 15 cross them, 16 is at 2.5 V and 17 at 3.0 V.
vvc1 vc1 0 pwl(0 0 1u 2.0 14u 2.0 14.001u 2.1 18u 2.1 18.001u 2.2
+ 22u 2.2 22.001u 2.3 26u 2.3 26.001u 2.4 30u 2.4 30.001u 2.5 34u 2.5 34.001u 2.6
+ 38u 2.6 38.001u 2.7 42u 2.7 42.001u 2.8 46u 2.8 46.001u 2.9 50u 2.9 50.001u 3.0
+ 54u 3.0 54.001u 2.0 58u 2.0 58.001u 3.0 70u 3.0 70.001u 2.5 74u 2.5 74.001u 3.0)
vvc2 vc2 0 pwl(0 0 1u 2.0 14u 2.0 14.001u 2.1 18u 2.1 18.001u 2.2
+ 22u 2.2 22.001u 2.3 26u 2.3 26.001u 2.4 30u 2.4 30.001u 2.5 34u 2.5 34.001u 2.6
+ 38u 2.6 38.001u 2.7 42u 2.7 42.001u 2.8 46u 2.8 46.001u 2.9 50u 2.9 50.001u 3.0
+ 62u 3.0 62.001u 2.0 66u 2.0 66.001u 3.0 70u 3.0 70.001u 2.5 74u 2.5 74.001u 3.0)

xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc1 vc2 smp start1 start2
+ out1 out2 delay_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the corner supply and search at 3.30 V
let ramp = @vsup[pwl]
let vcorner = ramp[3]
alter @vsup[pwl] = [ 0 0 1u 3.3 ]

* Step the 32 codes at default tolerances
* The trapezoidal rule rang in the supply and trim currents, alternating by 3 % of Iref from one step to the
* next, so both runs use Gear.
option method=gear
tran 10u 321u 0 0.5u uic
linearize vref#branch xdut.sr
set search = $curplot

* Pick the code nearest 2.0 uA
let iref = vref#branch[1,32]
let core = xdut.sr[1,32]
let miss = abs(iref - 2e-6)
let code = vecmax((miss eq vecmin(miss)) * vector(32))
print code

* Keep Iref and the core at each code for the post script
setplot new
let trim_code = vector(32)
let iref_ua = 1e6 * {$search}.iref
let core_mv = 1000 * {$search}.core
wrdata search.txt iref_ua core_mv
setplot $search

* Set the code, the corner supply and release SMP and START
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16)
alter @vcount0[pulse] = [ $&bit0 $&bit0 0 1n 1n 1u 2u ]
alter @vcount1[pulse] = [ $&bit1 $&bit1 0 1n 1n 1u 2u ]
alter @vcount2[pulse] = [ $&bit2 $&bit2 0 1n 1n 1u 2u ]
alter @vcount3[pulse] = [ $&bit3 $&bit3 0 1n 1n 1u 2u ]
alter @vcount4[pulse] = [ $&bit4 $&bit4 0 1n 1n 1u 2u ]
alter @vsup[pwl] = [ 0 0 1u $&vcorner ]
alter vrun dc = 1

* Run the 17 cycles at default tolerances
* Every OUT edge then comes about 2.4 ns early against a 0.5 ns run at tight tolerances, the same to 0.2 ns for
* every edge (the steps bench), which the slopes, residuals and differences below do not see. The tight tolerances
* took four times the CPU time.
option method=gear
tran 10n 80u 0 10n uic
wrdata vcdu.txt v(out1) v(out2) v(start1) v(start2) v(smp) v(vc1) v(vc2) v(xdut.x1) v(xdut.x2) i(vsup) v(xdut.sr) v(vdd)
.endc
.end
