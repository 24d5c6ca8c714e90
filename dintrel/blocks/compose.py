"""Placement and channel routing of composed blocks"""

from dataclasses import dataclass

from dintrel.circuit import Circuit
from dintrel.layout import magic
from dintrel.params import ParamError
from dintrel.primitives import MODULES
from dintrel.blocks import capacitor, devices
from dintrel.primitives.rows import STRAP, VIA2, middle_of, pin_use

PITCH = 1000
TRACK = 600
TRACK_PITCH = 1000
CELL_GAP = 3000
CHANNEL_GAP = 2000
BAND_GAP = 3000
SHORTEST_TRACK = 2000
RING = 3000
RING_SPACE = 2000
CROSSING = 600
CROSSING_PITCH = 2000
VIA3 = 400
PIN_LENGTH = 2000
SUPPLIES = ("VDD", "VSS")
CELLS = {**MODULES, "capacitor": capacitor}


class LayoutError(Exception):
    pass


@dataclass
class Slot:
    name: str
    mirrored: bool = False
    facing: tuple = ()
    gap: int = 0


@dataclass
class Instance:
    block: object
    nets: dict
    body: str = ""
    script: object = None
    x: int = 0
    y: int = 0
    local: tuple = ()
    isolated: tuple = ()

    @property
    def name(self):
        return self.block.name

    # Block net of a cell port; a cell of single devices names its ports by their nets
    def net(self, port):
        return port if self.block.primitive == "devices" else self.nets[port]

    def circuit(self):
        try:
            if self.block.primitive == "devices":
                return devices.netlist(self.block, self.nets, self.body, self.local)
            return CELLS[self.block.primitive].netlist(self.block)
        except ParamError as error:
            raise renamed(error, self.block.instance) from None

    def draw(self, source):
        self.script = magic.Script(self.name, source)
        try:
            if self.block.primitive == "devices":
                devices.layout(self.block, self.nets, self.body, self.script, self.local, self.isolated)
            else:
                CELLS[self.block.primitive].layout(self.block, self.script)
        except ParamError as error:
            raise renamed(error, self.block.instance) from None


# Name the instance in an error that the primitive raised about its own section
def renamed(error, instance):
    if error.key.startswith(f"{instance}."):
        return error
    return ParamError(error.path, f"{instance}: {error.key}", error.rule)


def wire(composite, wiring, ports=None):
    instances = []
    for block in composite.instances:
        if block.instance not in wiring:
            raise ParamError(composite.path, block.instance, "is not an instance that the block wires")
        nets, body = wiring[block.instance]
        instances.append(Instance(block, nets, body))
    missing = [name for name in wiring if name not in [block.instance for block in composite.instances]]
    if missing:
        raise ParamError(composite.path, "-", f"has no instance {', '.join(missing)}, which the block wires")

    # Keep a net inside its cell of single devices when no other cell and no port uses it
    if ports is not None:
        for instance in instances:
            if instance.block.primitive != "devices":
                continue
            others = set(ports)
            for other in instances:
                if other is not instance:
                    others.update(instance_nets(other))
            instance.local = tuple(net for net in instance_nets(instance) if net not in others)
    return instances


def instance_nets(instance):
    if instance.block.primitive == "devices":
        return devices.ports(instance.block, instance.nets, instance.body)
    return list(instance.nets.values())


def netlist(name, ports, instances):
    cells, top = [], Circuit(name, list(ports))
    for instance in instances:
        circuit = instance.circuit()
        if instance.block.primitive == "devices":
            connections = {port: port for port in circuit.ports}
        else:
            connections = instance.nets
            if list(connections) != circuit.ports:
                raise ParamError(instance.block.path, instance.block.instance,
                                 f"is wired to {' '.join(connections)}, not to the cell's ports {' '.join(circuit.ports)}")
        cells.append(circuit)
        top.add(instance.block.instance, circuit.name, connections)
    return cells, top


def top_lines(top):
    lines = [f".subckt {top.name} {' '.join(top.ports)}"]
    for device in top.devices:
        lines.append(" ".join([f"x{device.name}", *device.pins.values(), device.model]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"



# One cell in a row: its margins hold a riser column for each pin, on the left or, for a pin that faces away, on the
# right; a mirrored cell swaps the two
class Placed:
    def __init__(self, instance, slot):
        self.instance, self.slot = instance, slot
        self.box = instance.script.bbox
        self.width = self.box[2] - self.box[0]
        self.height = self.box[3] - self.box[1]
        self.sides = [("right" if (name in slot.facing) != slot.mirrored else "left")
                      for name, *_ in instance.script.ports]
        self.margins = {side: (self.sides.count(side) + 1) * PITCH if side in self.sides else 0
                        for side in ("left", "right")}
        self.span = self.margins["left"] + self.width + self.margins["right"]
        self.left = self.x = self.y = 0

    def place_x(self, left):
        self.left = left
        cell_left = left + self.margins["left"]
        self.x = cell_left + self.box[2] if self.slot.mirrored else cell_left - self.box[0]
        self.cell_left, self.cell_right = cell_left, cell_left + self.width

    def place_y(self, bottom=None, top=None):
        self.y = bottom - self.box[1] if top is None else top - self.box[3]

    def pin_box(self, box):
        x1, y1, x2, y2 = box
        if self.slot.mirrored:
            return (self.x - x2, y1 + self.y, self.x - x1, y2 + self.y)
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def margin_spans(self):
        spans = []
        if self.margins["left"]:
            spans.append((self.left, self.cell_left))
        if self.margins["right"]:
            spans.append((self.cell_right, self.cell_right + self.margins["right"]))
        return spans

    # Riser column of each pin, counted outward from the cell on its own side
    def columns(self):
        counts = {"left": 0, "right": 0}
        found = []
        for (name, _, _), side in zip(self.instance.script.ports, self.sides):
            counts[side] += 1
            if side == "left":
                found.append((name, side, self.cell_left - counts[side] * PITCH))
            else:
                found.append((name, side, self.cell_right + counts[side] * PITCH))
        return found


class Band:
    def __init__(self, rows):
        self.rows = rows
        self.tracks = []
        self.channel = 0

    @property
    def placed(self):
        return self.rows[0] + self.rows[1]

    def nets(self):
        found = []
        for placed in self.placed:
            for name, *_ in placed.instance.script.ports:
                net = placed.instance.net(name)
                if net not in found:
                    found.append(net)
        return found

    def spans(self):
        found = {}
        for placed in self.placed:
            for name, _, column in placed.columns():
                net = placed.instance.net(name)
                left, right = found.get(net, (column, column))
                found[net] = (min(left, column), max(right, column))
        return found

    @property
    def below(self):
        return max((placed.height for placed in self.rows[0]), default=0) + CHANNEL_GAP

    @property
    def above(self):
        return max((placed.height for placed in self.rows[1]), default=0) + CHANNEL_GAP

    @property
    def height(self):
        return len(self.tracks) * TRACK_PITCH

    def track_y(self, net):
        for index, track in enumerate(self.tracks):
            if track and any(owner == net for owner, *_ in track):
                return self.channel + index * TRACK_PITCH
        raise LayoutError(f"no track holds {net}")


# Centre a row on the block's axis, so that a cell and its mirrored twin sit at equal distances from it, and move
# cells outward until their riser margins clear those of the row across the channel
def place_row(row, taken=()):
    space = [0] * (len(row) + 1)
    symmetric = any(placed.slot.mirrored for placed in row)
    for _ in range(4 * len(row) + 100):
        total = sum(placed.span + placed.slot.gap for placed in row) + CELL_GAP * (len(row) - 1) + sum(space)
        x = -(total // 10) * 5
        for index, placed in enumerate(row):
            x += space[index] + placed.slot.gap
            placed.place_x(x)
            x += placed.span + CELL_GAP
        clash = next((index for index, placed in enumerate(row)
                      if any(low < high_taken + PITCH and low_taken < high + PITCH
                             for low, high in placed.margin_spans() for low_taken, high_taken in taken)), None)
        if clash is None:
            return
        twin = len(row) - 1 - clash
        if not symmetric:
            space[clash] += PITCH
        elif clash < twin:
            space[clash + 1] += PITCH
            space[twin] += PITCH
        elif clash > twin:
            space[clash] += PITCH
            space[twin + 1] += PITCH
        else:
            raise LayoutError(f"the cell on the axis, {row[clash].instance.name}, meets the risers across the channel")
    raise LayoutError("the rows of a band cannot be placed with their riser margins apart")


# Lay the nets of a channel on tracks: an isolated net or pair keeps an empty track on either side, from the channel's
# floor up in the order given, or above every other track when it is named on top; the two nets of a pair share a
# track when their spans are apart, and other nets fill tracks of their own from the left
def assign_tracks(spans, isolated=(), pairs=(), top=()):
    groups, seen = [], set()
    for first, second in pairs:
        members = [net for net in (first, second) if net in spans]
        if members:
            groups.append(members)
            seen.update(members)
    groups += [[net] for net in spans if net not in seen]
    apart = sorted((group for group in groups if any(net in isolated for net in group)),
                   key=lambda group: min(list(isolated).index(net) for net in group if net in isolated))
    raised = [group for group in apart if any(net in top for net in group)]
    apart = [group for group in apart if group not in raised]
    paired = [group for group in groups if len(group) == 2 and group not in apart + raised]
    single = [group for group in groups if len(group) == 1 and group not in apart + raised]

    def fits(track, net):
        left, right = spans[net]
        return all(right + PITCH <= other_left or other_right + PITCH <= left for _, other_left, other_right in track)

    def fill(tracks, group):
        for net in group:
            for track in tracks:
                if fits(track, net):
                    track.append((net, *spans[net]))
                    break
            else:
                tracks.append([(net, *spans[net])])

    def keep_apart(tracks, kept):
        for group in kept:
            if tracks and tracks[-1] is not None:
                tracks.append(None)
            own = []
            fill(own, group)
            for track in own:
                tracks += [track, None]

    tracks = []
    keep_apart(tracks, apart)
    for kind in (paired, single):
        own = []
        for group in kind:
            fill(own, group)
        tracks += own
    keep_apart(tracks, raised)
    while tracks and tracks[-1] is None:
        tracks.pop()
    return tracks


def crossings(bands):
    found = {}
    for index, band in enumerate(bands):
        for net in band.nets():
            if net not in SUPPLIES:
                found.setdefault(net, []).append(index)
    return {net: where for net, where in found.items() if len(where) > 1}


# Stack bands of two rows around a channel each from the top down, join the bands' nets on met4, ring the block with
# its supplies on met4 and bring every port to the block's left or right edge on met3
def layout(script, plan, ports, isolated=(), pairs=(), edges=None, top=()):
    edges = edges or {}
    bands = []
    for below, above in plan:
        rows = []
        for row in (below, above):
            placed = []
            for instance, slot in row:
                instance.isolated = tuple(isolated)
                instance.draw(script.source)
                script.lines.append(instance.script.subcell())
                placed.append(Placed(instance, slot))
            place_row(placed, [span for other in rows for cell in other for span in cell.margin_spans()])
            rows.append(placed)
        bands.append(Band(rows))
    script.lines.append(f"\nload {script.cell}")

    # Ring the cells, VSS inside VDD
    cells = [placed for band in bands for placed in band.placed]
    left = min(placed.left for placed in cells)
    right = max(placed.left + placed.span for placed in cells)
    rings = {"VSS": (left - RING_SPACE - RING, right + RING_SPACE + RING)}
    rings["VDD"] = (rings["VSS"][0] - RING_SPACE - RING, rings["VSS"][1] + RING_SPACE + RING)
    boundary = rings["VDD"]

    # Join the bands that share a net at columns beside the axis
    shared = crossings(bands)
    columns = {net: (index - (len(shared) - 1) / 2) * CROSSING_PITCH for index, net in enumerate(sorted(shared))}
    columns = {net: int(round(x / 10)) * 10 for net, x in columns.items()}

    # Find the spans of every channel, each port's reaching the edge in the first band that has it
    owner = {}
    for index, band in enumerate(bands):
        for net in band.nets():
            owner.setdefault(net, index)
    for index, band in enumerate(bands):
        spans = {}
        for net, (low, high) in band.spans().items():
            low, high = low - VIA2, high + VIA2
            if net in columns:
                low, high = min(low, columns[net] - CROSSING), max(high, columns[net] + CROSSING)
            if net in SUPPLIES:
                low, high = min(low, rings[net][0]), max(high, rings[net][1])
            if net in ports and owner[net] == index:
                if edge_of(net, (low, high), edges) == "left":
                    low = boundary[0]
                else:
                    high = boundary[1]
            spans[net] = (low, max(high, low + SHORTEST_TRACK))
        band.tracks = assign_tracks(spans, isolated, pairs, top)

    # Stack the bands from the top down
    top = 0
    for band in bands:
        band.channel = top - band.above - band.height
        for placed in band.rows[1]:
            placed.place_y(bottom=band.channel + band.height + CHANNEL_GAP)
        for placed in band.rows[0]:
            placed.place_y(top=band.channel - CHANNEL_GAP)
        top = band.channel - band.below - BAND_GAP
    ceiling = max(placed.y + placed.box[3] for placed in cells)
    floor = min(placed.y + placed.box[1] for band in bands for placed in band.placed)

    # Place the cells and run each pin's stub out to its riser column
    risers = []
    for band in bands:
        for placed in band.placed:
            instance = placed.instance
            script.comment(f"instance {instance.block.instance}")
            script.place(instance.name, placed.x, placed.y, placed.slot.mirrored)
            for (name, _, pin), (_, side, column) in zip(instance.script.ports, placed.columns()):
                net = instance.net(name)
                trunk = placed.pin_box(pin)
                if side == "left":
                    script.rect("metal3", (column - VIA2 // 2, trunk[1], trunk[0] + PITCH, trunk[3]))
                else:
                    script.rect("metal3", (trunk[2] - PITCH, trunk[1], column + VIA2 // 2, trunk[3]))
                level = middle_of(trunk[1], trunk[3])
                track = band.track_y(net) + TRACK // 2
                low, high = sorted((level, track))
                risers.append((column, low, high, net))
    check_risers(risers)

    # Draw the risers, the tracks and the joins between bands
    script.comment("risers and tracks")
    for column, low, high, net in risers:
        script.rect("metal2", (column - STRAP // 2, low - VIA2 // 2, column + STRAP // 2, high + VIA2 // 2))
        for level in (low, high):
            script.rect("via2", (column - VIA2 // 2, level - VIA2 // 2, column + VIA2 // 2, level + VIA2 // 2))
    segments = {}
    for band in bands:
        for index, track in enumerate(band.tracks):
            for net, low, high in track or ():
                box = (low, band.channel + index * TRACK_PITCH, high, band.channel + index * TRACK_PITCH + TRACK)
                script.rect("metal3", box)
                segments.setdefault(net, []).append(box)
    script.comment("joins between bands")
    for net, x in columns.items():
        levels = [middle_of(box[1], box[3]) for box in segments[net]]
        script.rect("metal4", (x - CROSSING // 2, min(levels) - CROSSING // 2, x + CROSSING // 2,
                               max(levels) + CROSSING // 2))
        for level in levels:
            via(script, "via3", x, level)

    # Ring the block and drop each supply's tracks onto its own ring
    script.comment("supply rings")
    for count, net in enumerate(("VSS", "VDD"), 1):
        if net not in segments:
            continue
        outer_left, outer_right = rings[net]
        bottom = floor - count * (RING_SPACE + RING)
        roof = ceiling + count * (RING_SPACE + RING)
        for box in ((outer_left, bottom, outer_right, bottom + RING), (outer_left, roof - RING, outer_right, roof),
                    (outer_left, bottom, outer_left + RING, roof), (outer_right - RING, bottom, outer_right, roof)):
            script.rect("metal4", box)
        for box in segments[net]:
            level = middle_of(box[1], box[3])
            for x in (outer_left + RING // 4, outer_left + 3 * RING // 4, outer_right - RING // 4,
                      outer_right - 3 * RING // 4):
                via(script, "via3", x, level)

    # Label the ports at the edge and the inner nets on their tracks
    script.comment("ports and nets")
    labelled = set()
    for net, boxes in segments.items():
        box = boxes[0]
        if net in ports:
            at_left = box[0] == boundary[0]
            if not at_left and box[2] != boundary[1]:
                raise LayoutError(f"{script.cell}: the port {net} does not reach the block's edge")
            pin = (box[0], box[1], box[0] + PIN_LENGTH, box[3]) if at_left else (box[2] - PIN_LENGTH, box[1], box[2], box[3])
            script.pin(net, "metal3", pin, pin_use(net))
        else:
            script.label(net, "metal3", box)
        labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"{script.cell}: no cell reaches the port {', '.join(missing)}")

    # Give the LEF its pins only where the ports are labelled at the edge, and the rest of each net as obstruction
    script.lef_options = "-pinonly"
    return segments


def check_risers(risers):
    for index, (column, low, high, net) in enumerate(risers):
        for other_column, other_low, other_high, other_net in risers[index + 1:]:
            if other_net == net or abs(other_column - column) >= PITCH:
                continue
            if low <= other_high + PITCH and other_low <= high + PITCH:
                raise LayoutError(f"the risers of {net} and {other_net} at x = {column} nm and {other_column} nm overlap")


def edge_of(net, span, edges):
    if net in edges:
        return edges[net]
    return "left" if span[0] + span[1] <= 0 else "right"


def via(script, layer, x, y):
    script.rect(layer, (x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))


