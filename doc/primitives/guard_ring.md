# Guard ring

The guard ring is a closed ring of tap, li, mcon and met1 around a primitive's devices. A p-tap ring ties the
substrate under an NMOS group to VSS. It is drawn with Magic's 5 V tap types (`mvpsd`, `mvpsc`), so that the
devices and the ring share one thick-oxide region and no marker edge crosses a device.

| key | meaning |
|---|---|
| kind | `ptap`; the n-well tap ring is not built yet |
| width | width of the tap, at least 0.6 um |
| space | from the devices' outline to the ring's hole, 0.4 to 0.55 um |

Each side carries one strip of licon and mcon, 0.17 um wide, along its centre line; Magic places the cuts at the
kit's pitch. The strips on the left and right sides stop 0.3 um short of the top and bottom sides, so that no two
strips meet at a corner.

Magic grows each thick-oxide region 185 nm beyond its diffusion and closes gaps under 0.69 um. Above and below
the row the devices' outline lies up to 275 nm outside their thick oxide, so the two regions merge only while `space`
stays under 0.6 um, which the upper bound of 0.55 um keeps.
