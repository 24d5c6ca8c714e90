"""Common-centroid pair"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives.rows import STRAP, TYPES, VIA1, VIA2, Rows, check_units, middle_of, pin_use, riser, strap

JOIN_PITCH = 700
JOIN_MARGIN = 600


def ports(section):
    return ["DA", "DB", "GA", "GB", "S", TYPES[section["type"]]["rail"]]


def check(block):
    check_units(block, "pair")
    section = block["pair"]
    if section["units"] % 2:
        raise ParamError(block.path, "pair.units", f"{section['units']} units a side is odd, and the pattern needs an even count")

    # Keep the gate strap clear of the source and drain straps beside it
    if (kit.nm(section["unit"]["l"]) + 290) // 2 < STRAP + 140:
        raise ParamError(block.path, "pair.unit.l", "is too short for a gate strap between the source and drain straps")


def active_rows(section):
    units = section["units"]
    if section["pattern"] == "ABBA":
        return ["ABBA" * (units // 2)]
    first = ("ABBA" * units)[:units]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def orders(section):
    dummies = section["dummies"]
    patterns = active_rows(section)
    width = len(patterns[0]) + 2 * dummies
    closing = [[None] * width for _ in range(dummies)]
    return closing + [[None] * dummies + list(pattern) + [None] * dummies for pattern in patterns] + closing


def netlist(block):
    check(block)
    section = block["pair"]
    kind = TYPES[section["type"]]
    device, rail = kind["device"], kind["rail"]
    size = {key: section["unit"][key] for key in ("w", "l", "nf")}
    circuit = Circuit(block.name, ports(section))

    # Add both sides as whole copies, then the dummies
    for side in "AB":
        pins = {"d": f"D{side}", "g": f"G{side}", "s": "S", "b": rail}
        circuit.add(f"m{side.lower()}", device, pins, **size, m=section["units"])
    count = sum(row.count(None) for row in orders(section))
    circuit.add("mdummy", device, {"d": rail, "g": rail, "s": rail, "b": rail}, **size, m=count)
    return circuit


def layout(block, script):
    check(block)
    section = block["pair"]
    kind = TYPES[section["type"]]
    rail = kind["rail"]
    dummies = section["dummies"]
    patterns = active_rows(section)
    placed = orders(section)
    array = Rows(script, kind["device"], section["unit"], block["ring"], placed)
    strips, gates = array.strips, array.gates

    # Place the units inside the ring, dummies at every row and column end
    array.place(lambda side: "D" if side is None else side)
    array.draw_ring()
    script.comment("dummies")
    for row in range(len(placed)):
        array.tie_dummies(row)

    # Route a single row's sources down and the rest up; with two rows, the lower one down, the upper one up
    def side_of(row, terminal):
        if len(patterns) == 1:
            return "below" if terminal == "S" else "above"
        return "below" if row == dummies else "above"

    active = range(dummies, dummies + len(patterns))
    wanted = {(f"{terminal}{side}" if terminal != "S" else "S", side_of(row, terminal))
              for row in active for terminal in ("S", "D", "G") for side in "AB"}
    below = [net for net in ("S", "DA", "DB", "GA", "GB") if (net, "below") in wanted]
    above = [net for net in ("S", "DA", "DB", "GA", "GB") if (net, "above") in wanted]
    joined = [net for net in below if net in above]
    script.comment("trunks")
    trunks = array.trunks([rail] + below, above)

    # Strap each unit's source, drain and gate to its trunk
    script.comment("straps")
    centre = (array.bus_low + array.bus_high) // 2 - VIA1 // 2
    for row in active:
        y = array.rows[row]
        for x, side in zip(array.columns, placed[row]):
            if side is None:
                continue
            for index, strip in enumerate(strips):
                terminal = "S" if index % 2 == 0 else "D"
                net = "S" if terminal == "S" else f"D{side}"
                where = side_of(row, terminal)
                pad = y + strip[1] if where == "below" else y + strip[3] - VIA1
                strap(script, x + (strip[0] + strip[2]) // 2, pad, trunks[net, where])

            # Join the fingers' gate strips on the side the gate leaves from
            where = side_of(row, "G")
            flip = -1 if where == "below" else 1
            low, high = sorted((flip * array.bus_low, flip * array.bus_high))
            script.rect("metal1", (x + gates[0][0], y + low, x + gates[-1][2], y + high))
            gate_x = x + (gates[0][0] + gates[0][2]) // 2
            strap(script, gate_x, y + (low + high) // 2 - VIA1 // 2, trunks[f"G{side}", where])

    # Join the trunks that a net has on both sides, left of the ring
    script.comment("joins")
    for index, net in enumerate(joined):
        x = array.outer[0] - JOIN_MARGIN - index * JOIN_PITCH - STRAP // 2
        low, high = trunks[net, "below"], trunks[net, "above"]
        mid = middle_of(low[1], low[3])
        script.rect("via2", (x - VIA2 // 2, mid - VIA2 // 2, x + VIA2 // 2, mid + VIA2 // 2))
        riser(script, x, mid - VIA1 // 2, high)
    if joined:
        left = array.outer[0] - JOIN_MARGIN - (len(joined) - 1) * JOIN_PITCH - STRAP - JOIN_MARGIN
        for key, box in trunks.items():
            script.rect("metal3", (left, box[1], box[0], box[3]))
            trunks[key] = (left, box[1], box[2], box[3])

    # Tie the ring to the rail and label the ports
    script.comment("ring to rail, ports")
    array.tie_ring(trunks[rail, "below"])
    for name in ports(section):
        where = "below" if (name, "below") in trunks else "above"
        script.pin(name, "metal3", trunks[name, where], pin_use(name))
    return array.outer
