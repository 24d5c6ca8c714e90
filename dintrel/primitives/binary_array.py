"""Binary-weighted mirror array"""

from dintrel import kit
from dintrel.circuit import Circuit
from dintrel.params import ParamError
from dintrel.primitives.mirror import odd_branches, spread
from dintrel.primitives.rows import (STRAP, TRUNK, TRUNK_SPACE, TYPES, VIA1, VIA2, Rows, check_size, check_units,
                                     link, middle_of, pin_use, riser, strap)

TRACK = 800
FIRST_TRACK = 800
TRACK_END = 400
SWITCH_MARGIN = 1500
JOIN_MARGIN = 600
SWITCH = TYPES["nmos"]


def bit_nets(section):
    return [f"B{index}" for index in range(len(section["bits"]))]


def trim_ports(section):
    return [f"TRIM{index}" for index in range(len(section["bits"]))]


def ports(section):
    rails = ["VDD", "VSS"] if section["type"] == "pmos" else ["VSS"]
    return ["IN", "OUT", *trim_ports(section), *rails]


# Unit groups with their drain nets; an array with no base units has no base group
def groups(section):
    found = [("I", "IN", section["input_units"]), ("B", "OUT", section["base_units"])]
    bits = zip(bit_nets(section), section["bits"])
    found += [(str(index), net, count) for index, (net, count) in enumerate(bits)]
    return [group for group in found if group[2]]


def check(block):
    check_units(block, "binary_array")
    check_size(block, "binary_array", "switch")
    section = block["binary_array"]
    path = block.path

    # Leave the array centre to the one odd bit
    for key in ("base_units", "input_units"):
        if section[key] % 2:
            raise ParamError(path, f"binary_array.{key}",
                             f"{section[key]} is odd, and only one bit may hold an odd count, at the array centre, "
                             "so this count must be even")
    odd = odd_branches(section["bits"])
    if len(odd) > 1:
        raise ParamError(path, "binary_array.bits",
                         f"{len(odd)} bits have an odd unit count, and the array centre holds only one")

    # Fill every row alike
    total = sum(count for _, _, count in groups(section))
    if total % section["rows"]:
        raise ParamError(path, "binary_array.rows", f"{total} units do not fill {section['rows']} rows evenly")

    # Leave room in each channel for one drain track per row
    geometry = kit.MosGeometry(section["unit"]["w"], section["unit"]["l"], section["unit"]["nf"],
                               TYPES[section["type"]]["device"])
    needed = FIRST_TRACK + (section["rows"] - 1) * TRACK + STRAP // 2 + TRACK_END
    if needed > geometry.pitch:
        raise ParamError(path, "binary_array.unit.l",
                         f"{section['unit']['l']:g} um leaves no room for {section['rows']} drain tracks over the "
                         f"channel, which need {needed} nm")


def arrange(counts, rows):
    total = sum(counts)
    columns = total // rows
    grid = [[None] * columns for _ in range(rows)]

    # Fill the first half from an interleaved sequence and mirror it through the centre
    for index, group in enumerate(spread([count // 2 for count in counts])):
        row, column = divmod(index, columns)
        grid[row][column] = group
        grid[rows - 1 - row][columns - 1 - column] = group
    odd = odd_branches(counts)
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    return grid


def netlist(block):
    check(block)
    section = block["binary_array"]
    kind = TYPES[section["type"]]
    device, rail = kind["device"], kind["rail"]
    size = {key: section["unit"][key] for key in ("w", "l", "nf")}
    stack = section["stack"]
    circuit = Circuit(block.name, ports(section))

    # Add each group as whole copies, or as one series chain per unit
    for label, net, count in groups(section):
        prefix = "min" if label == "I" else "mbase" if label == "B" else f"mbit{label}"
        if stack == 1:
            circuit.add(prefix, device, {"d": net, "g": "IN", "s": rail, "b": rail}, **size, m=count)
            continue
        for unit in range(count):
            source = rail
            for level in range(stack):
                drain = net if level == stack - 1 else f"{prefix}_{unit}_{level}"
                circuit.add(f"{prefix}_{unit}_{level}", device, {"d": drain, "g": "IN", "s": source, "b": rail},
                            **size, m=1)
                source = drain

    # Add one switch per bit between its drain net and OUT
    switch = {key: section["switch"][key] for key in ("w", "l", "nf")}
    for index, (net, trim) in enumerate(zip(bit_nets(section), trim_ports(section))):
        circuit.add(f"mswitch{index}", SWITCH["device"], {"d": net, "g": trim, "s": "OUT", "b": "VSS"}, **switch, m=1)

    # Add the dummies with every pin on their rail
    dummies = section["dummies"]
    circuit.add("mdummy", device, {"d": rail, "g": rail, "s": rail, "b": rail}, **size,
                m=2 * dummies * section["rows"] * stack)
    circuit.add("mswitch_dummy", SWITCH["device"], {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}, **switch,
                m=2 * dummies)
    return circuit


def layout(block, script):
    check(block)
    section = block["binary_array"]
    kind = TYPES[section["type"]]
    rail = kind["rail"]
    stack, dummies = section["stack"], section["dummies"]
    found = groups(section)
    grid = arrange([count for _, _, count in found], section["rows"])
    orders = [[None] * dummies + row + [None] * dummies for row in grid for _ in range(stack)]
    array = Rows(script, kind["device"], section["unit"], block["ring"], orders)
    columns, rows, strips = array.columns, array.rows, array.strips

    # Place the units, each logical row as one physical row per stack level, inside the ring
    array.place(lambda group: "D" if group is None else found[group][0])
    array.draw_ring()

    # Join the gates of each row and tie the dummies
    active = columns[dummies:len(columns) - dummies]
    script.comment("gate buses and dummies")
    for row in range(len(rows)):
        array.bus(row, active[0], active[-1])
        array.tie_dummies(row)

    # Find where each drain track runs and where the switches may start
    top = stack - 1
    drains = [index for index in range(len(strips)) if index % 2 != top % 2]
    tracks = []
    for row in range(section["rows"]):
        for column in range(dummies, len(columns) - dummies):
            for index in drains:
                centre = columns[column] + (strips[index][0] + strips[index][2]) // 2
                step = -1 if index > 0 else 1
                tracks.append((row, column, centre, centre + step * (FIRST_TRACK + row * TRACK)))
    middle = dummies + len(active) // 2
    gap = (columns[middle - 1] + columns[middle]) // 2
    reach = max([gap] + [track for *_, track in tracks]) + STRAP // 2

    # Place the switches in their own ring above the trunks, clear of every drain track
    nets = ["IN", *bit_nets(section), "OUT"]
    switch_order = [None] * dummies + list(range(len(section["bits"]))) + [None] * dummies
    switch_geometry = kit.MosGeometry(section["switch"]["w"], section["switch"]["l"], section["switch"]["nf"],
                                      SWITCH["device"])
    inset = switch_geometry.half_x + kit.nm(block["ring"]["space"]) + kit.nm(block["ring"]["width"])
    inset_y = switch_geometry.half_y + kit.nm(block["ring"]["space"]) + kit.nm(block["ring"]["width"])
    trunk_top = array.outer[3] + len(nets) * (TRUNK + TRUNK_SPACE)
    origin = (reach + SWITCH_MARGIN + inset, trunk_top + TRUNK_SPACE + inset_y)
    ring = dict(block["ring"], kind=SWITCH["ring"])
    switches = Rows(script, SWITCH["device"], section["switch"], ring, [switch_order], origin, "switch_")
    switches.place(lambda bit: "D" if bit is None else f"S{bit}")
    switches.draw_ring()
    script.comment("switch dummies")
    switches.tie_dummies(0)

    # Lay the rail trunk below the array, the drain trunks between array and switches, the gate trunks on top
    script.comment("trunks")
    span = (array.outer[0], max(array.outer[2], switches.outer[2]))
    trunks = {name: box for (name, _), box in array.trunks([rail], nets, span).items()}
    above = {name: box for (name, _), box in switches.trunks([], ["VSS", *trim_ports(section)], span).items()}
    if rail == "VSS":
        join(script, trunks["VSS"], above["VSS"])
    trunks.update((name, box) for name, box in above.items() if name not in trunks)

    # Strap sources to the rail, link the stack levels, and bring each top drain out on its track
    script.comment("sources and links")
    for physical, y in enumerate(rows):
        level = physical % stack
        for x, group in zip(columns, orders[physical]):
            if group is None:
                continue
            for index, strip in enumerate(strips):
                centre = x + (strip[0] + strip[2]) // 2
                is_source = index % 2 == level % 2
                if is_source and level == 0:
                    strap(script, centre, y + strip[1], trunks[rail])
                elif not is_source and level < top:
                    link(script, centre, y + strip[3] - VIA1, rows[physical + 1] + strip[1])
    script.comment("drain tracks")
    for row, column, centre, track in tracks:
        physical = row * stack + top
        y = rows[physical] + strips[0][1]
        net = found[orders[physical][column]][1]
        low, high = sorted((centre, track))
        script.rect("metal1", (low - STRAP // 2, y, high + STRAP // 2, y + VIA1))
        strap(script, track, y, trunks[net])

    # Reach the IN trunk from every gate bus through one gap
    script.comment("gate riser")
    pads = [y + centre_of(array) for y in rows]
    for pad in pads:
        script.rect("via1", (gap - VIA1 // 2, pad, gap + VIA1 // 2, pad + VIA1))
    riser(script, gap, pads[0], trunks["IN"])

    # Strap each switch to its bit drain, OUT and its trim input
    script.comment("switches")
    y = switches.rows[0]
    gates = switches.gates
    for x, bit in zip(switches.columns, switch_order):
        if bit is None:
            continue
        for index, strip in enumerate(switches.strips):
            net = "OUT" if index % 2 == 0 else bit_nets(section)[bit]
            strap(script, x + (strip[0] + strip[2]) // 2, y + strip[1], trunks[net])
        script.rect("metal1", (x + gates[0][0], y + switches.bus_low, x + gates[-1][2], y + switches.bus_high))
        gate_x = x + (gates[0][0] + gates[0][2]) // 2
        strap(script, gate_x, y + centre_of(switches), trunks[trim_ports(section)[bit]])

    # Tie both rings to their rails, name the bit nets and label the ports
    script.comment("rings to rails, bit nets, ports")
    array.tie_ring(trunks[rail])
    switches.tie_ring(above["VSS"])
    for net in bit_nets(section):
        script.label(net, "metal3", trunks[net])
    for name in ports(section):
        script.pin(name, "metal3", trunks[name], pin_use(name))
    return span[0], min(box[1] for box in trunks.values()), span[1], max(box[3] for box in trunks.values())


def centre_of(rows):
    return (rows.bus_low + rows.bus_high) // 2 - VIA1 // 2


def join(script, low, high):
    x = low[0] - JOIN_MARGIN - STRAP // 2
    mid = middle_of(low[1], low[3])
    script.rect("metal3", (x - VIA2, low[1], low[0], low[3]))
    script.rect("metal3", (x - VIA2, high[1], high[0], high[3]))
    script.rect("via2", (x - VIA2 // 2, mid - VIA2 // 2, x + VIA2 // 2, mid + VIA2 // 2))
    riser(script, x, mid - VIA1 // 2, high)
