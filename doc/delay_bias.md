# delay_bias

The delay_bias block is a calibrated bias for a pair of time-mode delay units. A self-biased beta-multiplier sets a
core current of about 1.0 uA, a 5-bit PMOS array trims it into IREF (2.0 uA), and two sinks copied from the IBIAS
diode discharge the sampling capacitors of the two units. A calibration sets the 4-bit pair trim so that both units
give the same delay. The block is laid out as one tile with the two units mirror-symmetric about its axis, and it
is signed off after extraction. Its rows that wait for the hand delay model and the Verilog-A model, and the
stretch rows that are not met, stand on `signoff/pending`. Among those, current_drift is missed by the block as
built, because Iref follows the core's PTAT current with the code held, far past 10 % from -40 to 125 C.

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

The core is an NMOS pair under a 1:1 PMOS mirror. M1 is two 3/12 um units in parallel, connected as a diode, and
M2 is K = 4 times M1, eight such units, with the resistor R in its source, so that

    I0 R = Vgs(M1) - Vgs(M2),  which is I0 = Ut ln(K) / R in weak inversion

R is 12 units of `res_xhigh_po_1p41`, 5 um long, with a dummy at each end (89.2 kOhm by the kit's formula). The core
runs at 0.95 uA at tt, in moderate inversion. Both sides are cascoded, because the supply otherwise moves M2's
drain one for one and the core's line sensitivity reaches 1.4 %/V on its own. With the cascodes it is below
0.02 %/V in the schematic. The NMOS side carries a third branch, M3, which feeds the trim array with a copy of I0 at
the same drain voltage as M1.

| instance | primitive | devices | function |
|---|---|---|---|
| core_pmos | mirror, cascode, 2/8 um, ratio 4:4:2 | 20 and 4 dummies | 1:1 mirror, third branch feeds the NMOS cascode diode |
| core_nmos | mirror, cascode, separate sources, common centroid, 3/12 um, ratio 2:8:2 | 24 and 4 dummies | M1, M2 on SR, M3 into the trim array's input |
| beta_resistor | resistor array, 1p41 x 5 um | 12 and 2 dummies | R |
| trim | binary array, the units of `bwarray_p5`, 16 input and 22 base units in 3 rows | 69 units, 5 switches | current trim into AOUT |
| bias_n | single devices | 6 | start-up sense and pull-downs, bias copies, NMOS cascode diode |
| bias_p | single devices | 16 + 2 + 1 | start-up stack, PMOS cascode diode, first level-shift diode |
| level_shift | single device, own n-well on DA | 1 | second level-shift diode |
| output_cascode | single device, own n-well on AOUT | 1 | cascode between the trim array and IREF |

The first drawn core had M1 and M3 as single 2/4 um units in a linear row, and its mismatch came near 8 % (case
R2-2). Units added in parallel would lower the pair's inversion level and raise the sensitivities (DR-15), so the
gate area grows at constant W/L per branch: M1 and M3 are two 3/12 um units each (nine times the area of one 2/4
unit at the same W/L) and M2 eight, all counts even, in one common-centroid row with the separate-source option.
`make check-geometry` holds the three branches on one centroid (0.0 nm) although M2 sits on SR. Each PMOS side is
four 2/8 um units.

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

The trim is offset binary, Iref = I_LSB (22 + code) with I_LSB = I0 / 16. The array is the library's binary array
with 16 input units, 22 base units and bits of 1 to 16 units, 69 PMOS units of 0.75/20 um in three rows. The range
must hold the resistor corners, the FET corners and the core's mismatch together (case R2-2 of the design review),
so N_base and M come from the two end conditions of the architecture,

    N_base I0,max / M <= 2.0 uA        (N_base + 31) I0,min / M >= 2.0 uA

with the corner extremes widened by 3 sigma at the 95 % upper bound of the 40-seed estimate (DR-16).
`dintrel.hand.trim_size` takes the even N_base (20 or more, so that half an LSB at code 0 stays within 2.5 % of
Iref) and the even M whose smaller margin is largest, among the sizes whose 31 + N_base + M units fill an odd
number of rows alike, as the array needs for its odd LSB at the centre.

The corner currents are those of the drawn core before the trim was sized: `signoff sim signoff/delay_bias.toml
trimreach --samples 0` on the extracted block (the searched code at 3.30 V at every corner and FET corner, with
I0 = Iref M / (N_base + code) at the array of that run, 24 input and 36 base units). I0 runs from 0.7666 uA
(tt_rchi_3v30 with ff FETs) to 1.2471 uA (tt_rclo_3v30 with ss FETs), 0.805 and 1.309 of the 0.9528 uA at tt_3v30.
sigma of the core current is 3.04 % over 40 seeds (see Results), 3.74 % at its 95 % upper bound, so the window
runs from 0.6805 to 1.3871 uA:

| N_base, M | units | N_base I0,max / M | (N_base + 31) I0,min / M | margins |
|---|---|---|---|---|
| 22, 16 | 69 in 3 rows | 1.907 uA | 2.254 uA | 4.9 % and 12.7 % |
| 24, 18 (the architecture's example) | 73, which fill no odd row count | 1.849 uA | 2.080 uA | 8.1 % and 4.0 % |

The MSB now carries I0 at code 16, 1.5 times the current of `bwarray_p5`'s, so the units are 0.75 um wide, which
keeps that cell's current density, and the NMOS switches 6 um: with 2 um switches the MSB's switch, its source near
VDD - 1.35 V and its body on VSS, starved at fs, -40 C and 3.6 V (line sensitivity 47 %/V on the schematic).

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

## Calibration

The calibration sets the pair trim so that both units give the same delay at Vc = 2.5 V, as the block's up/down
counter does. `dintrel/calibrate.py` runs it on one sample in one ngspice instance through libngspice, so the
mismatch draw and the operating point stay fixed while only the PTRIM sources change:

1. Find the current-trim code nearest 2.0 uA at 3.30 V from DC operating points: codes 0 and 31, then the four codes
   around the line between them.
2. Set the corner's supply and pcode 8, and run one transient of 1.8 us cycles: SMP high from 0.05 to 0.45 us, START
   high from 0.55 to 1.75 us, a 10 ns maximum step. The transient halts at 1.77 us of each cycle, after both edges.
3. Read t1 and t2, the rising 50 % crossings of OUT1 and OUT2, step pcode up when t2 > t1 (unit 2 is late) and down
   otherwise, and resume.
4. Stop when the sign of t2 - t1 flips and keep the better of the last two codes.
5. Run pcode 0 and pcode 15 once each, and take the LSB as ((t2 - t1)(0) - (t2 - t1)(15)) / 15.

Unit 1 holds code 8, so t1 stands still but for one effect: a large PTRIM change shifts both units alike in the
next cycle (about 3 ns after a change from 0 to 15 on the extracted block), and taking each t2 against t1 removes
it. The LSB is measured apart from the walk, because the last step of the walk bounds the residual at half of
itself whatever the trim does (case DR-4 of the design review).

A missing edge, OUT high when START rises, an ngspice error or a core off ends the run with an error. A step that
moves t2 - t1 the wrong way, or an end code reached without a sign change, stops the walk where the trim stops it:
the sample still prints its residual at the better of its last two codes, with walk_ok = 0, which fails the project's
rows cal_walk and cal_corners_walk. signoff counts a run without figures as an error rather than a failed row, so a
trim that fails this way must print figures to be caught.

| figure | meaning |
|---|---|
| residual_lsb | abs(t2 - t1) at the kept code, over the LSB |
| offset_untrimmed_lsb | t2 - t1 at pcode 8, over the LSB |
| code, steps | the kept pcode and the steps of the walk |
| walk_ok | 1 when the walk stopped on a sign change |
| lsb_ns, cpu_s | the LSB and the CPU time of the sample |

`make calibrate` runs 40 seeds of the schematic at tt_3v30, two at a time, each sample in its own process, and the
bench `cal` runs one sample of the extracted block for each seed and corner under `signoff run`. The schematic run
sets trtol = 1, because at the default two cycles at one code gave t2 - t1 up to 3.1 ns apart there; on the extracted
block the default repeats within 0.17 ns.

The residual holds at Vc = 2.5 V, where the walk runs. The trim acts on unit 2's gain, so offsets that are not in
the discharge current (the detector's threshold, the hold step, the detector's delay) are cancelled only there, and
at Vc = 3.0 V the residual of some samples exceeds 1 LSB (Design review of the architecture, PR-1). Run the
calibration at the temperature of use: a code kept from 27 C can leave more than 1 LSB at -40 C and at 125 C.

## Layout

The block is one tile of three bands, each a row of cells below a routing channel and, where needed, a row above
it. Every row is centred on the block's vertical axis.

| band | below the channel | above the channel |
|---|---|---|
| delay units | unit1_n, leg1, sink_pair, leg2, unit2_n | unit1_p, cap1, cap2, unit2_p |
| current trim | trim | |
| core | core_nmos, beta_resistor, bias_n, distribution | core_pmos, level_shift, output_cascode, turnaround, bias_p |

The delay units' band is mirror-symmetric about the axis. Unit 2's cells, its capacitor and leg2 are placed
mirrored, so each sits at the distance of its unit-1 twin from the axis. The two capacitors meet at the axis, the
sink pair is centred on it with the two legs on either side, and the NMOS and PMOS cells of each unit, which hold
the sample switch and the start-controlled switches, sit at the outer ends. The trim array follows below, and the
core comes last, furthest from the switches. Long rows are folded. The trim array is drawn in three rows of 23 units,
and the start-up stack of bias_p runs out along a lower row of eight units and back along an upper row of eight.

Each cell's trunks run out on met3 into a margin of met2 risers beside the cell, on the left, or on the right for a
mirrored cell and for the sink pair's side B, so that SM1 and SM2 leave the pair at equal distances from the axis.
The two nets of a pair (X1 and X2, DONE1 and DONE2, SM1 and SM2, and so on) share one track of the channel, one on
each side of the axis. X, DONE and SM keep an empty track on either side, and VCN, the cascode gate that both sinks
share, runs at the top of the channel with an empty track below it. A net that two bands share (VCN, IBIAS and TN
from the core to the delay units, AIN and AOUT between the core and the trim) is joined on met4 near the axis. VSS
and VDD ring the block on met4, VSS inside VDD, and every channel's VSS and VDD tracks drop onto their rings at both
ends through via3. Every port ends on met3 at the block's left or right edge, where the LEF gives its pin: unit 1's
ports, SMP, TRIM0 to TRIM4, IREF and IBIAS on the left, and unit 2's ports and PTRIM0 to PTRIM3 on the right. A net
that only one cell of single devices uses (a sink's cascode output SK, the IBIAS diode's inner drain) stays in that
cell.

On the extraction of `signoff extract signoff/delay_bias.toml` the nets of the two units match within 0.15 fF (X1
116.05 fF and X2 115.90 fF, DONE1 52.54 and DONE2 52.48 fF, DONEB1 60.86 and DONEB2 60.80 fF), and SM1 and SM2
within 0.6 fF (89.83 and 90.41 fF), because side B's drain trunk runs beside the gate trunk inside the sink pair.
About 44 fF of each X is the capacitor's own perimeter, which Magic extracts from the top plate to the bottom plate
on top of the model's value. In the first placement DONE1 and DONEB1 carried 2.2 and 3.4 fF more than unit 2's,
which made unit 1 about 2 LSB late without mismatch (case DR-2).

![Layout of delay_bias, drawn by KLayout](img/delay_bias-layout-klayout.png)

*The layout of delay_bias as KLayout draws it from `build/gds/delay_bias.gds`, written by
`python -m dintrel.picture` whenever you run `make`.*

The picture is 1600 pixels wide at the aspect of the block, so one pixel is about 0.36 um. Wells are drawn in olive
dots, diffusion in green, taps in brown, poly in red, li1 in violet, met1 in blue, met2 in magenta, met3 in
cyan, the MiM capacitors' capm in amber, met4 in orange and met5 in grey, with each via in a darker shade of the
metal below it. The net labels of the top cell are written in black. The cells' own labels are left out because
they would cover them, and where several channel tracks end at the same place their labels overlap.

The block measures 131 052 um2 (580.75 by 225.66 um, the area figure of `signoff run signoff/delay_bias.toml`
and of `make area`), against 181 742 um2 (1456 by 125 um) in the first placement with the re-sized core and trim.
The stretch row area asks for 20 000 um2, and it cannot be met with the devices as sized: the 19 instances alone
hold 52 778 um2, and the trim array's 69 units of 0.75/20 um, sized for the trim's window and its current density
(Current trim), hold 21 204 um2 by themselves. The routing takes the other 78 274 um2, most of it in the three
channels and beside the narrow cells of the core band. The row stays on `signoff/pending` with this figure.

`make area` runs `python -m dintrel.area build/gds/delay_bias.gds`, which prints the placed box and area of the
block and of each subcell. The orientation is in KLayout's notation, in which r0 is the cell as drawn and m90 is
the cell mirrored about the y axis. The routing area is the block's box less the union of the subcell boxes, so it
holds the channels and every empty space, and cells that overlap are counted once.

| instance | orientation | bounding box, um | size, um | area, um2 |
|---|---|---|---|---:|
| block delay_bias | | (-290.375, -215.660) to (290.375, 10.000) | 580.750 x 225.660 | 131052.04 |
| core_nmos | r0 | (-206.925, -205.660) to (-10.055, -183.620) | 196.870 x 22.040 | 4339.01 |
| beta_resistor | r0 | (-3.425, -198.880) to (25.125, -183.435) | 28.550 x 15.445 | 440.95 |
| bias_n | r0 | (35.755, -203.140) to (113.025, -183.620) | 77.270 x 19.520 | 1508.31 |
| distribution | r0 | (120.655, -199.840) to (215.925, -183.620) | 95.270 x 16.220 | 1545.28 |
| core_pmos | r0 | (-199.560, -165.620) to (-78.160, -149.300) | 121.400 x 16.320 | 1981.25 |
| level_shift | r0 | (-72.160, -165.620) to (-67.210, -158.810) | 4.950 x 6.810 | 33.71 |
| output_cascode | r0 | (-60.210, -165.620) to (-55.260, -154.510) | 4.950 x 11.110 | 54.99 |
| turnaround | r0 | (-48.260, -165.620) to (-26.360, -156.510) | 21.900 x 9.110 | 199.51 |
| bias_p | r0 | (-17.360, -165.620) to (228.565, -152.270) | 245.925 x 13.350 | 3283.10 |
| trim | r0 | (-270.375, -146.300) to (280.375, -107.800) | 550.750 x 38.500 | 21203.88 |
| unit1_n | r0 | (-217.005, -84.220) to (-156.585, -52.400) | 60.420 x 31.820 | 1922.56 |
| leg1 | r0 | (-145.770, -93.800) to (-33.475, -52.400) | 112.295 x 41.400 | 4649.01 |
| sink_pair | r0 | (-26.660, -85.380) to (26.845, -52.400) | 53.505 x 32.980 | 1764.59 |
| leg2 | m90 | (33.475, -93.800) to (145.770, -52.400) | 112.295 x 41.400 | 4649.01 |
| unit2_n | m90 | (156.585, -84.220) to (217.005, -52.400) | 60.420 x 31.820 | 1922.56 |
| unit1_p | r0 | (-76.660, -27.400) to (-37.760, -3.990) | 38.900 x 23.410 | 910.65 |
| cap1 | r0 | (-31.945, -27.400) to (-5.315, 0.000) | 26.630 x 27.400 | 729.66 |
| cap2 | m90 | (5.315, -27.400) to (31.945, 0.000) | 26.630 x 27.400 | 729.66 |
| unit2_p | m90 | (37.760, -27.400) to (76.660, -3.990) | 38.900 x 23.410 | 910.65 |
| sum of 19 instances | | | | 52778.37 |
| routing, the block less the union of the instances | | | | 78273.68 |

## Wiring resistance

Signoff simulates the block with capacitance only. `make rc-check` adds the wiring resistance, which CI does not
check, and runs the benches on both netlists. It reads `build/gds/delay_bias.gds`, so you run `make` first, and it
pins its runs to the cores in `RC_CORES` (4,5 unless you give others). It is not part of `make test`.

### Method

`benches/delay_bias/rcx.py` runs three extractions of the same GDS. `signoff extract` writes the capacitance-only
netlist that signoff signs off. Magic 8.3 then flattens the block and extracts it twice with
`benches/delay_bias/rcx.tcl`, each time with `extresist all`.

| netlist | resistance on | left out |
|---|---|---|
| signal | every net but VDD and VSS (`extresist ignore`) | VDD and VSS stay lumped |
| supply | VDD and VSS only (`extresist include`) | the n-well and p-well layers (`extresist skip`), so the device bodies sit on the port node |

Two steps make the networks usable.

- extresist meshes the long poly gates of the trim arrays finely, 22 208 resistors on AIN and 9 489 on TN. An iref
  run on that netlist had covered 0.7 us of its 134 us after 90 s. The check therefore eliminates every node that is
  neither a device terminal nor a named net (star-mesh elimination, exact at DC). The resistance between the kept
  nodes does not change. In the DC run with both sinks on, the full supply netlist (146 508 resistors, 6 min) and
  the reduced one (3 s) gave the same worst VSS drop within 0.3 nV, and the same VDD drop within the 1 uV that the
  full run printed.
- With `ext2spice extresist on`, Magic 8.3.629 keeps each extracted net's lumped capacitance on the net's node and
  adds more on the nodes of its network. That raised the block from 6.27 to 10.35 pF, X1 to VSS from 72.9 to
  107.6 fF and DONE1 from 45 to 77 fF, and in a first run it lengthened the delay at 2.5 V by 0.10 us. The networks
  therefore take their capacitors from the lumped netlist of the same Magic run. It equals the capacitance-only
  netlist (6.2697 pF), and the check fails if the two differ by more than 1 %.

The networks keep the schematic's port order and the top-level net names (SR, X1, X2 and the others that the benches
probe), so `iref.sp`, `vcdu.sp` and the calibration run on them unchanged. Nets inside a subcell keep Magic's names
(`delay_bias_trim_0.B4` where the capacitance-only netlist has `xtrim_b4`).

| network | net | extracted | reduced |
|---|---|---|---|
| signal | AIN | 22 208 | 3 658 |
| signal | TN | 9 489 | 757 |
| signal | NG | 2 226 | 121 |
| signal | VCN | 2 157 | 87 |
| signal | VCASP | 1 468 | 64 |
| signal | PG | 1 419 | 142 |
| signal | IBIAS | 692 | 27 |
| signal | DA | 250 | 6 |
| signal | SR | 203 | 37 |
| signal | 108 other nets | 1 446 | 684 |
| signal | total | 41 560 | 5 583 |
| supply | VSS | 81 213 | 9 351 |
| supply | VDD | 59 432 | 4 148 |

### Comparison at tt_3v30

The table comes from `make rc-check RC_CORES=6,7` on the finished layout. iref and vcdu run with their decks, and
cal runs the calibration of the first mismatch sample (seed 1, the seed of signoff's tt_3v30_sample_1), each with one
ngspice thread. The difference is RC minus C only.

| figure | C only | RC | RC - C |
|---|---|---|---|
| iref.iref_ua | 2.02063 | 2.01332 | -0.00731 |
| iref.code | 12 | 12 | 0 |
| iref.core_mv | 84.4400 | 84.3171 | -0.123 |
| vcdu.lin_err_pct_fs | 0.102282 | 0.0964504 | -0.00583 |
| vcdu.gain_us_per_v, unit 1 | 0.465285 | 0.467033 | +0.00175 |
| vcdu.gain_us_per_v, unit 2 | 0.465132 | 0.466945 | +0.00181 |
| vcdu.gain_match_pct | 0.0328 | 0.0189 | -0.0139 |
| vcdu.idd_avg_ua | 12.0337 | 11.9858 | -0.0479 |
| vcdu.crosstalk_pct_fs | 0.142854 | 0.13647 | -0.00638 |
| vcdu.hold_err_mv | 13.5804 | 13.5757 | -0.0046 |
| vcdu.delay_2v5_us | 0.854179 | 0.856706 | +0.00253 |
| cal.code | 8 | 8 | 0 |
| cal.offset_untrimmed_lsb | -0.476629 | -0.465187 | +0.0114 |
| cal.residual_lsb | 0.476629 | 0.465187 | -0.0114 |
| cal.lsb_ns | 4.11299 | 4.11940 | +0.0064 |

The wiring lowers Iref by 0.36 % and leaves the searched code at 12. The gains rise by 0.38 and 0.39 %, because
the sinks are copies of Iref and discharge X more slowly. Every figure stays inside the limit of its row, and the
calibration keeps pcode 8. The core resistor's own wiring does not explain the Iref shift. SR adds
26.7 Ohm between the eight M2 sources and the resistor's head (from the reduced network of the first placement),
which would lower the core current by 0.03 % in weak inversion (26.7 Ohm against 89.2 kOhm) and 0.06 % in strong
inversion. Where the rest of the shift comes from was not traced.

### Supply drop

Two DC operating points at tt_3v30 run on the supply netlist, with trim code 12, pcode 8, Vc = 2.5 V and SMP low.
START low leaves the units idle, and START high sends both sinks on. The drop is the largest difference between the
VDD or VSS port and any device terminal on that supply.

| state | supply current | VDD | VSS |
|---|---|---|---|
| idle | 11.680 uA | -135.3 uV | +157.8 uV |
| both sinks on | 11.679 uA | -264.2 uV | +157.8 uV |

On the first placement the worst VDD terminal with both sinks on was the drain of unit 1's steering switch on DONE1,
which takes the sink current once the detector has switched. The reduced network put 106.8 Ohm between the VDD port
and that terminal, and the drop of 262.9 uV there needs 2.46 uA through it. The delay gives about the same sink
current, (1.0 pF + 0.11 pF on X1) / 0.462 us/V = 2.40 uA. The finished layout gives nearly the same drops. Idle, the sink current divides between two of the three steering
switches, and the drop is about half. The worst VSS terminal is the same in both states, because the VSS currents
do not change with START.

### Run time

`make rc-check RC_CORES=6,7` took 277 s on two cores (545 s of CPU) while other runs shared the machine. The supply
extraction took 121 s and the signal extraction 22 s. vcdu took 222 s on RC against 76 s on C only, cal 35 s
against 12 s and iref 28 s against 14 s.

## Benches

| bench | what it runs | rows |
|---|---|---|
| iref | the code nearest 2.0 uA at 3.30 V, read from codes 0 and 31 and the four codes around the line between them, then that code held while the supply steps to the corner's, read 19 us later | iref_trimmed |
| trim | the 32 codes at the corner's supply | trim_dnl, trim_monotonic, trim_range_down, trim_range_up |
| line | code 16, VDD stepped from 3.0 to 3.6 V in 0.1 V steps, at -40, 27 and 125 C | line_sensitivity |
| startup | code 16, VDD ramped from 0 V in 10 us and in 1 ms | starts, startup_time |
| hand | `benches/delay_bias/hand.py`, the core current of the charge-based all-region relation of `dintrel/hand.py` against the simulated one; it prints the interpolated form beside it | hand_beta_current, and the project's hand_beta_tight |
| trimreach | `benches/delay_bias/trimreach.py`, the code search at a resistor corner with each FET corner, under mismatch | trim_reach (the project's own row) |
| worst3s | `benches/delay_bias/worst3s.py`, on the schematic: the sensitivity of Iref to 1 mV on each matched group's gates, then the code search under the worst-case 3 sigma vector of gate offsets, both signs, with ss, ff, sf and fs FETs at each resistor corner (DR-17) | trim_reach_3sigma (the project's own row) |
| vcdu | the code nearest 2.0 uA at 3.30 V, read from codes 0 and 31 and the four codes around the line between them (the nearest of all 32 while the trim is monotonic and nearly linear), then 17 cycles of 4 us from the operating point at the corner's supply: Vc = 2.0 to 3.0 V on both units, four crossed cycles, a START held 0.5 us into the next SMP and a START of 0.3 us; `benches/delay_bias/vcdu.py` reads the waveforms | delay_linearity, delay_gain, delay_gain_match, supply_current, delay_crosstalk, and the project's start_overlap_track and short_start_no_edge |
| ptrim | `benches/delay_bias/ptrim.py`, 16 cycles at Vc = 3.0 V with pcode 0 to 15, the sink currents from the X slopes between 2.8 and 2.0 V, corrected for the extracted capacitance on each X (tt_3v30) | the project's pair_centre and pair_trim_rising |
| steps | one cycle from the operating point, unit 1 at 2.0 V and unit 2 at 3.0 V, with the vcdu settings (10 ns maximum step, default tolerances), then with a 0.5 ns step and tight tolerances (tt_3v30) | the project's edge_step and edge_step_spread |
| cal | `benches/delay_bias/cal.py`, the calibration of `dintrel/calibrate.py` on one sample (40 seeds at tt_3v30, 2 at each of ss_2v97, ff_3v63, sf_3v30 and fs_3v30) | pair_residual, pair_offset_sigma (stretch), and the project's cal_walk, cal_corners, cal_corners_walk and pair_offset_mean (stretch) |

The deck benches step the codes and the supply in a transient that starts every node at 0 V, so the core has to
start by itself in each of them. The cycles of the vcdu bench and both runs of the steps bench start from the DC
operating point instead, which found the running core at every corner tried; the vcdu bench checks v(SR) over all
its cycles, and the steps bench needs both OUT edges in both runs. A DC sweep of the block fell into states of the
kit's xhigh_po model with v(SR)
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

The figures below come from `taskset -c 0-5 make signoff` on the finished layout, from the working tree of commit
eca7c85, beside no other run but the primitives' configuration. DRC, LVS, extraction, LEF, the lock and all seven
planted faults passed there, and every row that failed stands on `signoff/pending`. The LEF's pins were then limited
to the ports' labels at the edge, and `signoff run signoff/delay_bias.toml --only lef,rebuilt,drc,lvs,pex` passed
again on that layout.

| row | limit | worst of 17 corners | where |
|---|---|---|---|
| iref_trimmed | 1.94 to 2.06 uA | 1.977 to 2.022 uA | lowest at ss_2v97 |
| trim_dnl | 0.5 LSB | 0.0071 LSB | tt_rchi_3v30 |
| trim_monotonic | 1 | 1 | every corner |
| trim_range_down | 20 % | 42.05 % | fs_2v97 |
| trim_range_up | 20 % | 39.38 % | ss_2v97 |
| line_sensitivity | 3 %/V | 0.79 %/V | tt_rclo_3v30 at 125 C |
| delay_linearity | 1 % FS | 0.13 % FS | tt_rchi_3v30 |
| delay_gain | 0.375 to 0.625 us/V | 0.422 to 0.516 us/V | tt_rclo_3v30, tt_rchi_3v30 |
| delay_gain_match | 2 % | 0.048 % | tt_rclo_3v30 |
| supply_current | 15 uA | 13.30 uA | tt_rclo_3v30 |
| delay_crosstalk | 1 % FS | 0.30 % FS | ff_3v63 |
| starts | 1 | 1 | every corner |
| startup_time (stretch) | 20 us | 8.26 us | ss_2v97 |
| hand_beta_current (tt_3v30 only) | 15 % | 1.50 % | hand 0.9324 uA, simulated 0.9466 uA |

All corners are at 27 C but those of line_sensitivity. The supply current rises with the reference over
temperature, and with the trim code held from 27 C it exceeds 15 uA at 125 C.

The project's own rows: hand_beta_tight 1.50 % against 5 %, start_overlap_track 0.00002 mV against 1 mV and
short_start_no_edge 0 at every corner, pair_centre 0.0005 % against 0.3 % and pair_trim_rising 1 at tt_3v30,
edge_step_spread 0.27 ns against 0.5 ns, trim_reach 1.965 to 2.035 uA at 8 seeds, and edge_step 1.49 ns against
0.1 ns, which stands on `signoff/pending` (see the design review, DR-5).

The searched code is 12 at tt, ff, sf and fs, 11 at ss, 4 at tt_rclo_3v30 and 20 at tt_rchi_3v30. The gain follows
the MiM corner, 0.422 us/V with the capacitors low and 0.516 us/V with them high. At tt_3v30 the delay at
Vc = 2.5 V is 0.854 us. The detector adds about 0.2 us to C (Vc - Vth,inv) / I, because DONE carries about 52 fF of
wiring and the detector is weak by design. The supply current is highest at tt_rclo_3v30, where the small
capacitors end the discharge first and the core runs at its highest current.

A first run of the finished floorplan put the VC and SM tracks of each unit side by side, 13.7 fF apart. A 1 V step
of VC during the discharge then moved X by 11.6 mV through the sink's cascode, so the last equal cycle of the vcdu
bench, whose VC steps while X discharges, came 4.5 ns early. That gave delay_linearity 0.86 % FS, delay_crosstalk
up to 1.09 % FS (three corners over 1 %) and delay_gain_match 0.54 %. SM now keeps an empty track on either side
and VCN runs at the top of the channel, and the three rows came back to the figures in the table.

Without mismatch the two units of the first placement differed by about 2 pair LSB at tt_3v30, because DONE1 and
DONEB1 carried 2.2 and 3.4 fF more wiring than unit 2's. On the finished layout the two units' nets match within
0.15 fF and the sinks within 0.0005 % (the ptrim bench at trim code 12), and the mean untrimmed offset over 40
seeds is -0.03 LSB (see Calibration).

The held voltage is set by the charge that the sample switch injects as SMPB rises to VDD: X is held 12.2 to
15.1 mV above VC at Vc = 3.0 V, least at tt_rchi_3v30 and most at tt_rclo_3v30 (`signoff sim
signoff/delay_bias.toml vcdu`). At 2.97 V, where VC exceeds VDD by 30 mV and forward-biases the switch's well
junction, X holds 12.7 mV above VC at tt and 12.6 mV at ss, below the 13.6 mV at tt and 3.30 V, so the junction
draws no current that the held voltage shows over the 0.2 us of hold.

The planted faults are caught in that run: trim_msb_half gives a DNL of 10.4 LSB at every corner,
beta_resistor_half leaves Iref at 3.35 to 5.95 uA, and discharge_via_open, which opens the drain contact of one of
the two units of side A of the sink pair, fails LVS and raises unit 1's gain to up to 0.98 us/V, outside the
0.375 to 0.625 us/V of delay_gain at all 17 corners. The geometric faults are planted in the block itself and fail
the check of the whole block: pair_unit_off_centroid moves one unit of the sink pair 80 nm and puts side A's
centroid 40.0 nm from side B's, and guard_ring_deleted leaves the 16 gates of the sink pair outside every ring.

The hand relation is the charge-based form of the all-region model, the one that the kit constants are read with:
1.50 % below the extracted core at tt_3v30 (0.9324 against 0.9466 uA). The EKV interpolation, printed beside it as
i_interp_ua, is 13.4 % below, because it puts the pair's source voltage near 76.5 mV at the core's inversion level,
where the simulated pair gives 84 mV. The charge-based form meets the weak-inversion limit within 1 % at ic = 0.01
and the strong-inversion limit within 1.5 % at ic = 10^4, and misses each at ic = 0.02 and 8000, in
tests/test_delay_bias_commands.py.

### Calibration

On the extracted block the bench cal of the same run calibrates all 40 seeds at tt_3v30: the worst residual at
Vc = 2.5 V is 0.57 LSB against the 1 LSB of pair_residual, every walk stops on a sign change, after 1 to 6 steps
(1.85 on average), and the kept codes run from 5 to 14. The untrimmed offset has a mean of -0.03 LSB and a sigma of
1.61 LSB, so the project's row pair_offset_mean (0.5 LSB, DR-2) and the stretch row pair_offset_sigma (2 LSB) are
met. The measured LSB is 3.59 to 4.38 ns. The two samples at each of ss_2v97, ff_3v63, sf_3v30 and fs_3v30 converge
with residuals of at most 0.45 LSB (cal_corners). A sample took 9.6 to 24.4 s of CPU, 15.9 s on average.

On the first placement the same bench gave a mean of -2.06 LSB and a sigma of 1.12 LSB. The sigma of the finished
layout lies near the schematic's 1.75 LSB. Each layout draws its mismatch in the order of its extracted devices, so
the two runs are different sets of 40 samples, and where the rest of the change in sigma comes from was not traced.

`make calibrate` on the schematic (3 min 9 s on 2 cores beside other runs) gives a worst residual of 0.59 LSB, a
mean offset of +0.06 LSB and a sigma of 1.75 LSB, with 9.0 s of CPU a sample. The schematic has no placement, so
its offset is centred, and its spread is larger than the extracted block's (case MC-1 of the design review). The
walk's measured LSB on the schematic without mismatch, 3.45 ns, is within 1 % of the hand value
C (Vc - Vth,inv) I_pLSB / I1^2 = 3.42 ns, with C the MiM's 0.999 pF and 50 fF of detector and switch, Vth,inv
1.304 V from the detector's two devices in the charge-based EKV form, I_pLSB 15.87 nA and I1 2.413 uA from the
drawn ratios (tests/test_calibrate.py).

The fault pair_trim_bits_wrong puts bits of 1, 2, 8 and 8 units in both legs. In the same run 5 of the 40 samples
left more than 1 LSB (up to 2.94 LSB), so pair_residual fails and the fault is caught. On the first placement,
whose offsets sat near -2 LSB and took the walk further from code 8, 27 samples had left more than 1 LSB.

### Trim reach

The project's own row trim_reach runs the code search at both resistor corners with each FET corner under
mismatch. CI runs 8 seeds. On the first core the 40-seed run missed the row (17 of 80 seed and corner runs outside
1.94 to 2.06 uA, Iref from 1.797 to 2.237 uA, the core's mismatch near 8 %). On the re-sized core with the trim
sized from it, `taskset -c 2-7 signoff sim signoff/delay_bias.toml trimreach --samples 40` (662 s beside other
runs) meets it: all 400 searches (2 resistor corners, 40 seeds, 5 FET corners) give 1.959 to 2.041 uA, with codes
15 to 24 at tt_rchi_3v30 and 1 to 7 at tt_rclo_3v30. So no seed reaches either end of the 32 codes, and the low
resistor corner, with one code left at the bottom, is the tighter end.

sigma of the core current is 3.04 % over 40 seeds at tt_3v30: `taskset -c 4-7 signoff sim signoff/delay_bias.toml
hand --corner tt_3v30 --samples 40` (beside other runs) gives i_sim_ua, V(SR) over the nominal R, with mean 0.9466 uA
and sigma 0.0288 uA. The worst-case 3 sigma check on the schematic (`make check-3sigma`, DR-17; 2 min 27 s on 2
cores beside other runs) measures these sensitivities of Iref with tt FETs at the low and the high resistor corner:
-2.03 and -2.28 %/mV for M1 (its core term and the copy into M3), +1.24 and +1.32 %/mV for M2, +0.79 and +0.96 %/mV
for M3, +1.76 and +2.04 %/mV for one PMOS side and the same with the other sign for the other, and +0.52 and
+0.67 %/mV for the trim's input units. The PMOS sides are now four 2/8 um units at W/L 1, so their inversion level
fell and their sensitivity rose above the 1.2 %/mV of the first core, while their gate area doubled. With 8.2 mV um
for the NMOS and 12 mV um for the PMOS devices the groups give a sigma
of Iref of 5.02 % at the high resistor corner and 4.37 % at the low one; the measured 3.04 % of the core current
suggests that the kit's PMOS mismatch lies below 12 mV um, so the check's vector is the larger of the two. Under
that vector, both signs, all 16 searches at the two resistor corners and the FET corners ss, ff, sf and fs give
1.966 to 2.021 uA.

