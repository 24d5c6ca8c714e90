# Planted faults

Each patch here is a deliberate test bug, and its first lines say so. `signoff` applies the patches named in a
configuration with `patch -p1` to a copy of the project, runs the fault's build there, and expects the named check
or command to fail. `tests/test_faults.py` applies the geometry patches to a copy in the same way.

| patch | applied by | must fail |
|---|---|---|
| pair_unit_off_centroid.patch | signoff (primitives and delay_bias), tests/test_faults.py | `make check-geometry`, "centroid" |
| cascode_mirror_off_centroid.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "centroid" |
| array_lsb_off_centroid.patch | signoff (primitives), tests/test_faults.py | `make check-geometry`, "centroid" |
| guard_ring_deleted.patch | signoff (primitives and delay_bias), tests/test_faults.py | `make check-geometry`, "guard ring" |
| mirror_rows_sorted.patch | tests/test_faults.py only | `make check-geometry` on each matched mirror |
| trim_msb_half.patch | signoff (delay_bias) | spec:trim_dnl |
| beta_resistor_half.patch | signoff (delay_bias) | spec:iref_trimmed |

The first two block faults change one parameter of `blocks/delay_bias.toml`. The MSB of the current trim keeps its
unit and loses half its count, because a unit of half width (0.25 um) is under the kit's minimum, and the 8 units
move to the base to keep the array's rows full. tests/test_faults.py checks that each patch applies and changes only
that parameter. The locked fault discharge_via_open has no patch yet, because the delay units are not built.
