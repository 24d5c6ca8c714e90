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


def read_extraction(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no extraction at {path}")
    nm_per_unit = None
    devices, ports = [], set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            try:
                nm_per_unit = float(fields[3]) / float(fields[1]) / 100.0
            except (IndexError, ValueError, ZeroDivisionError):
                raise GeometryError(f"{path}:{number}: cannot read the scale line") from None
        if line.split()[:1] == ["port"]:
            fields = shlex.split(line, posix=False)
            if len(fields) < 2:
                raise GeometryError(f"{path}:{number}: cannot read the port line")
            ports.add(fields[1].strip('"'))
        if not line.startswith("device "):
            continue
        if nm_per_unit is None:
            raise GeometryError(f"{path}:{number}: a device comes before the scale line")
        try:
            devices.append(parse_device(line, nm_per_unit))
        except (IndexError, ValueError):
            raise GeometryError(f"{path}:{number}: cannot read the device line") from None
    return devices, ports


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


def extract(gds, cell, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=Path(gds).resolve(), cell=cell))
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
    missing = 0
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
            missing += 1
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
    ports = join_sources(devices, ports, joined)

    # Ring sub-check
    missing = unringed(layout, devices)
    if missing:
        failures.append(f"FAIL {cell}: {missing} of {len(devices)} MOS gates lie outside the hole of every "
                        "closed guard ring of their kind")

    # Side sub-check on the matched units only, every side of a group against every other, the worst first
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


def check_block(block, gds_folder, work):
    gds = Path(gds_folder) / f"{block.name}.gds"
    if block.primitive not in MOS_PRIMITIVES + ("devices",):
        return (f"geometry: {block.name}: a {block.primitive.replace('_', ' ')} has no MOS gate, "
                "so there is nothing to hold"), []
    read_layout(gds)
    print(f"geometry: {block.name}: extracting {gds}", flush=True)
    extraction = extract(gds, block.name, Path(work) / block.name)
    if block.primitive == "devices":
        return check_cell(block.name, gds, extraction, matched=False)
    return check_cell(block.name, gds, extraction, matched(block), held_unit(block), joined_sources(block))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dintrel.geometry")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--work", default="build/geometry")
    parser.add_argument("--blocks", default="blocks")
    arguments = parser.parse_args(argv)

    failed = checked = 0
    for cell in arguments.cells:
        # Check a composed block instance by instance, in the cells that its layout script writes
        try:
            found = params.load(Path(arguments.blocks) / f"{cell}.toml")
            blocks = found.instances if isinstance(found, params.Composite) else [found]
        except params.ParamError as error:
            blocks = []
            print(f"geometry: {cell}: not checked", flush=True)
            print(f"FAIL {cell}: {error}", flush=True)
            failed += 1
        for block in blocks:
            try:
                summary, failures = check_block(block, arguments.gds, arguments.work)
            except GeometryError as error:
                summary, failures = f"geometry: {block.name}: not checked", [f"FAIL {block.name}: {error}"]
            checked += 1
            print(summary, flush=True)
            for line in failures:
                print(line, flush=True)
            failed += len(failures)
    print(f"geometry: {checked} cells, {failed} failures", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
