* delay_bias OUT edge times against the maximum step
vsup vdd 0 {vdd}
vss vss 0 0
vref iref ibias 0

* Set trim code 12, the code that the search finds at tt_3v30, and pcode 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 0
vptrim0 ptrim0 0 0
vptrim1 ptrim1 0 0
vptrim2 ptrim2 0 0
vptrim3 ptrim3 0 {vdd}

* Run one cycle from the operating point with unit 1 at 2.0 V and unit 2 at 3.0 V
* Both runs start from the same DC solution, which settles the gate line of the pair-trim legs at once; after a
* supply ramp that line took 12 us, which the 0.5 ns run would pay at its fine step.
vsmp smp 0 pulse(0 {vdd} 0.2u 1n 1n 0.999u 4u)
vstart1 start1 0 pulse(0 {vdd} 1.4u 1n 1n 2.299u 4u)
vstart2 start2 0 pulse(0 {vdd} 1.4u 1n 1n 2.299u 4u)
vvc1 vc1 0 2.0
vvc2 vc2 0 3.0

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

* Run with the vcdu bench's settings, a 10 ns maximum step at default tolerances
option method=gear
tran 10n 2.6u 0 10n
set coarse = $curplot

* Time each OUT edge from its START
* meas keeps seven digits, which is 0.01 ns on an absolute time near 10 us, so the edges are timed from START.
let half = v(vdd)[length(time) - 1] / 2
meas tran a1 trig v(start1) val=half td=1u rise=1 targ v(out1) val=half td=1u rise=1
meas tran b1 trig v(start2) val=half td=1u rise=1 targ v(out2) val=half td=1u rise=1
let n = length(time)
let rises = (v(out1)[0,n - 2] lt half) * (v(out1)[1,n - 1] ge half) + (v(out2)[0,n - 2] lt half) * (v(out2)[1,n - 1] ge half)
let count = mean(rises) * (n - 1)

* Run again at 0.5 ns with tight tolerances
option reltol=1e-4 chgtol=1e-17 trtol=1
tran 0.5n 2.6u 0 0.5n
let half = v(vdd)[length(time) - 1] / 2
meas tran fa1 trig v(start1) val=half td=1u rise=1 targ v(out1) val=half td=1u rise=1
meas tran fb1 trig v(start2) val=half td=1u rise=1 targ v(out2) val=half td=1u rise=1
let n = length(time)
let rises = (v(out1)[0,n - 2] lt half) * (v(out1)[1,n - 1] ge half) + (v(out2)[0,n - 2] lt half) * (v(out2)[1,n - 1] ge half)
let fine_count = mean(rises) * (n - 1)

* Compare the two edges, and how far apart their errors lie
let errors = vector(2)
let errors[0] = fa1 - {$coarse}.a1
let errors[1] = fb1 - {$coarse}.b1
let edge_step_err_ns = 1e9 * vecmax(abs(errors))
let edge_offset_spread_ns = 1e9 * (vecmax(errors) - vecmin(errors))
let coarse_count = {$coarse}.count
let edge_count = (fine_count + coarse_count - abs(fine_count - coarse_count)) / 2
print edge_step_err_ns edge_offset_spread_ns edge_count
.endc
.end
