"""Resistor array with dummy ends"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring
from dintrel.primitives.rows import TRUNK, TRUNK_SPACE, VIA1, middle_of, pin_use, strap

RAIL = "VSS"

# The generator draws the body 160 nm shorter than l, between contact heads 2.16 um long. Extraction adds the
# 160 nm back.
BODY_TRIM = 160
HEAD = 2160
STRIP_SPACE = 480
PAD_INSET = 20
PAD_END = 60

# Poly resistor to diffusion, poly.9 in the kit's rules
MIN_RING_SPACE = 0.48


def model(section):
    return f"sky130_fd_pr__res_xhigh_po_{section['width']}"


def width_nm(section):
    return kit.nm(float(section["width"].replace("p", ".")))


def link_name(index):
    return f"link{index}"


def taps_by_index(section):
    return {index: name for name, index in section["taps"].items()}


def ports(section):
    taps = taps_by_index(section)
    return ["A", *(taps[index] for index in sorted(taps)), "B", RAIL]


def check(block):
    section, ring = block["resistor_array"], block["ring"]
    path = block.path
    if ring["kind"] != "ptap":
        raise ParamError(path, "ring.kind", "a resistor array needs a ptap ring, which holds the bodies and dummies on VSS")
    if ring["space"] < MIN_RING_SPACE - 1e-9:
        raise ParamError(path, "ring.space", f"{ring['space']:g} um is below {MIN_RING_SPACE:g} um, "
                                             "the kit's space from a poly resistor to diffusion (poly.9)")
    if kit.nm(section["unit_l"]) % (2 * kit.GRID_NM):
        raise ParamError(path, "resistor_array.unit_l",
                         f"{kit.nm(section['unit_l'])} nm is not a multiple of 10 nm, which the generator needs to centre the strip")

    # Taps sit on the links of a series array, one name per link
    units, taps = section["units"], section["taps"]
    if taps and section["connection"] != "series":
        raise ParamError(path, "resistor_array.taps", f"a {section['connection']} array has no links to tap")
    reserved = {"A", "B", RAIL} | {link_name(index).upper() for index in range(1, units)}
    held = {}
    for name, index in taps.items():
        key = f"resistor_array.taps.{name}"
        if name in reserved:
            raise ParamError(path, key, "is the name of another net of the array")
        if not 1 <= index <= units - 1:
            raise ParamError(path, key, f"{index} is not between 1 and {units - 1}, the links of {units} units in series")
        if index in held:
            raise ParamError(path, key, f"{index} is the link that {held[index]} already taps")
        held[index] = name


def nets(section):
    units = section["units"]
    taps = taps_by_index(section)
    inner = [taps.get(index, link_name(index)) for index in range(1, units)]
    return ["A", *inner, "B"]


def netlist(block):
    check(block)
    section = block["resistor_array"]
    device = model(section)
    circuit = Circuit(block.name, ports(section))
    length = section["unit_l"]
    ends = nets(section)

    # Add the units from A
    for unit in range(1, section["units"] + 1):
        if section["connection"] == "series":
            pins = {"r0": ends[unit - 1], "r1": ends[unit], "b": RAIL}
        else:
            pins = {"r0": "A", "r1": "B", "b": RAIL}
        circuit.add(f"r{unit}", device, pins, l=length)

    # Add the dummies with both heads and the body on the rail
    for dummy in range(1, 2 * section["dummies"] + 1):
        circuit.add(f"rdummy{dummy}", device, {"r0": RAIL, "r1": RAIL, "b": RAIL}, l=length)
    return circuit


def joins(section):
    units = section["units"]
    if section["connection"] == "parallel":
        return [("A", 1, units, "top"), ("B", 1, units, "bottom")]
    names = nets(section)
    found = [("A", 1, 1, "bottom")]
    found += [(names[unit], unit, unit + 1, "top" if unit % 2 else "bottom") for unit in range(1, units)]
    found.append(("B", units, units, "bottom" if units % 2 == 0 else "top"))
    return found


def layout(block, script):
    check(block)
    section, ring = block["resistor_array"], block["ring"]
    width = width_nm(section)
    dummies, units = section["dummies"], section["units"]
    body_half = (kit.nm(section["unit_l"]) - BODY_TRIM) // 2
    half_height = body_half + HEAD
    pitch = width + STRIP_SPACE
    columns = [index * pitch for index in range(units + 2 * dummies)]
    names = ports(section)

    # Place the strips in one orientation, dummies at both ends
    params = {"w": f"{width / 1000:g}", "l": f"{section['unit_l']:g}", "m": 1, "nx": 1, "guard": 0}
    order = ["D"] * dummies + ["U"] * units + ["D"] * dummies
    script.comment("strips, " + " ".join(order))
    for index, x in enumerate(columns):
        is_dummy = index < dummies or index >= dummies + units
        name = f"dummy{index}" if is_dummy else f"unit{index - dummies + 1}"
        script.device(name, model(section), x, 0, params)

    # Close the p-tap ring around the strips
    space = kit.nm(ring["space"])
    hole = (columns[0] - width // 2 - space, -half_height - space,
            columns[-1] + width // 2 + space, half_height + space)
    outer = guard_ring.draw(script, ring, hole)

    # Keep the met1 pads inside the heads
    bands = {"top": (body_half + PAD_END, half_height - PAD_END),
             "bottom": (-half_height + PAD_END, -body_half - PAD_END)}

    def pad_left(strip):
        return columns[strip] - width // 2 + PAD_INSET

    def pad_right(strip):
        return columns[strip] + width // 2 - PAD_INSET

    # Tie both heads of the dummies to the ring
    script.comment("dummies to the ring")
    for low, high in bands.values():
        script.rect("metal1", (hole[0], low, pad_right(dummies - 1), high))
        script.rect("metal1", (pad_left(dummies + units), low, hole[2], high))

    # Join the unit heads on met1
    script.comment(f"{section['connection']} links")
    links = joins(section)
    for _, first, last, side in links:
        low, high = bands[side]
        script.rect("metal1", (pad_left(dummies + first - 1), low, pad_right(dummies + last - 1), high))

    # Lay the rail and bottom nets' trunks below the ring, the top nets' trunks above it
    script.comment("trunks")
    sides = {net: side for net, _, _, side in links if net in names}
    below = [RAIL] + [net for net in names if sides.get(net) == "bottom"]
    above = [net for net in names if sides.get(net) == "top"]
    trunks = {}
    top = outer[1] - TRUNK_SPACE
    for net in below:
        trunks[net] = (outer[0], top - TRUNK, outer[2], top)
        top -= TRUNK + TRUNK_SPACE
    bottom = outer[3] + TRUNK_SPACE
    for net in above:
        trunks[net] = (outer[0], bottom, outer[2], bottom + TRUNK)
        bottom += TRUNK + TRUNK_SPACE
    for box in trunks.values():
        script.rect("metal3", box)

    # Strap each port's join to its trunk at the join's centre
    script.comment("straps")
    for net, first, last, side in links:
        if net not in trunks:
            continue
        x = middle_of(columns[dummies + first - 1], columns[dummies + last - 1])
        low, high = bands[side]
        strap(script, x, middle_of(low, high) - VIA1 // 2, trunks[net])

    # Tie the ring to the rail trunk at both lower corners, and label the ports
    script.comment("ring to rail, ports")
    pad = middle_of(outer[1], hole[1]) - VIA1 // 2
    for corner in (middle_of(outer[0], hole[0]), middle_of(hole[2], outer[2])):
        strap(script, corner, pad, trunks[RAIL])
    for name in names:
        script.pin(name, "metal3", trunks[name], pin_use(name))
    return outer
