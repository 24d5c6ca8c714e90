# Current mirror

The mirror copies the current of its reference branch into one or more output branches. The reference is a diode
(its gates tied to the IN net, which also takes the reference drain), and every output shares that gate line. Each
branch is made of whole units of one size, and the ratio list gives the units per branch, reference first. With
the cascode option each unit gets a device of the same size above it, whose gate is the VCAS port. This is the
low-voltage cascode, so VCAS sets the drain voltage of the mirror devices and you must drive it from a bias that
keeps them in saturation. With a stack of two or more, every unit is that many devices in series with one gate,
because no device is drawn longer than 20 um.

| port | function |
|---|---|
| IN | reference current, diode and gate line |
| OUT, or OUT1 ... OUTn | output drains, one per output branch |
| VCAS | cascode gates, with the cascode option only |
| SIN, SOUT, or SOUT1 ... SOUTn | the source of each branch, with separate sources only |
| VSS or VDD | the rail: sources, dummies, body and the guard ring (VSS for nmos, VDD for pmos) |

## Parameters

| key | meaning |
|---|---|
| type | `nmos` (`sky130_fd_pr__nfet_g5v0d10v5`) or `pmos` (`sky130_fd_pr__pfet_g5v0d10v5`) |
| unit | `w`, `l` in um and `nf` of one device |
| ratio | units per branch, reference first |
| pattern | `centroid` (common-centroid rows) or `linear` (branches in turn, not matched) |
| cascode | true for a cascode device above each unit |
| dummies | dummy units at each end of every row |
| stack | devices in series per unit |
| separate_sources | true for a source net per branch, brought out as a port; the body stays on the rail |

A common-centroid row can hold at most one branch of odd unit count, so with `pattern = "centroid"` a ratio list
with two or more odd counts is refused. Split the units instead, for example 1:1:1 as [2, 2, 2] of half the width,
or set `pattern = "linear"` where the branches need not match. W and L must be multiples of 10 nm, because the
generator centres each device on its origin. No device is longer
than 20 um, where the 5 V model bins end. An nmos mirror takes a `ptap` ring, a pmos mirror an `nwell` ring.

With separate sources each branch's lowest devices take their sources from the branch's own port, so that you can
put a resistor or a switch in one source, as in the reference core, where R sits in the source of the output
branch. Every unit is a device of its own with no diffusion shared with its neighbour, so no diffusion is shared
between branches of different sources either.

## Layout

Every level of a unit has a row of its own: the stack from the rail upwards, then the cascode. Each device is drawn
by `magic::gencell` with the generator's ring off. The branches are interdigitated in the ratio about the row
centre, the same in every row: an odd branch takes the middle and the even halves are mirrored, so a 1:4 mirror
reads D B B A B B D, a 2:2 mirror D A B B A D and a 2:2:2 mirror D A B C C B A D, where D is a dummy. A linear
mirror spreads its branches in turn, so that a 1:1:1 mirror reads D A B C D. Alternate rows are turned so that each
device's drain lies above the next device's source, and a met2 link joins them. A dummy is a real device with gate,
source and drain tied to the rail and to the ring.

The gates of each row share one met1 bus. Sources of the bottom row drop on met2 to a met3 rail trunk below the
ring, or to their branch's source trunk below the rail trunk when the sources are separate, and drains of the top row rise to one met3 trunk per net above it (IN, the outputs, then VCAS). The gate
buses reach the IN and VCAS trunks through the gap at the row centre. The ring meets the rail trunk at both lower
corners, and a rung of the ring runs between every two rows. The ports are labelled on the trunks, and Magic
writes the LEF view from the same script.

## Test cells

| cell | ratio | unit | current | rows |
|---|---|---|---|---|
| mirror_n4 | NMOS 1:4 | 5/10 (50 um2) | 2.5 uA in | ratio error at Vout = Vin, at most 2 % |
| mirror_ncas | NMOS 1:1:1 as 2:2:2, cascode | 2.5/10 (25 um2, 50 um2 a branch) | 2.5 uA per branch, VCAS = 1.5 V | ratio error over Vout = 0.8 V to VDD - 0.3 V, at most 1 % |
| mirror_pcas | PMOS 2:2, cascode | 10.5/10 (105 um2) | 2 uA per unit, VCAS = VDD - 1.9 V | ratio error over Vout = 0.3 V to VDD - 0.8 V, at most 1 % |
| mirror_nlong | NMOS 1:2, cascode, stack of 2 | 3.5/14 (98 um2 a unit) | 0.6 uA in, VCAS = 1.5 V | ratio error over Vout = 0.8 V to VDD - 0.3 V, at most 1 % |
| mirror_nsep | NMOS 1:4, separate sources | 2/4, the reference core's unit | none | DRC, LVS, extraction and LEF only |

Every test cell is drawn common-centroid, because the block's distribution mirrors feed the two sinks whose
difference the pair trim must absorb, and a gradient across a linear row would add to that offset. mirror_ncas
therefore splits each 5/10 unit into two 2.5/10 units, which keeps 50 um2 and the same W/L a branch and lets the
three branches share one centroid. The geometric check holds every branch against every other (see the geometric
check page).

Every cell also has the row sigma/mean of its ratio over 40 seeds at tt, at most 1 %, and all of them share one
Monte Carlo deck. Each unit runs near gm/Id = 6. The PMOS cell is 1:1 in current with two units a side, because a
single 105 um2 unit a side gave 1.07 % in a local sign-off run before commit 15f5863 (see the design review,
DR-9). The range of the PMOS cell is taken from its
own rail: 0.8 V of headroom below VDD and 0.3 V above VSS, the mirror image of the NMOS range.

The hand ratio of each cell (`dintrel/hand.py`) is the unit count of the output over that of the reference, and a
test compares it with a schematic simulation at tt within 2 %.
