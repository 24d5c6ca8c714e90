# Geometric check

`make check-geometry` reads each cell's GDS and a flat extraction of it by Magic, and checks two things that DRC
and LVS do not see. It runs on every cell in `blocks/`, and it prints one progress line per cell and a failure line
for each fault it finds. The exit status is 1 when any cell fails or cannot be checked.

Every MOS gate (poly over diffusion) must lie inside the hole of a closed ring of the right kind: a p-tap ring
(tap under p+ implant) around an NMOS gate, and an n-tap ring inside the device's own n-well around a PMOS gate. A
ring with a gap has no hole, so the gates it was meant to hold fail.

Every pair must be centred. The check takes the extracted devices whose two diffusion terminals differ, and
groups them by source net. A source shared by exactly two drain nets is a pair, and the gate-area centroids of its
two sides must lie within 5 nm of each other. Where a cell holds several pairs, the worst one is reported. The
sides are found from the extraction's nets, never from the generator's device names, and a cell whose parameter
file is a pair must show at least one pair.

A missing or unreadable GDS, a failed extraction, an unreadable device line, or an extracted device that matches
no single gate of the layout is a failure, never a pass.

Two planted faults guard the check. `tests/faults/pair_unit_off_centroid.patch` moves one unit of `ccpair_n` 80 nm
inside its ring hole, which shifts side A by 20 nm, and `tests/faults/guard_ring_deleted.patch` drops the ring of
`mirror_n4`. Each must give exactly one failure line, from its own sub-check; `tests/test_faults.py` checks this,
and `signoff` plants both through its fault check.
