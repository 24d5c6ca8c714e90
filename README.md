# Dintrel

Dintrel is a SKY130 bias-and-trim primitive library. From one parameter file per block in `blocks/` it writes an
Hdl21 netlist, a Magic layout script around the kit's device generators, and the layout itself, and it proves each
block with `signoff`. The deliverable block is a calibrated bias for a pair of time-mode delay units (`delay_bias`),
whose reference core, current trim, distribution, pair trim and two delay units are drawn, with the calibration of
its pair trim. The library holds the current mirror (NMOS or PMOS, with an optional cascode and stacked
units), the common-centroid pair, the binary-weighted mirror array, the resistor array with dummy ends and the
p-tap and n-well guard rings, with the test cells `mirror_n4`, `mirror_ncas`, `mirror_pcas`, `mirror_nlong`,
`ccpair_n`, `bwarray_p5`, `resarray_x8` and `mirror_nsep`.

## Commands

On a fresh machine you need two commands:

    make          # creates build/venv and build/venv-hdl21 on first use, then writes every view of every block
    make test     # builds every netlist and layout from source, runs the geometric check, the trim's
                  # 3 sigma check and pytest, prints signoff/pending, and runs signoff on every configuration

`make` rewrites `views/` in place and runs each layout script in Magic, which writes the GDS into `build/gds/`
and the LEF view beside the script. Magic runs only for a script that differs from the one that last built the
cell's GDS, whose copy and LEF are kept in `build/gds/scripts/`, so after a change to one block only that block is
drawn again (`make clean` empties `build/gds/`). `make` also extracts the device constants of the hand analysis into
`views/kit_constants.toml` when that file is missing or older than its generator. `make test` writes the same views
into `build/views/` and builds the layouts from them, so that `signoff` can compare them with the committed ones.
CI runs `bash .ci/run`, which calls `make test` and then compares `views/` with `build/views/` file by file.

For a composed block, KLayout copies each instance cell with the cells below it from the block's GDS into a GDS of
its own (`build/gds/delay_bias_beta_resistor.gds` and so on). Magic does not write them, because it drops the URPM
layer of the xhigh_po resistor cells from every GDS after the first that one session writes.

`make` also draws the layout of delay_bias from its GDS into `doc/img/delay_bias-layout-klayout.png` for the
block's page, and `make area` prints the area of that block and of each of its subcells from the same GDS.

`make calibrate` runs the pair-trim calibration on 40 mismatch samples of the schematic at tt_3v30 (see the block's
page, Calibration).

`make rc-check` extracts delay_bias from `build/gds/` with the wiring resistance of its signal and supply nets, runs
the iref, vcdu and cal benches on that netlist and on the capacitance-only one at tt_3v30, and prints the
differences and the worst DC supply drop (see the block's page, Wiring resistance). It runs on the cores in
`RC_CORES` (4,5 unless you give others) and is not part of `make test`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, the lock and the faults |
| `magic` | running the layout scripts, with the kit's device generators |
| `netgen` | LVS, through `signoff` |
| `klayout` | DRC, through `signoff`, and through its Python module reading GDS in the tests and the area table and drawing the block's picture |
| `ngspice` | every simulation, through `signoff`, and the calibration through its shared library libngspice (ctypes) |
| `openvaf` | compiling the Verilog-A model (not written yet) |
| Python 3.11 | Dintrel itself, with numpy, klayout, matplotlib, pytest and pytest-xdist in build/venv, and hdl21 7.0.0 with sky130-hdl21 7.0.0 in build/venv-hdl21 |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). When a tool is missing, `make` stops before it writes
anything, with a message that names the tool. Every package that the architecture names is served by PyPI, so none
was replaced.

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure stands on the pending list `signoff/pending`, which `make test`
prints, and nothing on that list is met.

## Parameter files

A block file holds one primitive section and its ring:

    [mirror]
    type = "nmos"           # or "pmos"
    unit = { w = 5.0, l = 10.0, nf = 1 }
    ratio = [1, 4]          # the reference first
    pattern = "centroid"    # or "linear", for branches that need not match
    cascode = false         # true adds a VCAS port
    dummies = 1             # at each row end
    stack = 1               # devices in series per unit
    separate_sources = false  # true gives each branch its own source port

    [ring]
    kind = "ptap"           # "nwell" for a PMOS mirror
    width = 0.6             # tap width, um
    space = 0.5             # from the devices to the ring, um

The other primitive sections are `[pair]`, `[binary_array]` and `[resistor_array]`, and their pages list the keys.

A composed block such as `blocks/delay_bias.toml` holds one table per instance instead. Each table names its
primitive, gives that primitive's keys and its ring, and the block's module in `dintrel/blocks/` wires the instances
together:

    [core_nmos]
    primitive = "mirror"
    type = "nmos"
    unit = { w = 2.0, l = 4.0, nf = 1 }
    ratio = [1, 4, 1]
    ...
    ring = { kind = "ptap", width = 0.6, space = 0.5 }

    [bias_n]
    primitive = "devices"   # single devices in one row inside a ring
    type = "nmos"
    devices = [{ name = "sense", w = 2.0, l = 4.0, stack = 1, rows = 1 }]
    ring = { kind = "ptap", width = 0.6, space = 0.5 }

    [cap1]
    primitive = "capacitor" # one cap_mim_m3_1, bottom plate on VSS, top plate reached on met4
    w = 22.2                # 2 to 30 um a side
    l = 22.2
    ring = { kind = "ptap", width = 0.6, space = 0.5 }

A stack of single devices shares one gate unless the block's module wires it a list of gates, one per level from
the source up, which makes it a series switch. `rows = 2` folds a long stack: it runs out along a lower row from
its source, turns on met2 and comes back along the upper row to its drain. A folded stack needs an even number of
units and its source on the cell's body, because that strap leaves below the lower row.

Hdl21 writes every device through the sky130-hdl21 primitive of its model: the 5 V MOS devices, the xhigh_po
resistors (PM_PREC_0p35 to PM_PREC_2p85) and the MiM capacitor (MIM_M3). A device falls back to a plain SPICE line
only when sky130-hdl21 has no primitive for it, when it sets a parameter that the primitive does not carry, or when
Hdl21 writes a line that differs from the device. The multipliers that Hdl21 adds at 1 are left out, because
ngspice silently ignores a parameter that the kit's subcircuit does not declare (`mf` on `cap_mim_m3_1`). The
netlist report of each block counts the devices of each model, names the primitive and lists every fallback with
its reason. The test `tests/test_hdl21_devices.py` simulates the Hdl21 netlists of resarray_x8, the block's beta
resistor and one sampling capacitor in ngspice at tt and compares them with the kit's formulas within 0.5 %.

The netlist holds one subcircuit per instance and a top subcircuit that instantiates them. The layout script draws
each instance as a subcell and places the subcells in bands, each a row below and a row above one routing channel,
centred on the block's vertical axis. A cell can be placed mirrored about that axis. Each cell's trunks join met2
risers in a margin beside the cell and met3 tracks in the channel, and a net that two bands share is joined on met4
near the axis. VSS and VDD ring the block on met4, and every port ends on met3 at the block's left or right edge,
where it is labelled.
An unknown or missing key, a wrong type, L below 0.5 um, W below 0.42 um, a value off the 5 nm grid or garbled TOML
stops `make` with a message that names the file, the key and the rule. No view is written then, because the views
are written to a staging folder and moved into place only when every block has succeeded.

## Layout

| item | file |
|---|---|
| parameter files | `blocks/*.toml` |
| primitives | `dintrel/primitives/` (mirror, pair, binary array, resistor array, guard ring), one page each in `doc/primitives/` |
| composed blocks | `dintrel/blocks/` (single devices, the MiM capacitor, placement and routing, the delay_bias block), page `doc/delay_bias.md` |
| geometric check | `dintrel/geometry.py`, run by `make check-geometry`, described in `doc/geometry.md` |
| netlister | `dintrel/netlist/hdl21_emit.py`, run in build/venv-hdl21; nothing else imports Hdl21 |
| views | `views/NAME/` (netlist, netlist report, layout script, LEF) and `views/kit_constants.toml`, all generated |
| hand analysis | `dintrel/hand.py`, with the constants from `dintrel/kitconst.py` |
| benches | `benches/`, plain ngspice decks and command benches that `signoff` runs |
| calibration | `dintrel/calibrate.py`, through libngspice: `make calibrate` on the schematic, the bench `cal` (`benches/delay_bias/cal.py`) on the extracted block under `signoff run` |
| trim's 3 sigma check | `benches/delay_bias/worst3s.py`, run by `make check-3sigma` on the schematic; signoff does not run it, because it reads the schematic, not the extracted netlist |
| sign-off | `signoff/primitives.toml`, `signoff/delay_bias.toml`, the locked `signoff/primitives.limits.toml` and `signoff/delay_bias.limits.toml`, `signoff/pending` |
| design review | `doc/design_review.rst` |
