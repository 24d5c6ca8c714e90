# Guard ring

The guard ring is a closed ring of tap, li, mcon and met1 around a primitive's devices. A p-tap ring ties the
substrate under an NMOS group to VSS. An n-tap ring sits inside the n-well of a PMOS group and ties it to VDD, and
the primitive paints one n-well over the ring and everything inside it. Both are drawn with Magic's 5 V tap types
(`mvpsd` and `mvpsc`, `mvnsd` and `mvnsc`), so that the devices and the ring share one thick-oxide region and no
marker edge crosses a device.

| key | meaning |
|---|---|
| kind | `ptap` (NMOS groups) or `nwell` (PMOS groups) |
| width | width of the tap, at least 0.6 um |
| space | from the devices' outline to the ring's hole, 0.4 to 0.55 um |

Each side carries one strip of licon and mcon, 0.17 um wide, along its centre line; Magic places the cuts at the
kit's pitch. The strips on the left and right sides stop 0.3 um short of the top and bottom sides, so that no two
strips meet at a corner. A primitive with more than one row adds a rung between each two rows, built like a side
and joined to the ring at both ends.

Magic grows each thick-oxide region 185 nm beyond its diffusion and closes gaps under 0.69 um. Above and below a
row the devices' outline lies up to 275 nm outside their thick oxide, so a row merges with the ring or a rung only
while `space` stays under 0.6 um, which the upper bound of 0.55 um keeps. Without the rungs, the thick oxide of an
inner row of narrow devices stands apart and leaves notches that fail hvi.2a.
