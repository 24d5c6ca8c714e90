# Common-centroid pair

The pair holds two matched sides, A and B, that share a source. Each side is made of whole units of one size, and
the units are arranged so that the gate-area centroids of the two sides coincide. Use it for differential pairs and
for any two devices whose difference matters more than their absolute value.

| port | function |
|---|---|
| DA, DB | drains of side A and side B |
| GA, GB | gates of side A and side B |
| S | common source |
| VSS or VDD | the rail: body, dummies and the guard ring |

## Parameters

| key | meaning |
|---|---|
| type | `nmos` or `pmos` (the 5 V devices) |
| unit | `w`, `l` in um and `nf` of one unit |
| units | units a side, even |
| pattern | `ABBA` (one row) or `ABBA/BAAB` (two rows, crossed) |
| dummies | dummy units at every row end, and dummy rows at every column end |

The gate of each unit has its own strap between the unit's source and drain straps, so L must leave room for it
(about 0.65 um or more).

## Layout

The ABBA pattern puts all units in one row as ABBA repeated. The ABBA/BAAB pattern puts half the units of each side
in each of two rows, the second row the complement of the first, so that both sides are centred in x and in y.
A row of dummies lies above and below the units, and a dummy closes each row end; every dummy is tied to the rail
and to the ring, and a rung of the ring runs between each two rows.

With one row the sources drop to a trunk below the ring and the drains and gates rise to trunks above it. With two
rows the lower row routes every terminal down and the upper row routes every terminal up, so that each side sees
the same wiring; the trunks of a net on both sides are joined by a met2 strap left of the ring.

## Test cell

`ccpair_n` is an NMOS pair of 4 + 4 units of 5/5 (100 um2 a side) in ABBA/BAAB. Its bench runs both sides
diode-connected at 5 uA. The rows in `signoff/primitives.limits.toml` are the systematic offset after extraction
(at most 0.2 mV at every corner) and the sigma of the offset over 40 seeds at tt in the shared Monte Carlo deck (at
most 2 mV). With 8.2 mV um the hand estimate of that sigma is 8.2 mV um x sqrt(2 / 100 um2) = 1.16 mV.
