"""Current mirror"""

from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives.rows import TYPES, VIA1, Rows, check_units, link, pin_use, riser, strap

STRAP_PAIR = 280


def ports(section):
    drains = drain_nets(section)
    cascode = ["VCAS"] if section["cascode"] else []
    return [*drains, *cascode, *source_nets(section), TYPES[section["type"]]["rail"]]


def drain_nets(section):
    outputs = len(section["ratio"]) - 1
    return ["IN", *(["OUT"] if outputs == 1 else [f"OUT{index}" for index in range(1, outputs + 1)])]


def source_nets(section):
    if not section["separate_sources"]:
        return []
    return [f"S{drain}" for drain in drain_nets(section)]


def branch_source(section, branch):
    sources = source_nets(section)
    return sources[branch] if sources else TYPES[section["type"]]["rail"]


def check(block):
    check_units(block, "mirror")
    section = block["mirror"]
    odd = odd_branches(section["ratio"])
    if section["pattern"] == "centroid" and len(odd) > 1:
        raise ParamError(block.path, "mirror.ratio",
                         f"{len(odd)} branches have an odd unit count, and a common-centroid row holds at most one; "
                         'split the units or set pattern = "linear"')


def levels(section):
    return section["stack"] + (1 if section["cascode"] else 0)


def gate_net(section, level):
    return "IN" if level < section["stack"] else "VCAS"


def netlist(block):
    check(block)
    section = block["mirror"]
    kind = TYPES[section["type"]]
    device, rail = kind["device"], kind["rail"]
    drains = drain_nets(section)
    size = {key: section["unit"][key] for key in ("w", "l", "nf")}
    circuit = Circuit(block.name, ports(section))
    depth = levels(section)

    # Add each branch as whole copies, or as one series chain per unit
    for branch, count in enumerate(section["ratio"]):
        prefix = "mref" if branch == 0 else f"m{drains[branch].lower()}"
        if depth == 1:
            pins = {"d": drains[branch], "g": "IN", "s": branch_source(section, branch), "b": rail}
            circuit.add(prefix, device, pins, **size, m=count)
            continue
        for unit in range(count):
            source = branch_source(section, branch)
            for level in range(depth):
                drain = drains[branch] if level == depth - 1 else f"{prefix}_{unit}_{level}"
                pins = {"d": drain, "g": gate_net(section, level), "s": source, "b": rail}
                circuit.add(f"{prefix}_{unit}_{level}", device, pins, **size, m=1)
                source = drain

    # Add the dummies with every pin on the rail
    pins = {"d": rail, "g": rail, "s": rail, "b": rail}
    circuit.add("mdummy", device, pins, **size, m=2 * section["dummies"] * depth)
    return circuit


def odd_branches(counts):
    return [index for index, count in enumerate(counts) if count % 2]


def interdigitate(counts, pattern="centroid"):
    if pattern == "linear":
        return spread(counts)
    odd = odd_branches(counts)
    if len(odd) > 1:
        raise ValueError(f"{counts} has {len(odd)} odd counts, which no common-centroid row can hold")
    half = spread([count // 2 for count in counts])
    middle = [odd[0]] if odd else []
    return half + middle + half[::-1]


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
    names = ports(section)
    rail = kind["rail"]
    drains = drain_nets(section)
    dummies = section["dummies"]
    depth = levels(section)
    order = [None] * dummies + interdigitate(section["ratio"], section["pattern"]) + [None] * dummies
    array = Rows(script, kind["device"], section["unit"], block["ring"], [order] * depth)
    columns, rows, strips = array.columns, array.rows, array.strips

    # Place the units, one row per level, inside the ring
    array.place(lambda branch: "D" if branch is None else "ABCDEFGH"[branch])
    array.draw_ring()

    # Join the active gates of each row and tie the dummies
    active = [x for x, branch in zip(columns, order) if branch is not None]
    script.comment("gate buses and dummies")
    for row in range(depth):
        array.bus(row, active[0], active[-1])
        array.tie_dummies(row)

    # Lay the rail trunk below the ring and the drain-side trunks above it
    script.comment("trunks")
    above = [*drains, *(["VCAS"] if section["cascode"] else [])]
    trunks = {name: box for (name, _), box in array.trunks([rail, *source_nets(section)], above).items()}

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
                    strap(script, center, y + strip[1], trunks[branch_source(section, branch)])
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
    centre = (array.bus_low + array.bus_high) // 2 - VIA1 // 2
    for net, offset in zip(nets, offsets):
        pads = [y + centre for level, y in enumerate(rows) if gate_net(section, level) == net]
        for pad in pads:
            script.rect("via1", (gap + offset - VIA1 // 2, pad, gap + offset + VIA1 // 2, pad + VIA1))
        riser(script, gap + offset, pads[0], trunks[net])

    # Tie the ring to the rail trunk and label the ports
    script.comment("ring to rail, ports")
    array.tie_ring(trunks[rail])
    for name in names:
        script.pin(name, "metal3", trunks[name], pin_use(name))
    return array.outer
