"""Geometric check of rings and pairs"""

import argparse
import math
import shlex
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from dintrel import kit, params
from dintrel.primitives import mirror
from dintrel.primitives.rows import TYPES

DIFF, POLY, TAP, NWELL = (65, 20), (66, 20), (65, 44), (64, 20)
PSDM, NSDM = (94, 20), (93, 44)
LIMIT_NM = 5.0
MOS_PRIMITIVES = ("mirror", "pair", "binary_array")

EXTRACT = """\
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract no all
extract all
quit -noprompt
"""

# Extract the block's cells one by one for their ports, then the block flat for its devices and nets
EXTRACT_PLACED = """\
gds read {gds}
load {cell}
extract no all
extract all
select top cell
flatten {cell}_flat
load {cell}_flat
extract all
quit -noprompt
"""


class GeometryError(Exception):
    pass


class Device:
    def __init__(self, model, point, gate, terminals):
        self.model, self.point, self.gate, self.terminals = model, point, gate, terminals
        self.polygon = None


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise GeometryError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GeometryError(f"cannot read {gds}: {error}") from None
    if layout.top_cells() == [] or len(layout.top_cells()) != 1:
        raise GeometryError(f"{gds} holds {len(layout.top_cells())} top cells, not one")
    return layout


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no extraction at {path}")
    return list(enumerate(path.read_text(errors="replace").splitlines(), 1))


def read_extraction(path):
    nm_per_unit = None
    devices, ports = [], set()
    for number, line in read_lines(path):
        if line.startswith("scale "):
            fields = line.split()
            try:
                nm_per_unit = float(fields[3]) / float(fields[1]) / 100.0
            except (IndexError, ValueError, ZeroDivisionError):
                raise GeometryError(f"{path}:{number}: cannot read the scale line") from None
        if line.split()[:1] == ["port"]:
            ports.add(port_name(path, number, line))
        if not line.startswith("device "):
            continue

        # Leave out resistors and capacitors, and read every other device as a MOS
        if line.split()[1:2] in (["rsubckt"], ["csubckt"]):
            continue
        if nm_per_unit is None:
            raise GeometryError(f"{path}:{number}: a device comes before the scale line")
        try:
            devices.append(parse_device(line, nm_per_unit))
        except (IndexError, ValueError):
            raise GeometryError(f"{path}:{number}: cannot read the device line") from None
    return devices, ports


def port_name(path, number, line):
    fields = shlex.split(line, posix=False)
    if len(fields) < 2:
        raise GeometryError(f"{path}:{number}: cannot read the port line")
    return fields[1].strip('"')


def read_ports(path):
    return {port_name(path, number, line) for number, line in read_lines(path) if line.split()[:1] == ["port"]}


# Map every name of a flat extraction, a node's own or one that Magic made equivalent to it, to the node's name
# The substrate line names a node as well, the one that the body ties join
def read_nets(path):
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            name = parent[name]
        return name

    nodes = []
    for number, line in read_lines(path):
        kind = line.split()[:1]
        if kind not in (["node"], ["substrate"], ["equiv"]):
            continue
        fields = [field.strip('"') for field in shlex.split(line, posix=False)]
        if len(fields) < (3 if kind == ["equiv"] else 2):
            raise GeometryError(f"{path}:{number}: cannot read the {kind[0]} line")
        if kind != ["equiv"]:
            nodes.append(fields[1])
            root(fields[1])
        else:
            parent[root(fields[1])] = root(fields[2])
    named = {root(node): node for node in nodes}
    return {name: named[root(name)] for name in parent if root(name) in named}


# Uses of each cell in the top cell of a hierarchical extraction
def read_uses(path):
    uses = {}
    for number, line in read_lines(path):
        if line.split()[:1] != ["use"]:
            continue
        fields = line.split()
        if len(fields) < 3:
            raise GeometryError(f"{path}:{number}: cannot read the use line")
        uses.setdefault(fields[1], []).append(fields[2])
    return uses


def parse_device(line, nm_per_unit):
    tokens = shlex.split(line, posix=False)
    model = tokens[2]
    x1, y1, x2, y2 = (float(token) for token in tokens[3:7])

    # Drop the parameters, which are the unquoted tokens with an equals sign
    rest = [token.strip('"') for token in tokens[7:] if "=" not in token or token.startswith('"')]

    # Skip the substrate, then read the gate and the diffusion terminals as name, length, attributes
    gate = rest[1]
    terminals = [rest[index] for index in range(4, len(rest), 3)]
    if len(terminals) != 2:
        raise ValueError("a MOS device has two diffusion terminals")
    point = ((x1 + x2) / 2 * nm_per_unit, (y1 + y2) / 2 * nm_per_unit)
    return Device(model, point, gate, terminals)


def extract(gds, cell, work, steps=EXTRACT):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(steps.format(gds=Path(gds).resolve(), cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    try:
        with open(work / "extract.log", "w") as log:
            subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=600, check=True)
    except (OSError, subprocess.SubprocessError) as error:
        raise GeometryError(f"Magic could not extract {gds}: {error}") from None
    return work / f"{cell}_flat.ext"


def match(layout, devices):
    gates = list((region(layout, POLY) & region(layout, DIFF)).each())
    claimed = set()
    for device in devices:
        point = db.Point(round(device.point[0]), round(device.point[1]))
        found = [index for index, gate in enumerate(gates) if gate.inside(point)]
        if len(found) != 1 or found[0] in claimed:
            raise GeometryError(f"the extracted device at {device.point} nm matches no single gate of the layout")
        claimed.add(found[0])
        device.polygon = gates[found[0]]
    if len(claimed) != len(gates):
        raise GeometryError(f"the layout has {len(gates)} gates and the extraction {len(devices)} devices")


def holes(ring_region):
    found = db.Region()
    for polygon in ring_region.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def unringed(layout, devices):
    nwell = region(layout, NWELL)
    tap = region(layout, TAP)
    rings = {"n": (tap & region(layout, PSDM)).merged(), "p": (tap & region(layout, NSDM)).merged()}
    missing = []
    for device in devices:
        gate = db.Region(device.polygon)
        kind = "p" if not (gate & nwell).is_empty() else "n"
        enclosing = [ring for ring in rings[kind].each()
                     if not gate.inside(holes(db.Region(ring))).is_empty()]

        # A PMOS ring must sit in the device's own n-well
        if kind == "p":
            wells = [well for well in nwell.each() if not gate.inside(db.Region(well)).is_empty()]
            enclosing = [ring for ring in enclosing
                         if any(not db.Region(ring).inside(db.Region(well)).is_empty() for well in wells)]
        if not enclosing:
            missing.append(device)
    return missing


def centroid(polygons):
    area = x = y = 0.0
    for polygon in polygons:
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross
            x += (x0 + x1) * cross
            y += (y0 + y1) * cross
    if area == 0:
        raise GeometryError("a side has no gate area")
    return x / (3 * area), y / (3 * area)


def chains(devices, ports):
    active = [device for device in devices if device.terminals[0] != device.terminals[1]]
    joins, channels = {}, {}
    for device in devices:
        joins[device.gate] = joins.get(device.gate, 0) + 1
        for terminal in device.terminals:
            joins[terminal] = joins.get(terminal, 0) + 1
    for device in active:
        for terminal in device.terminals:
            channels.setdefault(terminal, []).append(device)

    # An inner net of a series chain joins exactly two channel terminals and nothing else, not even a port
    def inner(net):
        return net not in ports and joins[net] == 2 and len(channels.get(net, [])) == 2

    def follow(source, device):
        path, net, seen = [device], source, {source}
        while True:
            net = device.terminals[1] if device.terminals[0] == net else device.terminals[0]

            # Drop a chain that comes back to a net it has passed, such as a stack of dummies on the rail
            if net in seen:
                return None
            if not inner(net):
                return net, path
            seen.add(net)
            device = next(other for other in channels[net] if other is not device)
            path.append(device)

    # Collect the sides of every source net, one per model and end net
    groups = []
    for source in sorted(net for net in channels if not inner(net)):
        sides = {}
        for device in channels[source]:
            found = follow(source, device)
            if found:
                end, path = found
                sides.setdefault((device.model, end), []).extend(path)
        for model in sorted({model for model, _ in sides}):
            ends = {end: path for (kind, end), path in sides.items() if kind == model}
            if len(ends) >= 2:
                groups.append((source, ends))
    return groups


def offsets(groups):
    found = []
    for source, sides in groups:
        points = {end: centroid(device.polygon for device in path) for end, path in sides.items()}
        ends = sorted(points)
        for index, first in enumerate(ends):
            for second in ends[index + 1:]:
                found.append((math.dist(points[first], points[second]), source, first, second))
    return sorted(found, reverse=True)


def check_cell(cell, gds, extraction, matched=True, unit=None, joined=()):
    failures = []
    layout = read_layout(gds)
    devices, ports = read_extraction(extraction)
    if not devices:
        raise GeometryError(f"the extraction of {cell} holds no device")
    match(layout, devices)

    # Ring sub-check
    missing = unringed(layout, devices)
    if missing:
        failures.append(f"FAIL {cell}: {len(missing)} of {len(devices)} MOS gates lie outside the hole of every "
                        "closed guard ring of their kind")
    summary, side_failures = check_sides(cell, devices, ports, matched, unit, joined)
    return summary, failures + side_failures


# Side sub-check on the matched units only, every side of a group against every other, the worst first
def check_sides(cell, devices, ports, matched=True, unit=None, joined=()):
    failures = []
    ports = join_sources(devices, ports, joined)
    held = devices if unit is None else [device for device in devices if is_unit(device, unit)]
    if not held:
        raise GeometryError(f"the extraction of {cell} holds no {unit[0]} gate of L = {unit[1]} nm and W = {unit[2]} nm")
    groups = chains(held, ports)
    found = offsets(groups)
    summary = f"geometry: {cell}: {len(devices)} gates, groups found: {len(groups)}"
    distance, source, first, second = found[0] if found else (0.0, "", "", "")
    if found:
        summary += f", largest side offset {distance:.1f} nm ({first} and {second} on {source})"
    if not matched:
        return summary + ", not matched by design", failures
    if not groups:
        failures.append(f"FAIL {cell}: no group of two or more sides shares a source net, so no centroid "
                        "could be compared in a cell drawn to match")
    if distance > LIMIT_NM:
        failures.append(f"FAIL {cell}: the gate-area centroid of the side on {first} lies {distance:.1f} nm from "
                        f"that of the side on {second} (source {source}), above {LIMIT_NM:g} nm")
    return summary, failures


# Treat the separate source nets of a mirror as one, so that its branches form one group
def join_sources(devices, ports, joined):
    missing = sorted(set(joined) - ports)
    if missing:
        raise GeometryError(f"the extraction has no port {', '.join(missing)}, which the cell's sources should be")
    if not joined:
        return ports
    joined = tuple(dict.fromkeys(joined))
    name = "+".join(joined)
    for device in devices:
        device.terminals = [name if terminal in joined else terminal for terminal in device.terminals]
    return (ports - set(joined)) | {name}


def is_unit(device, unit):
    model, length, width = unit
    box = device.polygon.bbox()
    return device.model == model and (box.width(), box.height()) == (length, width)


def matched(block):
    section = block[block.primitive]
    return block.primitive in ("pair", "binary_array") or section["pattern"] == "centroid"


def joined_sources(block):
    if block.primitive != "mirror" or not block["mirror"]["separate_sources"]:
        return ()
    return tuple(mirror.source_nets(block["mirror"]))


def held_unit(block):
    if block.primitive != "binary_array":
        return None
    section = block["binary_array"]
    device = TYPES[section["type"]]["device"]
    return device, kit.nm(section["unit"]["l"]), kit.nm(section["unit"]["w"])


def holds_gates(block):
    return block.primitive in MOS_PRIMITIVES + ("devices",)


def check_block(block, gds_folder, work):
    gds = Path(gds_folder) / f"{block.name}.gds"
    if not holds_gates(block):
        return nothing_to_hold(block), []
    read_layout(gds)
    print(f"geometry: {block.name}: extracting {gds}", flush=True)
    extraction = extract(gds, block.name, Path(work) / block.name)
    if block.primitive == "devices":
        return check_cell(block.name, gds, extraction, matched=False)
    return check_cell(block.name, gds, extraction, matched(block), held_unit(block), joined_sources(block))


def nothing_to_hold(block):
    return (f"geometry: {block.name}: a {block.primitive.replace('_', ' ')} has no MOS gate, "
            "so there is nothing to hold")


# Bounding box of each instance as placed in the block's top cell, transformation applied
def placements(layout, composite):
    found = {}
    for instance in layout.top_cell().each_inst():
        found.setdefault(instance.cell.name, []).append(instance.bbox())
    for block in composite.instances:
        count = len(found.get(block.name, []))
        if count != 1:
            raise GeometryError(f"the layout of {composite.name} places {count} instances of {block.name}, not one")
    return {block.name: found[block.name][0] for block in composite.instances}


def check_composite(composite, gds_folder, work):
    gds = Path(gds_folder) / f"{composite.name}.gds"
    read_layout(gds)
    print(f"geometry: {composite.name}: extracting {gds} whole", flush=True)
    folder = Path(work) / composite.name
    extract(gds, composite.name, folder, EXTRACT_PLACED)
    return check_placed(composite, gds, folder)


# Check the block's gates in place, the rings of all and then the sides of each instance's own gates
def check_placed(composite, gds, folder):
    folder = Path(folder)
    layout = read_layout(gds)
    placed = placements(layout, composite)
    devices, _ = read_extraction(folder / f"{composite.name}_flat.ext")
    if not devices:
        raise GeometryError(f"the extraction of {composite.name} holds no device")
    match(layout, devices)
    nets = read_nets(folder / f"{composite.name}_flat.ext")
    uses = read_uses(folder / f"{composite.name}.ext")

    # Give each gate to the one instance whose box holds it
    owned = {name: [] for name in placed}
    astray = []
    for device in devices:
        box = device.polygon.bbox()
        owners = [name for name, bbox in placed.items() if box.inside(bbox)]
        if len(owners) == 1:
            owned[owners[0]].append(device)
        else:
            astray.append((device, len(owners)))
    reports = [(f"geometry: {composite.name}: {len(devices)} gates in {len(placed)} placed instances", [])]

    # Ring sub-check on every gate of the block
    missing = unringed(layout, devices)
    if missing:
        counts = {}
        for device in missing:
            name = next((name for name, held in owned.items() if device in held), "no single instance")
            counts[name] = counts.get(name, 0) + 1
        where = ", ".join(f"{count} in {name}" for name, count in counts.items())
        reports[0][1].append(f"FAIL {composite.name}: {len(missing)} of {len(devices)} MOS gates lie outside the "
                             f"hole of every closed guard ring of their kind ({where})")

    # Hold no instance's sides while a gate belongs to none or to two, since the sides would be incomplete
    if astray:
        device, count = astray[0]
        box = device.polygon.bbox()
        outside = sum(1 for _, owners in astray if owners == 0)
        reports[0][1].append(
            f"FAIL {composite.name}: {len(astray)} of {len(devices)} MOS gates lie in no instance's box ({outside}) "
            f"or in more than one ({len(astray) - outside}), the first at ({box.center().x}, {box.center().y}) nm "
            f"in {count} boxes, so no instance's sides were compared")
        return reports

    for block in composite.instances:
        try:
            reports.append(check_instance(block, owned[block.name], nets, uses, folder))
        except GeometryError as error:
            reports.append((f"geometry: {block.name}: not checked", [f"FAIL {block.name}: {error}"]))
    return reports


def check_instance(block, devices, nets, uses, folder):
    if not devices:
        if holds_gates(block):
            raise GeometryError("the block places no MOS gate inside this instance's box")
        return nothing_to_hold(block), []
    found = uses.get(block.name, [])
    if len(found) != 1:
        raise GeometryError(f"the block's extraction uses this cell {len(found)} times, not once")

    # Name the instance's ports by the block nets that the flat extraction joins them to
    def net(port):
        name = f"{found[0]}.{port}"
        if name not in nets:
            raise GeometryError(f"the block's extraction joins the port {port} to no net")
        return nets[name]

    ports = {net(port) for port in read_ports(folder / f"{block.name}.ext")}
    if block.primitive not in MOS_PRIMITIVES:
        return check_sides(block.name, devices, ports, matched=False)
    joined = tuple(net(port) for port in joined_sources(block))
    return check_sides(block.name, devices, ports, matched(block), held_unit(block), joined)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dintrel.geometry")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--work", default="build/geometry")
    parser.add_argument("--blocks", default="blocks")
    arguments = parser.parse_args(argv)

    failed = checked = 0
    for cell in arguments.cells:
        # Check a composed block whole, as its instances are placed, and a primitive in its own cell
        try:
            found = params.load(Path(arguments.blocks) / f"{cell}.toml")
            if isinstance(found, params.Composite):
                reports = check_composite(found, arguments.gds, arguments.work)
            else:
                reports = [check_block(found, arguments.gds, arguments.work)]
        except (params.ParamError, GeometryError) as error:
            reports = [(f"geometry: {cell}: not checked", [f"FAIL {cell}: {error}"])]
        for summary, failures in reports:
            checked += 1
            print(summary, flush=True)
            for line in failures:
                print(line, flush=True)
            failed += len(failures)
    print(f"geometry: {checked} cells, {failed} failures", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
