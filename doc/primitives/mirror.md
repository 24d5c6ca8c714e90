# Current mirror

The mirror copies the current of its reference branch into one or more output branches. The reference is a diode
(gate tied to drain on the IN net), and every output shares its gate. Each branch is made of whole units of one size,
and the ratio list gives the number of units per branch, reference first.

| port | function |
|---|---|
| IN | reference current in, diode and gate line |
| OUT, or OUT1 ... OUTn | output drains, one per output branch |
| VSS | sources, dummies and the guard ring |

## Parameters

| key | meaning |
|---|---|
| type | `nmos` (the 5 V NFET `sky130_fd_pr__nfet_g5v0d10v5`) |
| unit | `w`, `l` in um and `nf` of one unit |
| ratio | units per branch, reference first |
| cascode | must be false; the cascode option is not built yet |
| dummies | dummy units at each row end |
| stack | units in series; only 1 is built yet |

W and L must be multiples of 10 nm, because the generator centres each device on its origin. No unit is drawn
longer than 20 um, where the 5 V model bins end.

## Layout

All units sit in one row, each drawn by `magic::gencell` with the generator's own ring off. The branches are
interdigitated in the ratio about the row centre: an odd branch takes the middle and the even halves are mirrored,
so a 1:4 mirror reads D B B A B B D, where D is a dummy. Every unit faces the same way, with its source on the
left. A dummy is a real device with gate, source and drain tied to VSS and to the ring.

The gates of the active units share one met1 bus above the row, and each reference drain is joined to that bus on
met1. Every source and drain has a via to a met2 strap that runs down across the ring to a met3 trunk below it, one
trunk per net (VSS, IN, then the outputs). The ring reaches the VSS trunk at both lower corners. The ports are
labelled on the trunks.

## Test cell

`mirror_n4` is a 1:4 NMOS mirror with units of W/L = 5/10 (50 um2 per unit), run at 2.5 uA into IN, where gm/Id is
near 6. Its rows in `signoff/primitives.limits.toml` are the ratio error at Vout = Vin (at most 2 % at every corner)
and sigma/mean of the ratio over 40 seeds at tt (at most 1 %). With 8.2 mV um for the 5 V NFET, the expected
sigma is 8.2 mV um x sqrt(1/50 + 1/200) um^-1 x 6 /V = 0.78 %, before the beta term.
