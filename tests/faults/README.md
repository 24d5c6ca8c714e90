# Planted faults

Each patch here is a deliberate test bug, and its first lines say so. `signoff` applies the patches named in a
configuration with `patch -p1` to a copy of the project, runs the fault's build there, and expects the named check
or command to fail. `tests/test_faults.py` applies the geometry patches to a copy in the same way.

| patch | applied by | must fail |
|---|---|---|
| pair_unit_off_centroid.patch | signoff (delay_bias), tests/test_faults.py | `make check-geometry`, "centroid" on the block's sink pair |
| guard_ring_deleted.patch | signoff (delay_bias), tests/test_faults.py | `make check-geometry`, "guard ring" on the block |
| ccpair_unit_off_centroid.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "centroid" on ccpair_n |
| mirror_ring_deleted.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "guard ring" on mirror_n4 |
| cascode_mirror_off_centroid.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "centroid" |
| array_lsb_off_centroid.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "centroid" |
| mirror_rows_sorted.patch | tests/test_faults.py only | `make check-geometry` on each matched mirror |
| trim_msb_half.patch | signoff (delay_bias) | spec:trim_dnl |
| beta_resistor_half.patch | signoff (delay_bias) | spec:iref_trimmed |
| discharge_via_open.patch | signoff (delay_bias, twice), tests/test_faults.py | spec:delay_gain, and lvs |
| pair_trim_bits_wrong.patch | signoff (delay_bias) | spec:pair_residual |

The first two block faults change one parameter of `blocks/delay_bias.toml`. The MSB of the current trim keeps its
unit and loses half its count, because a unit of half width (0.25 um) is under the kit's minimum, and the 8 units
move to the base to keep the array's rows full. tests/test_faults.py checks that each patch applies and changes only
that parameter. discharge_via_open leaves out one via in the block's sink pair, the drain contact of one of the two
units of side A, and tests/test_faults.py checks that the patch changes that one line of the layout script. The
fault must leave delay_gain a value to judge, so it halves unit 1's sink rather than cutting it off: a vcdu run
that gives no value counts as an error, not as a caught fault.
