"""MiM capacitor in a ring"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring
from dintrel.primitives.rows import TRUNK, TRUNK_SPACE, VIA1, middle_of, pin_use, strap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["TOP", "VSS"]
VIA3 = 400
STRIPE = 2000
PLATE_MARGIN = 200
CONTACT_MARGIN = 800


def check(block):
    if block["ring"]["kind"] != "ptap":
        raise ParamError(block.path, f"{block.instance}.ring.kind", "a MiM capacitor sits over the substrate and needs a ptap ring")


def netlist(block):
    check(block)
    section = block["capacitor"]
    circuit = Circuit(block.name, PORTS)
    circuit.add("c1", MODEL, {"c0": "TOP", "c1": "VSS"}, w=section["w"], l=section["l"])
    return circuit


# Half extents of the generator's bottom plate about its origin, which reach past the top plate on the right
def plate(section):
    return kit.nm(section["w"]) // 2 + 930, kit.nm(section["l"]) // 2 + 200


def layout(block, script):
    check(block)
    section, ring = block["capacitor"], block["ring"]
    space = kit.nm(ring["space"])
    half_x, half_y = plate(section)

    # Draw the capacitor with its top plate on met4 and its bottom plate on met3
    script.comment("capacitor")
    params = {"w": f"{section['w']:g}", "l": f"{section['l']:g}", "nx": 1, "ny": 1, "dummy": 0, "square": 0,
              "bconnect": 1, "tconnect": 1}
    script.device("cap", MODEL, 0, 0, params)
    hole = (-half_x - space, -half_y - space, half_x + space, half_y + space)
    outer = guard_ring.draw(script, ring, hole)

    # Lay the bottom plate's trunk below the ring and the top plate's above it
    script.comment("trunks")
    trunks = {"VSS": (outer[0], outer[1] - TRUNK_SPACE - TRUNK, outer[2], outer[1] - TRUNK_SPACE),
              "TOP": (outer[0], outer[3] + TRUNK_SPACE, outer[2], outer[3] + TRUNK_SPACE + TRUNK)}
    for box in trunks.values():
        script.rect("metal3", box)

    # Run the top plate up on met4 over the ring and drop onto its trunk through via3
    script.comment("top plate to its trunk")
    top = trunks["TOP"]
    script.rect("metal4", (-STRIPE // 2, half_y - PLATE_MARGIN - CONTACT_MARGIN, STRIPE // 2, top[3]))
    for x in (-STRIPE // 4, STRIPE // 4):
        mid = middle_of(top[1], top[3])
        script.rect("via3", (x - VIA3 // 2, mid - VIA3 // 2, x + VIA3 // 2, mid + VIA3 // 2))

    # Extend the bottom plate down on met3 over the ring to its trunk
    script.comment("bottom plate to its trunk")
    script.rect("metal3", (-STRIPE // 2, trunks["VSS"][1], STRIPE // 2, -half_y + PLATE_MARGIN))

    # Tie the ring to the bottom plate's trunk and label the ports
    script.comment("ring to VSS, ports")
    pad = middle_of(outer[1], hole[1]) - VIA1 // 2
    for corner in (middle_of(outer[0], hole[0]), middle_of(hole[2], outer[2])):
        strap(script, corner, pad, trunks["VSS"])
    for net in PORTS:
        script.pin(net, "metal3", trunks[net], pin_use(net))
    return outer
