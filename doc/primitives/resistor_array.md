# Resistor array with dummy ends

The resistor array is a row of equal strips of the kit's 2 kOhm/sq P+ poly resistor, `sky130_fd_pr__res_xhigh_po`,
joined in series or in parallel. A dummy strip closes each end of the row so that every unit has the same
neighbours, and a closed p-tap ring around the row holds the substrate at VSS. Use it where a ratio of resistances
matters more than their value, for example in a divider. A series array can bring out the link between two units
as a tap.

| port | function |
|---|---|
| A | free end of the first unit |
| taps | one port for each tap, in the order of the chain from A |
| B | free end of the last unit |
| VSS | the bodies, the dummies and the guard ring |

In a parallel array every unit runs from A to B, and there are no taps.

## Parameters

| key | meaning |
|---|---|
| width | strip width in um as the kit writes it, `0p35`, `0p69`, `1p41` or `2p85`, which selects the device |
| unit_l | body length of one unit in um |
| units | number of units |
| connection | `series` or `parallel` |
| dummies | dummy strips at each end of the row |
| taps | the name and position of each tap, so `{ MID = 4 }` taps the link after the fourth unit from A. Write `{}` for none. |

The ring must be a `ptap` ring, and its `space` must be at least 0.48 um, which is the kit's space from a poly
resistor to diffusion (poly.9). The body must be at least 0.51 um long and a multiple of 10 nm. The kit's generators
accept 0.5 um, but they draw the body 160 nm shorter than `l`, and Magic's P+ poly.1a rule needs 0.35 um of drawn
body. Extraction adds the 160 nm back, so the extracted `l` equals `unit_l`.

Taps need a series array. Each tap sits on one of the links 1 to `units` - 1, and two taps cannot share a link. A tap
cannot be named A, B or VSS, or LINK1, LINK2 and so on, because the inner links carry those names and ngspice does
not tell upper from lower case.

## Netlist

Each unit and each dummy is one kit device with its body on VSS, and the dummies have both ends on VSS as well. The
inner links are named `link1`, `link2` and so on, counted from A, except where a tap gives the link its own name.
Hdl21 writes every resistor through the sky130-hdl21 primitive of its width (PM_PREC_2p85 for
`sky130_fd_pr__res_xhigh_po_2p85`), as in `xr1 A link1 VSS sky130_fd_pr__res_xhigh_po_2p85 l='20'`. The kit's
subcircuits take only `l` and `mult`, so no width is written. The emitter leaves out the `mult` and `m` that Hdl21
adds at 1, and a device that sets either falls back to a plain SPICE line, which the netlist report lists.

## Layout

Each strip is one device drawn by `magic::gencell` with the generator's guard ring off. All strips have the same
orientation and lie 0.48 um apart, which is the spacing that the generator itself uses between strips. In a series
array, met1 links join the heads in turn. The first unit joins the second at the top, the second joins the third at
the bottom, and so on. A therefore leaves from the bottom of the first unit. B leaves from the bottom of the last
unit when the unit count is even, and from its top when the count is odd. In a parallel array one met1 bar joins the
top heads to A and another joins the bottom heads to B. Both heads of every dummy are tied on met1 to the ring
beside them.

The VSS trunk and the trunks of the nets that leave at the bottom lie below the ring in met3. The trunks of the
nets that leave at the top lie above the ring. Each port reaches its trunk on met2 from a via at the centre of its
link or bar, and the ring meets the VSS trunk at both lower corners. The ports are labelled on the trunks, and
Magic writes the LEF view from the same script.

## Hand model

`dintrel.hand.resistor_unit(width, l)` gives one unit from the kit's continuous model of the resistor at the
nominal corner, with the body first and the two contact heads second.

    R = 2000 ohm x (l - 0.0592) / w_eff + 2 x 188.2 ohm um / (w_eff + 1.41)
    w_eff = w - 0.056 - 0.0672 x max(0.69 - w, 0)

The lengths and widths are in um. The last term of `w_eff` is the model's allowance for current crowding in strips
narrower than 0.69 um. One 1p41 unit of 5 um gives 7.43 kOhm. `resistor_section` adds units in series or in
parallel, and `array_resistances` gives the resistance from A to B and from A to each tap of a block. The hand
model has no voltage coefficient and no temperature term.

The tests compare the hand model with ngspice operating points at tt and 27 C. One unit of each width at 5 um and
at 20 um must agree within 1 %, and the resistances of the `resarray_x8` schematic must agree within 5 %.
`build/venv/bin/python -m pytest -q -s tests/test_resistor_array.py` printed the following figures, and every
unit agreed within 0.01 %.

| resistance of resarray_x8 | hand | ngspice |
|---|---|---|
| A to B | 114.908 kOhm | 114.877 kOhm |
| A to MID | 57.454 kOhm | 57.430 kOhm |

## Test cell

`resarray_x8` has eight 2p85 units of 20 um in series, one dummy at each end, a tap MID after the fourth unit and a
p-tap ring 0.6 um wide at 0.5 um from the strips.

| port | function |
|---|---|
| A | bottom head of the first unit |
| MID | link between the fourth and the fifth unit, at the bottom |
| B | bottom head of the eighth unit |
| VSS | bodies, dummies and ring |

The bench drives 10 uA from A to B with B and VSS at 0 V, and prints the half-ratio error
abs(R(A-MID) / R(MID-B) - 1) in percent. The specification holds that error to at most 0.2 % at every corner
after extraction. It also holds the sigma/mean of R(A-MID) / R(MID-B) over 40 seeds at tt in the shared Monte
Carlo deck to at most 0.5 %. The cell is extracted with resistance ("rc") like the other primitives.

`signoff run signoff/primitives.toml` passes DRC, LVS, extraction and LEF for the cell, and
`taskset -c 0,1 signoff sim signoff/primitives.toml resarray_x8` and the same command for the bench mc gave
these figures, the first in 5.9 s on two cores.

| row | limit | result |
|---|---|---|
| resarray_x8_ratio | 0.2 % | 0.032 % at each of the seven corners |
| resarray_x8_ratio_sigma | 0.5 % | 0.41 % over 40 seeds (bench mc) |

The half-ratio error stays the same at every corner because the corners keep the resistors at their nominal sheet
resistance. It comes from the model's dependence on the voltage between the strip and the substrate. At 10 uA the
upper half sits R(A-MID) x 10 uA = 0.57 V above the lower half.

The kit gives the body a mismatch of 4.64 % / sqrt(w l) for w and l in um. That is 0.61 % for one unit, so the
ratio of two halves of four units has an expected sigma of 0.61 % x sqrt(2 / 4) = 0.43 %. The margin to the
0.5 % row is therefore small. To widen it, use longer or wider units.
