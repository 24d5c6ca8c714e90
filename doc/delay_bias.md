# delay_bias

The delay_bias block is a calibrated bias for a pair of time-mode delay units. A self-biased beta-multiplier sets a
core current of about 1.0 uA, a 5-bit PMOS array trims it into IREF (2.0 uA), and two sinks copied from the IBIAS
diode discharge the sampling capacitors of the two units. Every part of the block is drawn and signed off after
extraction except the calibration, which is not written yet. The block stands in a first placement, and its rows
that wait for the calibration, the hand delay model, the Verilog-A model and the floorplan stand on
`signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V +/- 10 %, ground |
| TRIM0 ... TRIM4 | input | current trim, TRIM4 is the MSB, 1 = VDD |
| IREF | output | trimmed reference, 2.0 uA sourced |
| IBIAS | input | distribution diode, tied to IREF in use |
| PTRIM0 ... PTRIM3 | input | pair trim of unit 2, PTRIM3 is the MSB, 1 = VDD |
| VC1, VC2 | input | control voltages, 2.0 to 3.0 V |
| SMP | input | high to track, low to hold, both units |
| START1, START2 | input | high to discharge, held until OUT rises, low before SMP rises |
| OUT1, OUT2 | output | low before START, rising edge at T(Vc) |

You tie IREF to IBIAS. Keeping them apart lets a tester measure or force the reference. IREF must stay about 1.5 V
below VDD: a DC sweep of IREF on the extracted block at tt and 2.97 V holds Iref within 0.1 % up to 1.45 V and
within 1 % up to 1.80 V, and the IBIAS diode sits near 1.15 V at 2 uA. Every bench ties IREF to IBIAS through the
source that measures Iref, except the hand and trimreach command benches, which solve the core in DC with IREF and
IBIAS held at 1.1 V apart.

START is a level. A pulse shorter than the delay leaves X part-way and OUT low. SMP high or START low releases the
pull-down that holds X at VSS after the crossing, so the pull-down never fights the sample switch. Digital inputs
swing from 0 V to VDD. VC may exceed VDD by 30 mV (3.0 V at 2.97 V), which forward-biases the sample switch's well
junction by 30 mV.

## Reference core

The core is an NMOS pair under a 1:1 PMOS mirror. M1 is one 2/4 um unit, connected as a diode, and M2 is K = 4 such
units with the resistor R in its source, so that

    I0 R = Vgs(M1) - Vgs(M2),  which is I0 = Ut ln(K) / R in weak inversion

R is 12 units of `res_xhigh_po_1p41`, 5 um long, with a dummy at each end (89.2 kOhm by the kit's formula). The core
runs at 0.95 uA at tt, in moderate inversion. Both sides are cascoded, because the supply otherwise moves M2's
drain one for one and the core's line sensitivity reaches 1.4 %/V on its own. With the cascodes it is below
0.02 %/V in the schematic. The NMOS side carries a third branch, M3, which feeds the trim array with a copy of I0 at
the same drain voltage as M1.

| instance | primitive | devices | function |
|---|---|---|---|
| core_pmos | mirror, cascode, 2/8 um, ratio 2:2:1 | 10 and 2 dummies | 1:1 mirror, third branch feeds the NMOS cascode diode |
| core_nmos | mirror, cascode, separate sources, 2/4 um, ratio 1:4:1 | 12 and 4 dummies | M1, M2 on SR, M3 into the trim array's input |
| beta_resistor | resistor array, 1p41 x 5 um | 12 and 2 dummies | R |
| trim | binary array, the parameters of `bwarray_p5` | 91 units, 5 switches | current trim into AOUT |
| bias_n | single devices | 6 | start-up sense and pull-downs, bias copies, NMOS cascode diode |
| bias_p | single devices | 16 + 2 + 1 | start-up stack, PMOS cascode diode, first level-shift diode |
| level_shift | single device, own n-well on DA | 1 | second level-shift diode |
| output_cascode | single device, own n-well on AOUT | 1 | cascode between the trim array and IREF |

The NMOS pair is drawn with `pattern = "linear"`, because its three branches hold two single units and a row
with a common centroid takes only one. M1 and M3 sit side by side in the middle of the row.

### Start-up

The core has a stable state with no current. A stack of sixteen 0.42/20 um PMOS devices with their gates on VSS
is always on and charges the sense node SU with about 0.1 uA. Two NMOS devices on SU then pull the PMOS gate line
PG and the PMOS cascode bias VCASP low, which turns the mirror on. Once the core runs, its own NMOS copy (sense)
sinks up to 1 uA from SU, which pulls SU below the threshold of the pull-downs, and the branch keeps drawing only
the stack's current. Every bench reads v(SR), about 85 mV when the core runs, and fails its figures when v(SR) is
below 20 mV or outside the supplies.

### Cascode biases

The PMOS cascode bias VCASP is an NMOS copy of I0 (2/8 um) into two 2/16 um PMOS diodes in series. The NMOS cascode
bias VCN is the third PMOS branch into a 0.42/20 um NMOS diode, about 1.5 V.

The trim array's output conductance alone moves Iref by 2.8 %/V when its output follows VDD. A PMOS cascode between
AOUT and IREF therefore holds the array's output near 1.5 V below VDD. Its gate VCO is set by a diode pair from
VDD, shift_diode (2/20 um) and level_shift (1/1 um), fed by an NMOS copy of I0, so that AOUT sits at VDD minus
the shift diode's voltage. The cascode and the level-shift diode sit in n-wells tied to their own sources: with
their wells on VDD the body effect would leave VCO within 0.2 V of VSS at 2.97 V. AOUT cannot go higher, because
the trim array's switches need about 1.2 V of gate drive (see the binary array page).

## Current trim

The trim is offset binary, Iref = I_LSB (36 + code) with I_LSB = I0 / 24. The array is the library's `bwarray_p5`
cell, with the parameters of its test cell. The range must hold the resistor corners, the FET corners and the
core's mismatch together (case R2-2 of the design review). At tt_3v30 the searched code is 14, at the low resistor
corner 3 and at the high one 26, so 3 and 5 codes are left at the two ends before mismatch.

## Distribution and pair trim

IBIAS feeds a cascoded NMOS diode of two 1.75/10 um devices, whose gate is the IBIAS net itself. The cascode
(4/2 um) takes its gate from VCN, the core's NMOS cascode bias, and holds the diode's drain near 0.43 V. Each sink is
one side of the common-centroid pair `sink_pair` (two 2/10 um units a side, ABBA/BAAB, dummies all round) under a
4/2 um cascode on VCN, so the sinks copy the diode at the same drain voltage and carry 8/7 of IBIAS, about 2.3 uA.
The ratio sets the gain near its nominal 0.5 us/V with the capacitance that the extraction finds on X.

The pair trim adds a 4-bit NMOS leg to each side's drain, below the cascode. The legs are the binary-weighted array
primitive with single 0.42/20 um units and no base units: bits of 1, 2, 4 and 8 units, each behind its own switch.
Both legs' input units (six each) form one trim diode, fed through a PMOS turnaround: an NMOS copy of the IBIAS diode
(three 2/20 um devices in series) sinks about 0.17 uA from a 2/8 um PMOS diode, whose 2/8 um copy feeds the trim
diode. A leg unit then carries I_pLSB of about 14 nA. Unit 1's leg is wired to code 8, so that

    I2 = I1 - 8 I_pLSB + pcode I_pLSB,  I2(8) = I1

by construction. The legs are NMOS, so they draw current from X as the sinks do, and I2 rises with pcode (case DR-14
of the design review).

## Delay units

Each unit tracks its control voltage onto a 1.0 pF MiM capacitor (22.2 um square, `cap_mim_m3_1`) while SMP is high,
through a 2/0.8 um PMOS switch whose well is on VDD. X is the capacitor's top plate, reached on met4; the bottom
plate is on VSS. While STARTn is high, the sink discharges X, and the detector (a 0.42/20 um PMOS over a 0.42/14 um
NMOS) switches DONE high as X crosses its threshold, 1.32 V at tt and 3.30 V and 1.50 V at fs and 3.63 V (DC sweep of
the detector alone). Two inverters buffer DONE, so OUT is low before START and rises at T(Vc) (case DR-3). The
second inverter is long (0.42/4 um NMOS, 0.42/2 um PMOS), because DONE crosses its threshold slowly and a short
inverter drew about 1.2 uA more from VDD on average.

The detector's threshold must stay well below the lowest control voltage. With a 0.42/12.5 um PMOS over two
0.42/14 um NMOS in series it reached 1.79 V at fs and 3.63 V, and the delay at Vc = 2.0 V there came out 6.5 ns short
of the line through the others, 1.15 % FS against the 1 % of delay_linearity in a vcdu run on the extracted
block.

The sink never stops. It runs through a series switch of three NMOS devices (gates START, DONEB and SMPB, START next
to X) into X, or through one of three NMOS devices in parallel (gates STARTB, DONE and SMP) to VDD, so it stays in
saturation and the supply current does not step with START. As soon as the unit's own detector has switched, DONE
steers the sink to VDD and a second series switch (gates DONE, START and SMPB) pulls X to VSS, so an empty sink never
falls into triode and pulls charge from the gate line that the other sink shares (case DR-7). The series gates make
SMP high or START low release both the discharge and the pull-down (case R2-1).

The cascode output of each sink, SK, is kept inside its unit's NMOS cell: below about VDD - 1.2 V it follows X
through the series switch and adds its capacitance to X's, so a long SK wire would bend the delay where X passes
that level. The detector's output DONE is slow and high in impedance, so DONE and X keep an empty track on either side
in the routing channel and in the unit cells.

| instance | primitive | devices | function |
|---|---|---|---|
| distribution | single devices | 2 + 1 + 3 in series | IBIAS diode and cascode, NMOS copy for the turnaround |
| sink_pair | pair, 2/10 um, 2 a side, ABBA/BAAB | 4 and 12 dummies | the two sinks |
| turnaround | single devices | 2 | PMOS diode and copy into the trim diode |
| leg1, leg2 | binary array, 0.42/20 um, bits 1, 2, 4, 8 | 21 units, 14 dummies, 4 switches each | pair-trim legs, leg1 on code 8 |
| cap1, cap2 | MiM capacitor, 22.2 um square | 1 | sampling capacitors |
| unit1_n, unit2_n | single devices | 15 | input and output inverters, detector, sink cascode, steering, pull-down |
| unit1_p, unit2_p | single devices | 6 | sample switch, inverters, detector |

## Layout

The layout script draws every instance as a subcell and places them in two rows around one routing channel. Each
delay unit's NMOS cell starts the lower row and its PMOS cell and capacitor the upper one, so that X and DONE stay
short, followed by the sink pair, the legs, the distribution, the core and the trim array below the channel, and the
turnaround, the PMOS core mirror, the cascode devices and bias_p above it. Each cell's trunks run left on met3 into
its own column of met2 risers, and each net has one met3 track in the channel, on which it is labelled. A net that
only one cell of single devices uses (a sink's cascode output SK, the IBIAS diode's inner drain) stays in that cell.
X1, X2, DONE1, DONE2 and VCN keep an empty track on either side, in the channel and in the cells.

The first placement measures 139 059 um2 (1073 by 130 um, the area figure of `signoff run`), of which the trim array
holds 15 300 um2 and the start-up stack of bias_p runs 411 um long. The floorplan is not done, and the stretch row area stands on `signoff/pending`.

The extraction finds about 110 fF of wiring on each X net. About 44 fF of it is the capacitor's own perimeter, which
Magic extracts from the top plate to the bottom plate on top of the model's value, and the rest is the met4 stripe,
the risers and the channel track. With the detector gates, X carries about 1.16 pF.

## Benches

| bench | what it runs | rows |
|---|---|---|
| iref | counts the 32 codes at 3.30 V, keeps the code nearest 2.0 uA, counts again at the corner's supply and reads that code | iref_trimmed |
| trim | the 32 codes at the corner's supply | trim_dnl, trim_monotonic, trim_range_down, trim_range_up |
| line | code 16, VDD stepped from 3.0 to 3.6 V in 0.1 V steps, at -40, 27 and 125 C | line_sensitivity |
| startup | code 16, VDD ramped from 0 V in 10 us and in 1 ms | starts, startup_time |
| hand | `benches/delay_bias/hand.py`, the all-region core current of `dintrel/hand.py` against the simulated one | hand_beta_current |
| trimreach | `benches/delay_bias/trimreach.py`, the code search at a resistor corner with each FET corner, under mismatch | trim_reach (the project's own row) |
| vcdu | the code nearest 2.0 uA at 3.30 V, read from codes 0 and 31 and the four codes around the line between them (the nearest of all 32 while the trim is monotonic and nearly linear), then 17 cycles of 4 us from the operating point at the corner's supply: Vc = 2.0 to 3.0 V on both units, four crossed cycles, a START held 0.5 us into the next SMP and a START of 0.3 us; `benches/delay_bias/vcdu.py` reads the waveforms | delay_linearity, delay_gain, delay_gain_match, supply_current, delay_crosstalk, and the project's start_overlap_track and short_start_no_edge |
| ptrim | `benches/delay_bias/ptrim.py`, 16 cycles at Vc = 3.0 V with pcode 0 to 15, the sink currents from the X slopes between 2.8 and 2.0 V, corrected for the extracted capacitance on each X (tt_3v30) | the project's pair_centre and pair_trim_rising |
| steps | one cycle from the operating point, unit 1 at 2.0 V and unit 2 at 3.0 V, with the vcdu settings (10 ns maximum step, default tolerances), then with a 0.5 ns step and tight tolerances (tt_3v30) | the project's edge_step and edge_step_spread |

The deck benches step the codes and the supply in a transient that starts every node at 0 V, so the core has to
start by itself in each of them. The cycles of the vcdu bench and both runs of the steps bench start from the DC
operating point instead, which found the running core at every corner tried; the vcdu bench checks v(SR) over all
its cycles, and the steps bench needs both OUT edges in both runs. A DC sweep of the block fell into states of the kit's xhigh_po model with v(SR)
near -0.8 V at some corners, which the core check rejected. If a transient leaves the supplies on v(SR), the deck
runs it again with finer steps.

The three benches that start from the operating point (the vcdu cycles, steps and ptrim) give ngspice one guess
for each of 16 labelled nets: the tt_3v30 solution, with the PMOS-side nets a fixed drop below the supply. From
zero, Newton's method failed and fell back to gmin stepping at nearly every corner, and at a few the stepping's
iterates overflowed the body resistor of the kit's xhigh_po model (`out of range for ^`), an error that voids a
signoff run; this voided the vcdu run at fs_3v30 of the fault discharge_via_open_gain in one CI run. The study
`benches/delay_bias/opstart.py` counts both starts over processes, supplies and temperatures (case OP-1 of the
design review).

## Results

The figures below come from `taskset -c 0-5 signoff run signoff/delay_bias.toml -v` on the working tree of the
change that drew the delay units, with the block extracted from its layout. DRC, LVS, extraction, LEF and the lock
passed there, and every row that failed stands on `signoff/pending`.

| row | limit | worst of 17 corners | where |
|---|---|---|---|
| iref_trimmed | 1.94 to 2.06 uA | 1.987 to 2.021 uA | highest at ss_3v63 |
| trim_dnl | 0.5 LSB | 0.0043 LSB | fs_3v63 |
| trim_monotonic | 1 | 1 | every corner |
| trim_range_down | 20 % | 30.70 % | ss_2v97 |
| trim_range_up | 20 % | 28.75 % | ss_2v97 |
| line_sensitivity | 3 %/V | 1.12 %/V | tt_rclo_3v30 at 125 C |
| delay_linearity | 1 % FS | 0.70 % FS | fs_2v97 |
| delay_gain | 0.375 to 0.625 us/V | 0.416 to 0.519 us/V | tt_rclo_3v30, tt_rchi_3v30 |
| delay_gain_match | 2 % | 0.057 % | ss_3v30 |
| supply_current | 15 uA | 13.23 uA | tt_rclo_3v30 |
| delay_crosstalk | 1 % FS | 0.53 % FS | ff_3v63 |
| starts | 1 | 1 | every corner |
| startup_time (stretch) | 20 us | 7.9 us | ss_2v97 |
| hand_beta_current (tt_3v30 only) | 15 % | 13.5 % | hand 0.820 uA, simulated 0.948 uA |

The project's own rows: start_overlap_track 0.00004 mV against 1 mV and short_start_no_edge 0 at every corner,
pair_centre 0.11 % against 0.3 % and pair_trim_rising 1 at tt_3v30, edge_step_spread 0.11 ns against 0.5 ns, and
edge_step 1.63 ns against 0.1 ns, which stands on `signoff/pending` (see the design review, DR-5).

The searched code is 14 at tt, ss, sf and fs, 15 at ff, 3 at tt_rclo_3v30 and 26 at tt_rchi_3v30. The gain follows
the MiM corner, 0.416 us/V with the capacitors low and 0.519 us/V with them high, and 0.458 to 0.472 us/V at the
FET corners. At tt_3v30 the delay runs from 0.60 us at Vc = 2.0 V to 1.07 us at 3.0 V, and 0.84 us at 2.5 V. The
detector adds about 0.2 us to C (Vc - Vth,inv) / I, because DONE carries about 45 fF of wiring and the detector is
weak by design. The supply current is highest at tt_rclo_3v30, where the small capacitors end the discharge first
and the core runs at its highest current.

Without mismatch, unit 2's edge at tt_3v30 and Vc = 2.5 V comes 8.6 ns before unit 1's, about 2.5 pair LSB. The
sinks are equal (I2(8)/I1 - 1 = 0.11 %, the ptrim bench), so the offset comes from the placement: DONE1 carries
45.5 fF and DONE2 40.6 fF, and the faster detector output of unit 2 ends its delay earlier. The pair trim takes
the offset out, at the cost of 2.5 of its 8 LSB on one side. The ptrim bench gives a mean pair LSB of 15.0 nA.

The held voltage is set by the charge that the sample switch injects as SMPB rises to VDD: X is held 16.8 to
20.8 mV above VC at Vc = 3.0 V, least at the low supply and most at tt_rclo_3v30. At 2.97 V, where VC exceeds VDD by
30 mV and forward-biases the switch's well junction, X holds 17.2 mV above VC at tt and 17.2 mV at ss, below the
18.6 mV at tt and 3.30 V, so the junction draws no current that the held voltage shows over the 0.2 us of hold.

The planted faults are caught: trim_msb_half gives a DNL of 10.4 LSB, beta_resistor_half leaves Iref at 3.68 to
6.55 uA, and discharge_via_open, which opens the drain contact of one of the two units of side A of the sink pair,
fails LVS and raises unit 1's gain to 0.87 us/V at tt_3v30 (a vcdu run by hand on the planted copy's extraction).

The hand relation is 13.5 % below the extracted core, inside its limit but close to it. Its EKV interpolation puts
the pair's source voltage near 76.5 mV at the core's inversion level, where the simulated pair gives 84 mV. The
charge-based form of the same model, the one that the kit constants are read with, comes within 1.7 %
(`i_charge_ua` in the hand bench's output), but it meets the strong-inversion limit only far above ic = 100, so it
is printed beside the figure and does not replace it.

### Trim reach

The project's own row trim_reach runs the code search at both resistor corners with each FET corner under
mismatch. CI runs 8 seeds. The 40-seed run, `taskset -c 4-7 signoff sim signoff/delay_bias.toml trimreach
--samples 40` on the same working tree, misses the row: 9 of 40 seeds at tt_rchi_3v30 and 8 of 40 at
tt_rclo_3v30 leave Iref outside 1.94 to 2.06 uA at one FET corner or more, and Iref spans 1.797 to 2.237 uA. At
tt_rchi_3v30 the searched code runs from 15 to 31, and 14 seeds end at 31. The core's mismatch is near 8 %, twice
the budget of the architecture. An operating point of the stand-in schematic with 1 mV added to one gate at a time (a one-off
ngspice run, not committed) moves Iref by 2.2 %/mV for M1, 1.3 %/mV for M2, 0.9 %/mV for M3 and 1.2 %/mV for each
PMOS side. With the kit's 8.2 mV um and 12 mV um, M1's single 2/4 um unit alone gives 6.3 % of the 7.9 %. The
row stays on `signoff/pending` with these figures.
