"""Area of a block and its subcells"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# A GDSII stream opens with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"


class AreaError(Exception):
    pass


@dataclass
class Placement:
    name: str
    orientation: str
    box: db.Box


@dataclass
class Areas:
    top: str
    dbu: float
    box: db.Box
    placements: list
    union: int

    def um2(self, value):
        return value * self.dbu * self.dbu

    @property
    def block(self):
        return self.um2(self.box.area())

    @property
    def instances(self):
        return self.um2(sum(placement.box.area() for placement in self.placements))

    @property
    def routing(self):
        return self.um2(self.box.area() - self.union)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise AreaError(f"{path}: not a GDSII stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: unreadable GDS ({str(error).split(' in Layout.read')[0]})") from None
    return layout


# Name the rotation and mirror in KLayout's notation, m0 being a mirror about the x axis
def orientation(trans):
    return trans.to_s().split()[0]


def instance_name(cell, top):
    prefix = f"{top}_"
    return cell.name[len(prefix):] if cell.name.startswith(prefix) else cell.name


def measure(path):
    layout = load(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise AreaError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise AreaError(f"{path}: top cell {top.name} is empty")

    # List every placed subcell, each member of an array on its own
    placements = []
    for instance in top.each_inst():
        child = instance.cell
        base = instance_name(child, top.name)
        members = list(instance.cell_inst.each_cplx_trans())
        for index, trans in enumerate(members):
            name = base if len(members) == 1 else f"{base}[{index}]"
            placements.append(Placement(name, orientation(trans), child.bbox().transformed(trans)))
    if not placements:
        raise AreaError(f"{path}: top cell {top.name} holds no subcell instances")

    union = db.Region()
    for placement in placements:
        union.insert(placement.box)
    return Areas(top.name, layout.dbu, top.bbox(), placements, union.merged().area())


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def size_text(box, dbu):
    return f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f}"


def table(areas):
    dbu = areas.dbu
    lines = [
        "| instance | orientation | bounding box, um | size, um | area, um2 |",
        "|---|---|---|---|---:|",
        f"| block {areas.top} | | {box_text(areas.box, dbu)} | {size_text(areas.box, dbu)} | {areas.block:.2f} |",
    ]
    for placement in areas.placements:
        lines.append(f"| {placement.name} | {placement.orientation} | {box_text(placement.box, dbu)} "
                     f"| {size_text(placement.box, dbu)} | {areas.um2(placement.box.area()):.2f} |")
    count = len(areas.placements)
    lines.append(f"| sum of {count} instance{'s' if count != 1 else ''} | | | | {areas.instances:.2f} |")
    lines.append(f"| routing, the block less the union of the instances | | | | {areas.routing:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dintrel.area", description="print the area table of a block's GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        areas = measure(arguments.gds)
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(areas))
    return 0


if __name__ == "__main__":
    sys.exit(main())
