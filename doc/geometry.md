# Geometric check

`make check-geometry` reads each cell's GDS and a flat extraction of it by Magic, and checks two things that DRC
and LVS do not see. It runs on every cell in `blocks/`, and it prints one summary line per cell and a failure line
for each fault it finds. The words "centroid" and "guard ring" appear only in failure lines. The exit status is 1
when any cell fails or cannot be checked.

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

## Composed blocks

You check a composed block such as delay_bias whole, in its own GDS (`build/gds/delay_bias.gds`) as its instances
are placed, never in the instances' separate GDS files. The top cell holds one subcell per instance, named after the
block and the instance (`delay_bias_sink_pair` and so on), and a subcell may be placed mirrored. Magic reads the
block once. It extracts each cell of the hierarchy for its ports, then the block flattened for its devices and
nets, and each extracted MOS is matched to its gate in the block's layout as for a primitive.

The ring rule holds every MOS gate of the block. A gate belongs to the instance whose placed bounding box holds
it, the box that KLayout gives for the subcell with its placement, mirror included. A gate that lies in no box, or
in two, fails the block, and no instance's sides are then compared, because a side could be missing a unit. Each
instance is then held by its own rules, as listed below.

| instance | rule |
|---|---|
| pair, binary-weighted array, mirror with `pattern = "centroid"` | matched, with at least one group and every offset within 5 nm |
| binary-weighted array | only its units are held, as in its own cell |
| mirror with separate sources | its source ports are joined before the sides are grouped |
| mirror with `pattern = "linear"`, cell of single devices | not matched by design, offsets given only |
| resistor array, MiM capacitor | no MOS gate, nothing to hold |

An instance's ports and nets carry the names that the flat extraction gives them. A port takes the name of the
block net that it joins, such as SM1 for side A of the sink pair, and a net inside an instance that has no block
label keeps Magic's hierarchical name, such as `delay_bias_trim_0.B3`. The series rule of the side search treats
the nets of the instance's ports as ports, so a side stops at the edge of its instance.

The check prints a line for the block with its gate and instance count, then one summary line per instance. A
ring fault gives one failure line for the whole block, with the count of gates outside a ring in each instance,
and a side fault gives one failure line for its instance. An instance whose ports cannot be read from the
extraction is not checked and fails. On the current block, `taskset -c 6,7 build/venv/bin/python -m
dintrel.geometry delay_bias` takes 8 to 10 s, about 7 s of it in Magic.

## Missing inputs

A missing or unreadable GDS, a failed extraction, an unreadable port, node, equiv or device line, or an extracted
device that matches no single gate of the layout is a failure, never a pass. So is a block whose top cell places
an instance's subcell twice or not at all.

## Planted faults

Six planted faults guard the check, and `signoff` plants each through its fault checks, the first two in the
delay_bias configuration and the other four in the primitives' configuration.

| fault | patch | change | expected failure |
|---|---|---|---|
| pair_unit_off_centroid (delay_bias) | `tests/faults/pair_unit_off_centroid.patch` | one unit of side A of the block's sink pair moved 80 nm inside its ring hole, side A off by 40 nm | centroid, on `delay_bias_sink_pair` |
| guard_ring_deleted (delay_bias) | `tests/faults/guard_ring_deleted.patch` | the ring of the block's sink pair dropped | guard ring, on `delay_bias` |
| pair_unit_off_centroid (primitives) | `tests/faults/ccpair_unit_off_centroid.patch` | one unit of `ccpair_n` moved 80 nm inside its ring hole, side A off by 20 nm | centroid |
| guard_ring_deleted (primitives) | `tests/faults/mirror_ring_deleted.patch` | the ring of `mirror_n4` dropped | guard ring |
| cascode_mirror_off_centroid | `tests/faults/cascode_mirror_off_centroid.patch` | the lower device of one A chain of `mirror_pcas` moved 80 nm inside its hole, side IN off by 20 nm | centroid |
| array_lsb_off_centroid | `tests/faults/array_lsb_off_centroid.patch` | the LSB unit of every binary array swapped with its right-hand neighbour, one column pitch off | centroid, on `bwarray_p5` and the block's trim and legs |

Each fault must give exactly one failure line for each cell that it changes, from its own sub-check, while the
other sub-check passes. `tests/test_faults.py` checks this in a copy of the project, the block faults through the
whole-block check. The same test applies
`tests/faults/mirror_rows_sorted.patch`, which sorts every mirror row (mirror_pcas then reads D A A B B D) and must
fail each of the four mirrors and both core mirrors of the block.
