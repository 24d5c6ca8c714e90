# Binary-weighted mirror array

The binary-weighted array is a mirror whose output is set by a digital code. An input diode of N_in units takes
the reference current at IN, and every other unit shares its gate line. N_base units drive OUT all the time, and
bit k adds its own units to OUT through a switch whose gate is TRIMk, so that

    Iout = Iin / N_in x (N_base + sum of the unit counts of the bits that are on)

With bit counts 1, 2, 4, 8 and 16 this is offset binary, Iout = I_LSB (N_base + code). A TRIMk input at VDD turns
bit k on. The switch is an NMOS device, so no inverter is needed for that sense. It runs as a cascode for its bit,
because the unit current is fixed by the PMOS unit, and it stays on as long as OUT sits about 1.2 V below VDD (see
Test cell).

| port | function |
|---|---|
| IN | reference current into the input diode, and the gate line of every unit |
| OUT | output current |
| TRIM0 ... TRIMn | bit inputs, TRIM0 the LSB, high turns the bit on |
| VDD | sources, bodies, dummies and ring of a pmos array |
| VSS | switch bodies, switch dummies and the switch ring, and the rail of an nmos array |

## Parameters

| key | meaning |
|---|---|
| type | `pmos` (`sky130_fd_pr__pfet_g5v0d10v5`, sources on VDD) or `nmos` (`sky130_fd_pr__nfet_g5v0d10v5`, sources on VSS) |
| unit | `w`, `l` in um and `nf` of one device |
| input_units | units of the input diode |
| base_units | units that are always on |
| bits | unit counts of the bits, LSB first |
| rows | rows of the unit grid |
| stack | devices in series per unit |
| switch | `w`, `l` and `nf` of the NMOS switch of each bit |
| dummies | dummy units at each end of every row, and at each end of the switch row |

Only one group of units can hold an odd count, because it takes the centre cell of the grid. The input and base
counts must therefore be even, and at most one bit may be odd (the LSB of a binary array). The total unit count
must fill the rows evenly. The drain of every unit is brought out over its own channel on a track of its row, so L
must leave room for one 0.8 um track per row. W and L of the unit and the switch must be multiples of 10 nm, and
no device is longer than 20 um. A pmos array takes an `nwell` ring, an nmos array a `ptap` ring, and the switches
always get a `ptap` ring of the same width and space. Every error names the file, the key and the rule.

## Layout

The units fill a grid of `rows` rows, each with its dummies at both ends, inside one ring with a rung between
rows. The grid is point-symmetric about its centre: the first half is filled from an interleaved sequence of the
groups, each cell is repeated in the cell mirrored through the centre, and the odd group (the LSB) takes the centre
cell. Every group (the input diode, the base and each bit) then has its gate-area centroid exactly on the grid
centre. With a stack, each row of the grid becomes one physical row per level, and a met2 link joins the levels in
each column.

The gates of each row share a met1 bus, and all buses reach the IN trunk through one gap in the middle. Sources
drop on met2 to the rail trunk below the ring. The drain of each unit leaves on a short met1 strap over its own
channel to a met2 track, a separate track for each row, and rises to the met3 trunk of its group above the ring
(IN, the bit nets B0 ... Bn, then OUT). The switches sit in a row of their own, with their dummies, in a p-tap ring
above these trunks and to the right of the last drain track, so that no switch strap crosses an array track. Their
drains drop to the bit trunks and their sources to OUT, and each gate rises past the VSS trunk to its own TRIM
trunk. The bit nets are labelled on their trunks but are not ports.

The geometric check holds the array's units only, that is, the devices of the unit's model, L and W. The switches
are left out, because a switch in series with the single LSB unit would otherwise extend that side to OUT. Every
side that ends on IN, OUT or a bit net is held against every other within 5 nm. The rings of the array and the
switches are checked like any other.

Two other arrays were built from the cases in `tests/cases/`, an nmos array of 4 + 8 units with three bits in one
row (`bwarray_nmos_small`) and `bwarray_p5` with a stack of two (`bwarray_stack_two`). Both passed DRC, LVS and LEF
in a trial configuration of `signoff run --only drc,lvs,lef`, and the geometric check put every side of both on
the centre (0.0 nm). They are not part of the signed-off library.

## Test cell

`bwarray_p5` is the block's current trim: PMOS units of 0.5/20, an input diode of 24 units fed with the core's
1.0 uA, 36 base units and bits of 1, 2, 4, 8 and 16 units, in 7 rows of 13 with the LSB at the centre, and switches
of 2/0.5. I_LSB is 1.0 uA / 24 = 41.7 nA, and the output runs from 1.50 uA at code 0 to 2.79 uA at code 31 by the
hand relation. The input count is even so that 91 units, an odd total, leave the centre cell to the LSB alone.

The bench holds OUT at 1.5 V, steps the 32 codes and prints the DNL, with LSB = (I31 - I0) / 31, and whether every
step rises. The shared Monte Carlo deck prints the same DNL for every seed, with all 32 codes in one sample.

`taskset -c 0,1 signoff sim signoff/primitives.toml bwarray_p5` and the same command for the bench mc gave the
figures below, on the extracted cell. The bench
takes 11 s on two cores, and the Monte Carlo deck, which sweeps the 32 codes in every seed, 3 min 54 s with the
extraction of every cell.

| row | limit | result |
|---|---|---|
| bwarray_p5_dnl | 0.5 LSB | 0.00076 LSB at worst (tt_2v97) |
| bwarray_p5_monotonic | 1 | 1 at every corner |
| bwarray_p5_dnl_mc (stretch) | 0.5 LSB | 0.26 LSB in the worst of 40 seeds |

At tt_3v30 the bench reads 1522.5 nA at code 0 and 2833.4 nA at code 31, 1.5 % above the hand relation, because the
input diode sits at 1.24 V from source to drain and the output units at 1.8 V. A test compares the hand relation
with a simulation of the netlist at codes 0, 16 and 31 within 2 %. A DC sweep of OUT with code 31 (ngspice on the
schematic netlist at tt) kept the current within 1.7 % of its value at 1.5 V from 0.9 V up to 2.1 V at VDD = 3.3 V,
and up to 1.8 V at VDD = 2.97 V. Above that the switches leave saturation and the current falls by half.

The cell is extracted with capacitance only. Magic's resistance extraction turned its n-well into a mesh of about
107 000 resistors on VDD, which carry no DC current, and one Monte Carlo sample then ran for minutes. The array's
largest current is 2.8 uA, so the wiring it leaves out drops well under 1 mV.
