"""Single devices in a ring"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring
from dintrel.primitives.rows import (STRAP, TRUNK, TRUNK_SPACE, TYPES, UNIT_GAP, VIA1, VIA2, link, middle_of,
                                     pin_use, riser, strap)

RISER_SPACE = 140


def check(block, wiring, body):
    section, path = block["devices"], block.path
    kind = TYPES[section["type"]]
    if block["ring"]["kind"] != kind["ring"]:
        raise ParamError(path, f"{block.instance}.ring.kind", f"{section['type']} devices need a {kind['ring']} ring")
    if section["type"] == "nmos" and body != "VSS":
        raise ParamError(path, f"{block.instance}.ring", f"NMOS devices sit in the substrate on VSS, not on {body}")

    # Match the file's devices with the block's wiring, name by name
    names = [device["name"] for device in section["devices"]]
    for index, name in enumerate(names):
        key = f"{block.instance}.devices[{index}]"
        if names.count(name) > 1:
            raise ParamError(path, f"{key}.name", f"'{name}' names two devices")
        if name not in wiring:
            raise ParamError(path, f"{key}.name", f"'{name}' is not a device that the block wires")
        for dimension in ("w", "l"):
            value = kit.nm(section["devices"][index][dimension])
            if value % (2 * kit.GRID_NM):
                raise ParamError(path, f"{key}.{dimension}", f"{value} nm is not a multiple of 10 nm, "
                                 "which the generator needs to centre the device")
        if section["devices"][index]["l"] > kit.MAX_L:
            raise ParamError(path, f"{key}.l", f"is above the longest model bin of {kit.MAX_L:g} um")

        # Keep the gate riser clear of the via pads on the source and drain risers beside it
        if (kit.nm(section["devices"][index]["l"]) + 290) // 2 < STRAP // 2 + VIA2 // 2 + RISER_SPACE:
            raise ParamError(path, f"{key}.l", "is too short for a gate riser between the source and drain risers")
    missing = [name for name in wiring if name not in names]
    if missing:
        raise ParamError(path, f"{block.instance}.devices", f"has no device {', '.join(missing)}, which the block wires")

    # Fold a stack only in two equal rows that start from the body, whose strap leaves below the lower row
    for index, device in enumerate(section["devices"]):
        key = f"{block.instance}.devices[{index}]"
        if device["rows"] > 2:
            raise ParamError(path, f"{key}.rows", f"{device['rows']} rows, and a stack folds into 1 or 2")
        if device["rows"] == 2:
            if device["stack"] % 2:
                raise ParamError(path, f"{key}.stack", f"{device['stack']} units do not fold into two equal rows")
            if wiring[device["name"]][2] != body:
                raise ParamError(path, f"{key}.rows", f"a folded stack needs its source on the body, {body}")

    # Give a series switch one gate per stack level
    for index, device in enumerate(section["devices"]):
        gate = wiring[device["name"]][1]
        if isinstance(gate, (list, tuple)) and len(gate) != device["stack"]:
            raise ParamError(path, f"{block.instance}.devices[{index}].stack",
                             f"{device['stack']} levels, but the block wires {len(gate)} gates to '{device['name']}'")


# Units of a stack from its source up; a list of gates gives each level its own
def chain(device, pins):
    drain, gate, source = pins
    stack = device["stack"]
    gates = list(gate) if isinstance(gate, (list, tuple)) else [gate] * stack
    nodes = [source] + [f"{device['name']}_{index}" for index in range(1, stack)] + [drain]
    return [(nodes[index + 1], gates[index], nodes[index]) for index in range(stack)]


def shared_gate(pins):
    return not isinstance(pins[1], (list, tuple))


def nets(block, wiring, body):
    found = []
    for device in block["devices"]["devices"]:
        drain, gate, source = wiring[device["name"]]
        gates = list(gate) if isinstance(gate, (list, tuple)) else [gate]
        for net in [drain, *gates, source]:
            if net not in found and net != body:
                found.append(net)
    return found


def ports(block, wiring, body, local=()):
    return [*[net for net in nets(block, wiring, body) if net not in local], body]


def netlist(block, wiring, body, local=()):
    check(block, wiring, body)
    section = block["devices"]
    model = TYPES[section["type"]]["device"]
    circuit = Circuit(block.name, ports(block, wiring, body, local))

    # Add each device, a stack as a chain from its source
    for device in section["devices"]:
        links = chain(device, wiring[device["name"]])
        for index, (drain, gate, source) in enumerate(links):
            name = f"m{device['name']}" if len(links) == 1 else f"m{device['name']}_{index}"
            circuit.add(name, model, {"d": drain, "g": gate, "s": source, "b": body},
                        w=device["w"], l=device["l"], nf=1, m=1)
    return circuit


# A local net gets a trunk like any other but no pin; an isolated net keeps an empty trunk's room on either side
def layout(block, wiring, body, script, local=(), isolated=()):
    check(block, wiring, body)
    section, ring = block["devices"], block["ring"]
    model = TYPES[section["type"]]["device"]
    space, width = kit.nm(ring["space"]), kit.nm(ring["width"])

    # Place every unit of every stack in one row, left to right; a folded stack runs out along a lower row from its
    # source and back along the upper row to its drain
    units, folded, x = [], [], 0
    for device in section["devices"]:
        geometry = kit.MosGeometry(device["w"], device["l"], 1, model)
        links = chain(device, wiring[device["name"]])
        if device["rows"] == 2:
            low = -(2 * geometry.half_y + UNIT_GAP)
            columns = []
            for _ in range(len(links) // 2):
                columns.append(x)
                x += 2 * geometry.half_x + UNIT_GAP
            x -= geometry.half_x + UNIT_GAP
            turned = columns + columns[::-1]
            rows = [low] * len(columns) + [0] * len(columns)
            for index, (pins, column, y) in enumerate(zip(links, turned, rows)):
                units.append((f"{device['name']}{index}", device, geometry, column, y, pins, index))
            folded.append((device, geometry, columns, links, low))
            x += geometry.half_x + UNIT_GAP
            continue
        for index, pins in enumerate(links):
            if units:
                x += geometry.half_x
            units.append((f"{device['name']}{index}", device, geometry, x, 0, pins, index))
            x += geometry.half_x + UNIT_GAP
    script.comment("devices, " + " ".join(name for name, *_ in units))
    for name, device, geometry, x, y, _, _ in units:
        params = {"w": f"{device['w']:g}", "l": f"{device['l']:g}", "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 1}
        script.device(name, model, x, y, params)

    # Close the ring around the rows
    half_y = max(geometry.half_y for _, _, geometry, *_ in units)
    bottom = min(y - geometry.half_y for _, _, geometry, _, y, *_ in units)
    first, last = units[0], units[-1]
    right = max(x + geometry.half_x for _, _, geometry, x, *_ in units)
    hole = (first[3] - first[2].half_x - space, bottom - space, right + space, half_y + space)
    outer = guard_ring.draw(script, ring, hole)

    # Lay the body trunk below the ring and one trunk a net above it
    script.comment("trunks")
    trunks = {body: (outer[0], outer[1] - TRUNK_SPACE - TRUNK, outer[2], outer[1] - TRUNK_SPACE)}
    bottom = outer[3] + TRUNK_SPACE
    previous = None
    for net in nets(block, wiring, body):
        if net in isolated or previous in isolated:
            bottom += TRUNK + TRUNK_SPACE
        trunks[net] = (outer[0], bottom, outer[2], bottom + TRUNK)
        bottom += TRUNK + TRUNK_SPACE
        previous = net
    for box in trunks.values():
        script.rect("metal3", box)

    # Strap the ends of each stack and its gate bus to their trunks, and join the units of a stack on met1
    script.comment("straps")
    row = [unit for unit in units if unit[1]["rows"] == 1]
    for (name, device, geometry, x, _, pins, index), following in zip(row, row[1:] + [None]):
        drain, gate, source = pins
        strips = geometry.sd_strips()
        left, right = strips[0], strips[-1]
        stack = device["stack"]
        if index == 0:
            terminal(script, x + middle_of(left[0], left[2]), left[1], left[3], trunks[source], source == body)
        if index == stack - 1:
            terminal(script, x + middle_of(right[0], right[2]), right[1], right[3], trunks[drain], drain == body)
        else:
            reach = following[3] + following[2].sd_strips()[0][2]
            script.rect("metal1", (x + right[0], -VIA1 // 2, reach, VIA1 // 2))
        gates = geometry.gate_strips()
        joined = shared_gate(wiring[device["name"]]) and index < stack - 1
        script.rect("metal1", (x + gates[0][0], gates[0][1], (following[3] if joined else x) + gates[0][2],
                               gates[0][3]))
        if index == 0 or not shared_gate(wiring[device["name"]]):
            centre = x + middle_of(gates[0][0], gates[0][2])
            pad = middle_of(gates[0][1], gates[0][3]) - VIA1 // 2
            script.rect("via1", (centre - VIA1 // 2, pad, centre + VIA1 // 2, pad + VIA1))
            riser(script, centre, pad, trunks[gate])
    for device, geometry, columns, links, low in folded:
        fold(script, geometry, columns, links, low, trunks, body)

    # Tie the ring to the body trunk at both lower corners
    script.comment("ring to body, ports")
    pad = middle_of(outer[1], hole[1]) - VIA1 // 2
    for corner in (middle_of(outer[0], hole[0]), middle_of(hole[2], outer[2])):
        strap(script, corner, pad, trunks[body])
    for net in ports(block, wiring, body, local):
        script.pin(net, "metal3", trunks[net], pin_use(net))
    for net in local:
        script.label(net, "metal3", trunks[net])
    return outer


# Strap a source or drain strip up to a trunk above the ring, or down to the body trunk below it
def terminal(script, x, low, high, trunk, below):
    strap(script, x, low if below else high - VIA1, trunk)


# Join a folded stack: out along the lower row from its source on the body, up at the turn on met2, and back along the
# upper row to its drain, with its shared gate joined at the turn and brought up from there
def fold(script, geometry, columns, links, low, trunks, body):
    strips, gates = geometry.sd_strips(), geometry.gate_strips()
    left, right = strips[0], strips[-1]
    source, drain, gate = links[0][2], links[-1][0], links[0][1]
    terminal(script, columns[0] + middle_of(left[0], left[2]), low + left[1], low + left[3], trunks[source],
             source == body)
    for first, second in zip(columns, columns[1:]):
        for y in (low, 0):
            script.rect("metal1", (first + right[0], y - VIA1 // 2, second + left[2], y + VIA1 // 2))
    for y in (low, 0):
        script.rect("metal1", (columns[0] + gates[0][0], y + gates[0][1], columns[-1] + gates[0][2], y + gates[0][3]))
    turn = columns[-1] + middle_of(right[0], right[2])
    link(script, turn, low + right[3] - VIA1, right[1])
    centre = columns[-1] + middle_of(gates[0][0], gates[0][2])
    pad = middle_of(gates[0][1], gates[0][3]) - VIA1 // 2
    link(script, centre, low + pad, pad)
    riser(script, centre, pad, trunks[gate])
    terminal(script, columns[0] + middle_of(left[0], left[2]), left[1], left[3], trunks[drain], drain == body)
