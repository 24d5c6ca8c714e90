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
SHORTEST_TRACK = 2000
CELLS = {**MODULES, "capacitor": capacitor}


class LayoutError(Exception):
    pass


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


# Place the rows either side of one channel; every cell pin runs left on met3 to its own riser column
# A track of an isolated net keeps an empty track on either side
def layout(script, rows, ports, source, gds_folder, isolated=()):
    below, above = rows
    for instance in below + above:
        instance.isolated = tuple(isolated)
        instance.draw(source)
        script.lines.append(instance.script.subcell(script, f"{gds_folder}/{instance.name}.gds"))
    script.lines.append(f"\nload {script.cell}")

    # Stack the rows around the channel
    nets = channel_nets(below + above, isolated)
    height = len(nets) * TRACK_PITCH
    bottom_row_top = -CHANNEL_GAP
    top_row_bottom = height + CHANNEL_GAP
    risers, margins = [], []
    for row, upward in ((below, True), (above, False)):
        x = 0
        taken = list(margins)
        for instance in row:
            box = instance.script.bbox
            pins = instance.script.ports
            width = (len(pins) + 1) * PITCH

            # Keep the riser columns of the two rows apart
            for left, right in sorted(taken):
                if x < right + PITCH and left < x + width + PITCH:
                    x = right + PITCH
            margins.append((x, x + width))
            x += width
            instance.x = x - box[0]
            instance.y = bottom_row_top - box[3] if upward else top_row_bottom - box[1]
            script.comment(f"instance {instance.block.instance}")
            script.place(instance.name, instance.x, instance.y)

            # Stub each pin out to the left and rise to its track
            for index, (name, _, pin) in enumerate(pins):
                net = instance.net(name)
                column = x - (index + 1) * PITCH
                trunk = (pin[0] + instance.x, pin[1] + instance.y, pin[2] + instance.x, pin[3] + instance.y)
                level = middle_of(trunk[1], trunk[3])
                script.rect("metal3", (column - VIA2 // 2, trunk[1], trunk[0] + PITCH, trunk[3]))
                track = nets.index(net) * TRACK_PITCH + TRACK // 2
                low, high = sorted((level, track))
                risers.append((column, low, high, net))
            x += box[2] - box[0] + CELL_GAP
    check_risers(risers)

    # Draw the risers, then one track a net across its risers
    script.comment("risers and tracks")
    for column, low, high, net in risers:
        script.rect("metal2", (column - STRAP // 2, low - VIA2 // 2, column + STRAP // 2, high + VIA2 // 2))
        for level in (low, high):
            script.rect("via2", (column - VIA2 // 2, level - VIA2 // 2, column + VIA2 // 2, level + VIA2 // 2))
    tracks = {}
    for index, net in enumerate(nets):
        if net is None:
            continue
        columns = [column for column, *_, owner in risers if owner == net]
        left = min(columns) - VIA2
        right = max(max(columns) + VIA2, left + SHORTEST_TRACK)
        low = index * TRACK_PITCH
        tracks[net] = (left, low, right, low + TRACK)
        script.rect("metal3", tracks[net])

    # Label the ports and the inner nets on their tracks
    script.comment("ports and nets")
    for net in filter(None, nets):
        if net in ports:
            script.pin(net, "metal3", tracks[net], pin_use(net))
        else:
            script.label(net, "metal3", tracks[net])
    missing = [port for port in ports if port not in tracks]
    if missing:
        raise LayoutError(f"{script.cell}: no cell reaches the port {', '.join(missing)}")
    return tracks


def channel_nets(instances, isolated=()):
    found = []
    for instance in instances:
        for name, *_ in instance.script.ports:
            net = instance.net(name)
            if net not in found:
                found.append(net)
    tracks = []
    for net in found:
        if net in isolated:
            tracks += [None] * (not tracks or tracks[-1] is not None) + [net, None]
        else:
            tracks.append(net)
    return tracks


def check_risers(risers):
    for index, (column, low, high, net) in enumerate(risers):
        for other_column, other_low, other_high, other_net in risers[index + 1:]:
            if other_net == net or abs(other_column - column) >= PITCH:
                continue
            if low <= other_high + PITCH and other_low <= high + PITCH:
                raise LayoutError(f"the risers of {net} and {other_net} at x = {column} nm and {other_column} nm overlap")
