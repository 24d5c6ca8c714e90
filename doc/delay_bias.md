# delay_bias

The delay_bias block is a calibrated bias for a pair of time-mode delay units. A self-biased beta-multiplier sets a
core current of about 1.0 uA, a 5-bit PMOS array trims it into IREF (2.0 uA), and two sinks copied from the IBIAS
diode discharge the sampling capacitors of the two units. The reference core and the current trim are drawn and
signed off inside the block; the distribution, the pair trim and the two delay units are not drawn yet, and their
rows stand on `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V +/- 10 %, ground |
| TRIM0 ... TRIM4 | input | current trim, TRIM4 is the MSB, 1 = VDD |
| IREF | output | trimmed reference, 2.0 uA sourced |

The ports PTRIM0 to PTRIM3, IBIAS, VC1, VC2, SMP, START1, START2, OUT1 and OUT2 come with the delay units. IREF must
stay about 1.5 V below VDD: a DC sweep of IREF on the extracted block at tt and 2.97 V holds Iref within 0.1 % up to
1.45 V and within 1 % up to 1.80 V. Every bench holds IREF at 1.1 V in place of the IBIAS diode.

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

## Layout

The layout script draws every instance as a subcell and places them in two rows around one routing channel: the
trim array, the NMOS pair, the resistor and bias_n below it, and bias_p, the PMOS mirror and the two cascode
devices above it. Each cell's trunks run left on met3 into its own column of met2 risers, and each net has one met3
track in the channel, on which it is labelled. The first placement measures 44 875 um2, of which the trim array
holds 15 300 um2. The floorplan is not done, and the stretch row area stands on `signoff/pending`.

## Benches

| bench | what it runs | rows |
|---|---|---|
| iref | counts the 32 codes at 3.30 V, keeps the code nearest 2.0 uA, counts again at the corner's supply and reads that code | iref_trimmed |
| trim | the 32 codes at the corner's supply | trim_dnl, trim_monotonic, trim_range_down, trim_range_up |
| line | code 16, VDD stepped from 3.0 to 3.6 V in 0.1 V steps, at -40, 27 and 125 C | line_sensitivity |
| startup | code 16, VDD ramped from 0 V in 10 us and in 1 ms | starts, startup_time |
| hand | `benches/delay_bias/hand.py`, the all-region core current of `dintrel/hand.py` against the simulated one | hand_beta_current |
| trimreach | `benches/delay_bias/trimreach.py`, the code search at a resistor corner with each FET corner, under mismatch | trim_reach (the project's own row) |

The deck benches step the codes and the supply in a transient that starts every node at 0 V, so the core has to
start by itself in each of them. A DC sweep of the block fell into states of the kit's xhigh_po model with v(SR)
near -0.8 V at some corners, which the core check rejected. If a transient leaves the supplies on v(SR), the deck
runs it again with finer steps.

## Results

The figures below come from `taskset -c 0-3 signoff run signoff/delay_bias.toml` on the working tree of this
change, with the block extracted from its layout. DRC, LVS, extraction, LEF and the lock passed there.

| row | limit | worst of 17 corners | where |
|---|---|---|---|
| iref_trimmed | 1.94 to 2.06 uA | 1.987 to 2.021 uA | highest at ss_3v63 |
| trim_dnl | 0.5 LSB | 0.0043 LSB | fs_3v63 |
| trim_monotonic | 1 | 1 | every corner |
| trim_range_down | 20 % | 30.70 % | ss_2v97 |
| trim_range_up | 20 % | 28.76 % | ss_2v97 |
| line_sensitivity | 3 %/V | 0.98 %/V | fs at -40 C |
| starts | 1 | 1 | every corner |
| startup_time (stretch) | 20 us | 7.1 us | ss_2v97 |
| hand_beta_current (tt_3v30 only) | 15 % | 13.5 % | hand 0.820 uA, simulated 0.948 uA |

The searched code is 14 at tt, ss, sf and fs, 15 at ff, 3 at tt_rclo_3v30 and 26 at tt_rchi_3v30. The two planted
faults are caught: trim_msb_half gives a DNL of 10.4 LSB, and beta_resistor_half leaves Iref at 3.68 to 6.57 uA.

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
