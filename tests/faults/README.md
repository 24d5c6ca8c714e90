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
| mirror_rows_sorted.patch | tests/test_faults.py only | `make check-geometry` on each of the four mirrors |

The other locked faults of delay_bias (trim_msb_half, beta_resistor_half, discharge_via_open) have no patch yet,
because the parts they are planted in are not built.
