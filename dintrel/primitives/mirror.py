"""Current mirror"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring

UNIT_GAP = 1000
VIA1 = 320
VIA2 = 400
STRAP = 320
STRAP_PAIR = 280
TRUNK = 800
TRUNK_SPACE = 500

TYPES = {
    "nmos": {"device": kit.NFET_5V, "rail": "VSS", "ring": "ptap"},
    "pmos": {"device": kit.PFET_5V, "rail": "VDD", "ring": "nwell"},
}


def ports(section):
    outputs = len(section["ratio"]) - 1
    names = ["OUT"] if outputs == 1 else [f"OUT{index}" for index in range(1, outputs + 1)]
    cascode = ["VCAS"] if section["cascode"] else []
    return ["IN", *names, *cascode, TYPES[section["type"]]["rail"]]


def check(block):
    section = block["mirror"]
    expected = TYPES[section["type"]]["ring"]
    if block["ring"]["kind"] != expected:
        raise ParamError(block.path, "ring.kind", f"an {section['type']} mirror needs a {expected} ring")
    for key in ("w", "l"):
        value = kit.nm(section["unit"][key])
        if value % (2 * kit.GRID_NM):
            raise ParamError(block.path, f"mirror.unit.{key}",
                             f"{value} nm is not a multiple of 10 nm, which the generator needs to centre the device")
    if section["unit"]["l"] > kit.MAX_L:
        raise ParamError(block.path, "mirror.unit.l",
                         f"{section['unit']['l']:g} um is above the longest model bin of {kit.MAX_L:g} um")


def levels(section):
    return section["stack"] + (1 if section["cascode"] else 0)


def gate_net(section, level):
    return "IN" if level < section["stack"] else "VCAS"


def netlist(block):
    check(block)
    section = block["mirror"]
    kind = TYPES[section["type"]]
    device, rail = kind["device"], kind["rail"]
    names = ports(section)
    drains = names[:len(section["ratio"])]
    size = {key: section["unit"][key] for key in ("w", "l", "nf")}
    circuit = Circuit(block.name, names)
    depth = levels(section)

    # Add each branch as whole copies, or as one series chain per unit
    for branch, count in enumerate(section["ratio"]):
        prefix = "mref" if branch == 0 else f"m{drains[branch].lower()}"
        if depth == 1:
            pins = {"d": drains[branch], "g": "IN", "s": rail, "b": rail}
            circuit.add(prefix, device, pins, **size, m=count)
            continue
        for unit in range(count):
            source = rail
            for level in range(depth):
                drain = drains[branch] if level == depth - 1 else f"{prefix}_{unit}_{level}"
                pins = {"d": drain, "g": gate_net(section, level), "s": source, "b": rail}
                circuit.add(f"{prefix}_{unit}_{level}", device, pins, **size, m=1)
                source = drain

    # Add the dummies with every pin on the rail
    pins = {"d": rail, "g": rail, "s": rail, "b": rail}
    circuit.add("mdummy", device, pins, **size, m=2 * section["dummies"] * depth)
    return circuit


def interdigitate(counts):
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) <= 1:
        half = spread([count // 2 for count in counts])
        middle = [odd[0]] if odd else []
        return half + middle + half[::-1]
    return spread(counts)


def spread(counts):
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(1, total + 1):
        deficit = [count * step / total - done for count, done in zip(counts, placed)]
        branch = max(range(len(counts)), key=lambda index: (deficit[index], -index))
        placed[branch] += 1
        order.append(branch)
    return order


def layout(block, script):
    check(block)
    section = block["mirror"]
    kind = TYPES[section["type"]]
    unit = section["unit"]
    geometry = kit.MosGeometry(unit["w"], unit["l"], unit["nf"], kind["device"])
    names = ports(section)
    rail = kind["rail"]
    drains = names[:len(section["ratio"])]
    dummies = section["dummies"]
    depth = levels(section)
    order = [None] * dummies + interdigitate(section["ratio"]) + [None] * dummies
    space = kit.nm(block["ring"]["space"])
    rung = kit.nm(block["ring"]["width"])
    pitch = 2 * geometry.half_x + UNIT_GAP
    row_pitch = 2 * (geometry.half_y + space) + rung
    columns = [index * pitch for index in range(len(order))]
    rows = [level * row_pitch for level in range(depth)]
    params = {"w": f"{unit['w']:g}", "l": f"{unit['l']:g}", "nf": unit["nf"], "m": 1,
              "guard": 0, "topc": 1, "botc": 1}

    # Place the units, one row per level
    script.comment("units, " + " ".join("D" if branch is None else "ABCDEFGH"[branch] for branch in order))
    for level, y in enumerate(rows):
        for index, (x, branch) in enumerate(zip(columns, order)):
            name = f"{'dummy' if branch is None else 'unit'}{index}_{level}"
            script.device(name, kind["device"], x, y, params)

    # Draw the guard ring around the rows, with a rung between each two rows
    hole = (columns[0] - geometry.half_x - space, -geometry.half_y - space,
            columns[-1] + geometry.half_x + space, rows[-1] + geometry.half_y + space)
    rungs = [(y + geometry.half_y + space, y + geometry.half_y + space + rung) for y in rows[:-1]]
    outer = guard_ring.draw(script, block["ring"], hole, rungs)

    # Join the active gates of each row in one met1 bus
    strips = geometry.sd_strips()
    gates = geometry.gate_strips()
    bus_low, bus_high = gates[0][1], gates[0][3]
    active = [x for x, branch in zip(columns, order) if branch is not None]
    script.comment("gate buses")
    for y in rows:
        script.rect("metal1", (active[0] + gates[0][0], y + bus_low, active[-1] + gates[-1][2], y + bus_high))

    # Tie the dummies at each row end together and to the ring
    script.comment("dummies")
    for y in rows:
        for group, edge in ((columns[:dummies], hole[0]), (columns[-dummies:], hole[2])):
            script.rect("metal1", (group[0] + strips[0][0], y + bus_low, group[-1] + strips[-1][2], y + bus_high))
            for x in group:
                for strip in strips:
                    script.rect("metal1", (x + strip[0], y + strip[1], x + strip[2], y + bus_high))
            if edge < group[0]:
                script.rect("metal1", (edge, y + strips[0][1], group[0] + strips[0][2], y + strips[0][3]))
            else:
                script.rect("metal1", (group[-1] + strips[-1][0], y + strips[-1][1], edge, y + strips[-1][3]))

    # Lay the rail trunk below the ring and the drain-side trunks above it
    script.comment("trunks")
    trunks = {rail: (outer[0], outer[1] - TRUNK_SPACE - TRUNK, outer[2], outer[1] - TRUNK_SPACE)}
    bottom = outer[3] + TRUNK_SPACE
    for name in names[:-1]:
        trunks[name] = (outer[0], bottom, outer[2], bottom + TRUNK)
        bottom += TRUNK + TRUNK_SPACE
    for name in names:
        script.rect("metal3", trunks[name])

    # Strap sources to the rail, drains to their trunks, and link the levels
    script.comment("straps and links")
    for x, branch in zip(columns, order):
        if branch is None:
            continue
        for level, y in enumerate(rows):
            for index, strip in enumerate(strips):
                center = x + (strip[0] + strip[2]) // 2
                is_source = index % 2 == level % 2
                if is_source and level == 0:
                    strap(script, center, y + strip[1], trunks[rail])
                elif not is_source and level == depth - 1:
                    strap(script, center, y + strip[3] - VIA1, trunks[drains[branch]])
                elif not is_source:
                    link(script, center, y + strip[3] - VIA1, rows[level + 1] + strip[1])

    # Reach the gate trunks from the buses through the central gap
    script.comment("gate straps")
    middle = dummies + len(active) // 2
    gap = (columns[middle - 1] + columns[middle]) // 2
    nets = sorted({gate_net(section, level) for level in range(depth)})
    offsets = [0] if len(nets) == 1 else [-STRAP_PAIR, STRAP_PAIR]
    for net, offset in zip(nets, offsets):
        pads = [y + (bus_low + bus_high) // 2 - VIA1 // 2 for level, y in enumerate(rows) if gate_net(section, level) == net]
        for pad in pads:
            script.rect("via1", (gap + offset - VIA1 // 2, pad, gap + offset + VIA1 // 2, pad + VIA1))
        riser(script, gap + offset, pads[0], trunks[net])

    # Tie the ring to the rail trunk at both lower corners
    script.comment("ring to rail")
    for corner in (middle_of(outer[0], hole[0]), middle_of(hole[2], outer[2])):
        strap(script, corner, middle_of(outer[1], hole[1]) - VIA1 // 2, trunks[rail])

    # Label the ports on their trunks
    script.comment("ports")
    for name in names:
        script.pin(name, "metal3", trunks[name], "ground" if name == "VSS" else "power" if name == "VDD" else "signal")
    return outer


def middle_of(low, high):
    return (low + high) // 10 * 5


def strap(script, x, pad_low, trunk):
    script.rect("via1", (x - VIA1 // 2, pad_low, x + VIA1 // 2, pad_low + VIA1))
    riser(script, x, pad_low, trunk)


def riser(script, x, pad_low, trunk):
    trunk_mid = middle_of(trunk[1], trunk[3])
    low, high = sorted((pad_low, trunk_mid - VIA2 // 2))
    high = max(high, pad_low + VIA1, trunk_mid + VIA2 // 2)
    script.rect("metal2", (x - STRAP // 2, low, x + STRAP // 2, high))
    script.rect("via2", (x - VIA2 // 2, trunk_mid - VIA2 // 2, x + VIA2 // 2, trunk_mid + VIA2 // 2))


def link(script, x, low_pad, high_pad):
    script.rect("via1", (x - VIA1 // 2, low_pad, x + VIA1 // 2, low_pad + VIA1))
    script.rect("via1", (x - VIA1 // 2, high_pad, x + VIA1 // 2, high_pad + VIA1))
    script.rect("metal2", (x - STRAP // 2, low_pad, x + STRAP // 2, high_pad + VIA1))
