"""Writer of the placed-block geometry cases"""

import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
LAYOUTS = HERE.parent / "geometry"
DIFF, POLY, TAP, NWELL, METAL1 = (65, 20), (66, 20), (65, 44), (64, 20), (68, 20)
IMPLANT = {"ptap": (94, 20), "ntap": (93, 44)}
MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
SUBSTRATE = {"n": "VSS", "p": "VDD"}
NM_PER_UNIT = 5
OVERHANG = 300
STAMP = "written by tests/cases/geometry_block/make_cases.py from {case}"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def draw(layout, cell, drawing, extent=None):
    def shapes(layer):
        return cell.shapes(layout.layer(*layer))

    # Draw each gate as a poly column across a diffusion row
    for gate in drawing.get("gates", []):
        x1, y1, x2, y2 = gate["box"]
        shapes(POLY).insert(db.Box(x1, y1 - OVERHANG, x2, y2 + OVERHANG))
        shapes(DIFF).insert(db.Box(x1 - OVERHANG, y1, x2 + OVERHANG, y2))

    # Draw each ring on tap and its implant, cut where the case says
    for ring in drawing.get("rings", []):
        shape = db.Region(db.Box(*ring["outer"])) - db.Region(db.Box(*ring["hole"]))
        if "gap" in ring:
            shape -= db.Region(db.Box(*ring["gap"]))
        shapes(TAP).insert(shape)
        shapes(IMPLANT[ring["kind"]]).insert(shape)
    for well in drawing.get("nwells", []):
        shapes(NWELL).insert(db.Box(*well))
    if extent:
        shapes(METAL1).insert(db.Box(*extent))


def transform(instance):
    x, y = instance["origin"]
    return db.Trans(db.Trans.M90 if instance.get("mirror") else db.Trans.R0, db.Vector(x, y))


# Write a device line as Magic would, a one-unit box inside the gate and the drain first for a mirrored unit
def device_line(gate, nets, trans, mirrored):
    box = trans * db.Box(*gate["box"])
    x, y = math.ceil(box.left / NM_PER_UNIT), math.ceil(box.bottom / NM_PER_UNIT)
    length, width = box.width() // NM_PER_UNIT, box.height() // NM_PER_UNIT
    kind = gate["kind"]
    first, second = nets[gate["source"]], nets[gate["drain"]]
    if mirrored != bool(gate.get("mirrored")):
        first, second = second, first
    return (f"device msubckt {MODEL[kind]} {x} {y} {x + 1} {y + 1} l={length} w={width} "
            f'"{SUBSTRATE[kind]}" "{nets[gate["gate"]]}" {length} 0 '
            f'"{first}" {width} 0 "{second}" {width} 0')


def build(case_path, out):
    case_path, out = Path(case_path), Path(out)
    case = load(case_path)
    block = case["block"]
    out.mkdir(parents=True, exist_ok=True)
    stamp = STAMP.format(case=case_path.name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(block)
    devices, uses, equivs, names = [], [], [], set()

    # Draw each instance's cell, place it, and list its ports and devices as the extractions would
    for instance in case["instance"]:
        drawing = load(LAYOUTS / f"{instance['layout']}.toml")
        cell = layout.create_cell(instance["cell"])
        draw(layout, cell, drawing, instance.get("extent"))
        trans = transform(instance)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        use = f"{instance['cell']}_0"
        sign = -1 if instance.get("mirror") else 1
        x, y = trans.disp.x // NM_PER_UNIT, trans.disp.y // NM_PER_UNIT
        uses.append(f"use {instance['cell']} {use} {sign} 0 {x} 0 1 {y}")
        ports = instance["nets"]
        (out / f"{instance['cell']}.ext").write_text(
            f"# {stamp}\n" + "".join(f'port "{port}" {index} 0 0 1 1 m3\n' for index, port in enumerate(ports, 1)))
        equivs += [f'equiv "{net}" "{use}.{port}"' for port, net in ports.items()]
        names.update(ports.values())
        nets = {name: ports.get(name, f"{use}.{name}") for gate in drawing["gates"]
                for name in (gate["source"], gate["drain"], gate["gate"])}
        names.update(nets.values())
        devices += [device_line(gate, nets, trans, instance.get("mirror", False)) for gate in drawing["gates"]]

    # Draw the top cell's own gates and rings on block nets
    draw(layout, top, case)
    for gate in case.get("gates", []):
        nets = {gate[key]: gate[key] for key in ("source", "drain", "gate")}
        names.update(nets.values())
        devices.append(device_line(gate, nets, db.Trans(), False))

    options = db.SaveLayoutOptions()
    options.gds2_libname = "make_cases"
    layout.write(str(out / f"{block}.gds"), options)
    (out / f"{block}.ext").write_text(f"# {stamp}\n" + "\n".join(uses) + "\n")
    nodes = [f'node "{name}" 0 0 0 0 m3' for name in sorted(names) if name != "VSS"]
    flat = [f"# {stamp}", "timestamp 0", "version 8.3", "tech sky130A", "style ngspice()", "scale 1000 1 500000",
            'substrate "VSS" 0 0 0 0 m3', *nodes, *equivs, *devices]
    (out / f"{block}_flat.ext").write_text("\n".join(flat) + "\n")
    return out / f"{block}.gds"


# Write every case into a folder of its own under the folder given
if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases/geometry_block")
    for path in sorted(HERE.glob("placed_*.toml")):
        print(f"make_cases: {path.name} -> {build(path, target / path.stem)}")
