"""SKY130 kit facts"""

import os
from pathlib import Path

GRID_NM = 5
MIN_W = 0.42
MIN_L = 0.5
MAX_L = 20.0
MIN_TAP_WIDTH = 0.6
MIN_RING_SPACE = 0.4
MAX_RING_SPACE = 0.55

MIN_MIM_SIDE = 2.0
MAX_MIM_SIDE = 30.0

RESISTOR_WIDTHS = ("0p35", "0p69", "1p41", "2p85")

# The res_xhigh_po generators of the kit's Magic library allow l = 0.5 um, but they draw the body 160 nm
# short, and Magic's P+ poly.1a rule needs 0.35 um of body, so the shortest clean body is 0.51 um.
MIN_RESISTOR_L = 0.51

NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def magicrc():
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def on_grid(value_um):
    nm = value_um * 1000.0
    return abs(nm - round(nm / GRID_NM) * GRID_NM) < 1e-6


def nm(value_um):
    return int(round(value_um * 1000.0))


# Geometry of the kit's 5 V MOS generators with guard 0, topc 1, botc 1, in nm about the
# device origin. Each finger is L + 290 nm long in x, with the source/drain contact strips
# on the finger boundaries. The PMOS gate contacts sit 45 nm further out than the NMOS ones.
# tests/test_kit.py compares this with Magic's own drawing.
GATE_OFFSET = {NFET_5V: 160, PFET_5V: 205}


class MosGeometry:
    def __init__(self, w_um, l_um, nf, device=NFET_5V):
        self.w, self.l, self.nf = nm(w_um), nm(l_um), nf
        self.gate_offset = GATE_OFFSET[device]
        self.pitch = self.l + 290
        self.half_x = nf * self.pitch // 2 + 330
        self.half_y = self.w // 2 + self.gate_offset + 300
        self.diff_half_x = nf * self.pitch // 2 + 145

    def sd_strips(self):
        left = -self.nf * self.pitch // 2
        strips = []
        for index in range(self.nf + 1):
            center = left + index * self.pitch
            strips.append((center - 115, -self.w // 2, center + 115, self.w // 2))
        return strips

    def gate_strips(self, top=True):
        left = -self.nf * self.pitch // 2
        low, high = self.w // 2 + self.gate_offset, self.w // 2 + self.gate_offset + 230
        if not top:
            low, high = -high, -low
        strips = []
        for index in range(self.nf):
            center = left + index * self.pitch + self.pitch // 2
            strips.append((center - self.l // 2 + 20, low, center + self.l // 2 - 20, high))
        return strips
