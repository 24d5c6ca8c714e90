"""Current mirror"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring

UNIT_GAP = 600
VIA1 = 320
VIA2 = 400
STRAP = 320
TRUNK = 800
TRUNK_SPACE = 500


def ports(section):
    outputs = len(section["ratio"]) - 1
    names = ["OUT"] if outputs == 1 else [f"OUT{index}" for index in range(1, outputs + 1)]
    return ["IN", *names, "VSS"]


def check(block):
    section = block["mirror"]
    if section["cascode"]:
        raise ParamError(block.path, "mirror.cascode", "the cascode option is not built yet")
    if section["stack"] != 1:
        raise ParamError(block.path, "mirror.stack", "stacks above 1 are not built yet")
    for key in ("w", "l"):
        value = kit.nm(section["unit"][key])
        if value % (2 * kit.GRID_NM):
            raise ParamError(block.path, f"mirror.unit.{key}",
                             f"{value} nm is not a multiple of 10 nm, which the generator needs to centre the device")
    if section["unit"]["l"] > kit.MAX_L:
        raise ParamError(block.path, "mirror.unit.l", f"{section['unit']['l']:g} um is above the longest model bin of {kit.MAX_L:g} um")


def netlist(block):
    check(block)
    section = block["mirror"]
    unit = section["unit"]
    names = ports(section)
    circuit = Circuit(block.name, names)
    size = {"w": unit["w"], "l": unit["l"], "nf": unit["nf"]}

    # Add the reference diode, the outputs and the dummies
    circuit.add("mref", kit.NFET_5V, {"d": "IN", "g": "IN", "s": "VSS", "b": "VSS"}, **size, m=section["ratio"][0])
    for output, count in zip(names[1:-1], section["ratio"][1:]):
        circuit.add(f"m{output.lower()}", kit.NFET_5V, {"d": output, "g": "IN", "s": "VSS", "b": "VSS"}, **size, m=count)
    circuit.add("mdummy", kit.NFET_5V, {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}, **size, m=2 * section["dummies"])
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
    unit = section["unit"]
    geometry = kit.MosGeometry(unit["w"], unit["l"], unit["nf"])
    names = ports(section)
    drains = names[:-1]
    dummies = section["dummies"]
    order = [None] * dummies + interdigitate(section["ratio"]) + [None] * dummies
    pitch = 2 * geometry.half_x + UNIT_GAP
    params = {"w": f"{unit['w']:g}", "l": f"{unit['l']:g}", "nf": unit["nf"], "m": 1,
              "guard": 0, "topc": 1, "botc": 1}

    # Place the units in one row
    script.comment("units, " + " ".join("D" if branch is None else "ABCDEFGH"[branch] for branch in order))
    centers = []
    for index, branch in enumerate(order):
        x = index * pitch
        centers.append(x)
        name = f"dummy{index}" if branch is None else f"unit{index}"
        script.device(name, kit.NFET_5V, x, 0, params)

    # Draw the guard ring around the row
    hole_space = kit.nm(block["ring"]["space"])
    hole = (centers[0] - geometry.half_x - hole_space, -geometry.half_y - hole_space,
            centers[-1] + geometry.half_x + hole_space, geometry.half_y + hole_space)
    outer = guard_ring.draw(script, block["ring"], hole)

    # Join the active gates in one met1 bus
    gate_low, gate_high = geometry.gate_strips()[0][1], geometry.gate_strips()[0][3]
    active = [x for x, branch in zip(centers, order) if branch is not None]
    script.comment("gate bus")
    script.rect("metal1", (active[0] + geometry.gate_strips()[0][0], gate_low,
                           active[-1] + geometry.gate_strips()[-1][2], gate_high))

    # Tie the dummies at each row end together and to the ring
    script.comment("dummies")
    strips = geometry.sd_strips()
    for group, edge in ((centers[:dummies], hole[0]), (centers[-dummies:], hole[2])):
        script.rect("metal1", (group[0] + strips[0][0], gate_low, group[-1] + strips[-1][2], gate_high))
        for x in group:
            for strip in strips:
                script.rect("metal1", (x + strip[0], strip[1], x + strip[2], gate_high))
        if edge < group[0]:
            script.rect("metal1", (edge, strips[0][1], group[0] + strips[0][2], strips[0][3]))
        else:
            script.rect("metal1", (group[-1] + strips[-1][0], strips[-1][1], edge, strips[-1][3]))

    # Connect each reference drain to the gate bus
    script.comment("diode connection")
    for x, branch in zip(centers, order):
        if branch == 0:
            for strip in strips[1::2]:
                script.rect("metal1", (x + strip[0], strip[1], x + strip[2], gate_high))

    # Lay the trunks below the ring
    script.comment("trunks")
    trunk_names = ["VSS", *drains]
    trunks = {}
    top = outer[1] - TRUNK_SPACE
    for name in trunk_names:
        trunks[name] = (outer[0], top - TRUNK, outer[2], top)
        script.rect("metal3", trunks[name])
        top -= TRUNK + TRUNK_SPACE

    # Strap every source and drain down to its trunk
    script.comment("straps")
    for x, branch in zip(centers, order):
        if branch is None:
            continue
        for index, strip in enumerate(strips):
            net = "VSS" if index % 2 == 0 else drains[branch]
            center = x + (strip[0] + strip[2]) // 2
            pad_low = strip[1]
            strap(script, center, pad_low, trunks[net])

    # Tie the ring to the VSS trunk at both lower corners
    script.comment("ring to VSS")
    for corner in ((outer[0] + hole[0]) // 10 * 5, (hole[2] + outer[2]) // 10 * 5):
        strap(script, corner, (outer[1] + hole[1]) // 10 * 5 - VIA1 // 2, trunks["VSS"])

    # Label the ports on their trunks
    script.comment("ports")
    for name in names:
        script.pin(name, "metal3", trunks[name])
    return outer


def strap(script, x, pad_low, trunk):
    half = VIA1 // 2
    script.rect("via1", (x - half, pad_low, x + half, pad_low + VIA1))
    trunk_mid = (trunk[1] + trunk[3]) // 10 * 5
    script.rect("metal2", (x - STRAP // 2, trunk_mid - VIA2 // 2, x + STRAP // 2, pad_low + VIA1))
    script.rect("via2", (x - VIA2 // 2, trunk_mid - VIA2 // 2, x + VIA2 // 2, trunk_mid + VIA2 // 2))
