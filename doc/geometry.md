# Geometric check

`make check-geometry` reads each cell's GDS and a flat extraction of it by Magic, and checks two things that DRC
and LVS do not see. It runs on every cell in `blocks/`, and it prints one summary line per cell and a failure line
for each fault it finds. The exit status is 1 when any cell fails or cannot be checked.

Every MOS gate (poly over diffusion) must lie inside the hole of a closed ring of the right kind: a p-tap ring
(tap under p+ implant) around an NMOS gate, and an n-tap ring inside the device's own n-well around a PMOS gate. A
ring with a gap has no hole, so the gates it was meant to hold fail.

Every matched group of sides must be centred. The sides are found from the extraction's nets, never from the
generator's device names:

1. The devices whose two diffusion terminals differ are taken, and dummies are left out.
2. An inner net joins exactly two channel terminals and nothing else: no gate and no port. It is the node between
   two devices in series, such as a mirror device and its cascode, or two devices of a stack.
3. From every net that is not inner, each device on it is followed through inner nets until the path ends on a
   net that is not inner. The devices whose paths end on one net form a side, so a cascoded or stacked unit counts
   whole, whichever way round its source and drain were drawn.
4. Two or more sides of one device model on one source net form a group. Every side of a group is held against
   every other, and the gate-area centroids of the two must lie within 5 nm.

The summary line gives the number of groups and the largest offset of the cell, with the two sides and their
source. A pair, and a mirror whose parameter file says `pattern = "centroid"`, is drawn to match, so it must give
at least one group, and a cell of that kind with none fails. A mirror with `pattern = "linear"` is not matched by
design: its summary line says so and gives its offsets, and only its rings are held.

A mirror with separate sources has a source net per branch, so its source ports are taken as one net before the
sides are grouped, and its branches then form one group like those of any other mirror.

A binary-weighted array is drawn to match as well, but only its units are held: the devices of the unit's model,
L and W. Its switches are left out of the side search, because the switch in series with the single LSB unit
would otherwise carry that side on to OUT. A resistor array has no MOS gate, so its summary line says that there
is nothing to hold, and no check is made on it.

A composed block is checked instance by instance. Its layout script writes each instance's cell into its own GDS
(`build/gds/delay_bias_core_pmos.gds` and so on) after the block's GDS, and each is checked as the primitive it is.
A cell of single devices is not matched by design, so only its ring is held.

A missing or unreadable GDS, a failed extraction, an unreadable port or device line, or an extracted device that
matches no single gate of the layout is a failure, never a pass.

Four planted faults guard the check, and `signoff` plants each through its fault check.

| fault | patch | change | expected failure |
|---|---|---|---|
| pair_unit_off_centroid | `tests/faults/pair_unit_off_centroid.patch` | one unit of `ccpair_n` moved 80 nm inside its ring hole, side A off by 20 nm | centroid |
| cascode_mirror_off_centroid | `tests/faults/cascode_mirror_off_centroid.patch` | the lower device of one A chain of `mirror_pcas` moved 80 nm inside its hole, side IN off by 20 nm | centroid |
| array_lsb_off_centroid | `tests/faults/array_lsb_off_centroid.patch` | the LSB unit of `bwarray_p5` swapped with its right-hand neighbour, one column pitch off | centroid |
| guard_ring_deleted | `tests/faults/guard_ring_deleted.patch` | the ring of `mirror_n4` dropped | guard ring |

Each must give exactly one failure line, from its own sub-check, and `tests/test_faults.py` checks this in a copy of
the project. The same test applies `tests/faults/mirror_rows_sorted.patch`, which sorts every mirror row (mirror_pcas
then reads D A A B B D) and must fail each of the four mirrors.
