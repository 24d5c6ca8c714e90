"""Rows of unit devices"""

from dintrel import kit
from dintrel.params import ParamError
from dintrel.primitives import guard_ring

UNIT_GAP = 1000
VIA1 = 320
VIA2 = 400
STRAP = 320
TRUNK = 800
TRUNK_SPACE = 500

TYPES = {
    "nmos": {"device": kit.NFET_5V, "rail": "VSS", "ring": "ptap"},
    "pmos": {"device": kit.PFET_5V, "rail": "VDD", "ring": "nwell"},
}


def check_units(block, name):
    section = block[name]
    expected = TYPES[section["type"]]["ring"]
    if block["ring"]["kind"] != expected:
        raise ParamError(block.path, "ring.kind", f"an {section['type']} {name} needs a {expected} ring")
    check_size(block, name, "unit")


def check_size(block, name, key):
    size = block[name][key]
    for dimension in ("w", "l"):
        value = kit.nm(size[dimension])
        if value % (2 * kit.GRID_NM):
            raise ParamError(block.path, f"{name}.{key}.{dimension}",
                             f"{value} nm is not a multiple of 10 nm, which the generator needs to centre the device")
    if size["l"] > kit.MAX_L:
        raise ParamError(block.path, f"{name}.{key}.l",
                         f"{size['l']:g} um is above the longest model bin of {kit.MAX_L:g} um")


class Rows:
    def __init__(self, script, device, unit, ring, orders, origin=(0, 0), prefix=""):
        self.script = script
        self.prefix = prefix
        self.device = device
        self.unit = unit
        self.ring = ring
        self.orders = orders
        self.geometry = kit.MosGeometry(unit["w"], unit["l"], unit["nf"], device)
        self.space = kit.nm(ring["space"])
        self.rung = kit.nm(ring["width"])
        pitch = 2 * self.geometry.half_x + UNIT_GAP
        row_pitch = 2 * (self.geometry.half_y + self.space) + self.rung
        self.columns = [origin[0] + index * pitch for index in range(len(orders[0]))]
        self.rows = [origin[1] + index * row_pitch for index in range(len(orders))]
        self.strips = self.geometry.sd_strips()
        self.gates = self.geometry.gate_strips()
        self.bus_low, self.bus_high = self.gates[0][1], self.gates[0][3]
        self.hole = self.outer = None

    def place(self, label):
        unit = self.unit
        params = {"w": f"{unit['w']:g}", "l": f"{unit['l']:g}", "nf": unit["nf"], "m": 1,
                  "guard": 0, "topc": 1, "botc": 1}
        for row, (y, order) in enumerate(zip(self.rows, self.orders)):
            self.script.comment(f"row {row}, " + " ".join(label(item) for item in order))
            for index, (x, item) in enumerate(zip(self.columns, order)):
                name = f"{self.prefix}{'dummy' if item is None else 'unit'}{index}_{row}"
                self.script.device(name, self.device, x, y, params)

    def draw_ring(self):
        geometry, space = self.geometry, self.space
        self.hole = (self.columns[0] - geometry.half_x - space, self.rows[0] - geometry.half_y - space,
                     self.columns[-1] + geometry.half_x + space, self.rows[-1] + geometry.half_y + space)
        rungs = [(y + geometry.half_y + space, y + geometry.half_y + space + self.rung) for y in self.rows[:-1]]
        self.outer = guard_ring.draw(self.script, self.ring, self.hole, rungs)
        return self.outer

    def bus(self, row, first, last):
        y = self.rows[row]
        self.script.rect("metal1", (first + self.gates[0][0], y + self.bus_low,
                                    last + self.gates[-1][2], y + self.bus_high))

    def tie_dummies(self, row):
        y = self.rows[row]
        order = self.orders[row]
        groups, group = [], []
        for x, item in zip(self.columns, order):
            if item is None:
                group.append(x)
            elif group:
                groups.append(group)
                group = []
        if group:
            groups.append(group)

        # Join each run of dummies, then reach the ring from the runs at the row ends
        strips = self.strips
        for group in groups:
            self.script.rect("metal1", (group[0] + strips[0][0], y + self.bus_low,
                                        group[-1] + strips[-1][2], y + self.bus_high))
            for x in group:
                for strip in strips:
                    self.script.rect("metal1", (x + strip[0], y + strip[1], x + strip[2], y + self.bus_high))
            if group[0] == self.columns[0]:
                self.script.rect("metal1", (self.hole[0], y + strips[0][1], group[0] + strips[0][2], y + strips[0][3]))
            if group[-1] == self.columns[-1]:
                self.script.rect("metal1", (group[-1] + strips[-1][0], y + strips[-1][1], self.hole[2], y + strips[-1][3]))

    def trunks(self, below, above, span=None):
        left, right = span or (self.outer[0], self.outer[2])
        trunks = {}
        top = self.outer[1] - TRUNK_SPACE
        for name in below:
            trunks[name, "below"] = (left, top - TRUNK, right, top)
            top -= TRUNK + TRUNK_SPACE
        bottom = self.outer[3] + TRUNK_SPACE
        for name in above:
            trunks[name, "above"] = (left, bottom, right, bottom + TRUNK)
            bottom += TRUNK + TRUNK_SPACE
        for box in trunks.values():
            self.script.rect("metal3", box)
        return trunks

    def tie_ring(self, trunk):
        for corner in (middle_of(self.outer[0], self.hole[0]), middle_of(self.hole[2], self.outer[2])):
            strap(self.script, corner, middle_of(self.outer[1], self.hole[1]) - VIA1 // 2, trunk)


def pin_use(name):
    return {"VSS": "ground", "VDD": "power"}.get(name, "signal")


def middle_of(low, high):
    return (low + high) // 10 * 5


def strap(script, x, pad_low, trunk):
    script.rect("via1", (x - VIA1 // 2, pad_low, x + VIA1 // 2, pad_low + VIA1))
    riser(script, x, pad_low, trunk)


def riser(script, x, pad_low, trunk):
    trunk_mid = middle_of(trunk[1], trunk[3])
    low = min(pad_low, trunk_mid - VIA2 // 2)
    high = max(pad_low + VIA1, trunk_mid + VIA2 // 2)
    script.rect("metal2", (x - STRAP // 2, low, x + STRAP // 2, high))
    script.rect("via2", (x - VIA2 // 2, trunk_mid - VIA2 // 2, x + VIA2 // 2, trunk_mid + VIA2 // 2))


def link(script, x, low_pad, high_pad):
    script.rect("via1", (x - VIA1 // 2, low_pad, x + VIA1 // 2, low_pad + VIA1))
    script.rect("via1", (x - VIA1 // 2, high_pad, x + VIA1 // 2, high_pad + VIA1))
    script.rect("metal2", (x - STRAP // 2, low_pad, x + STRAP // 2, high_pad + VIA1))
