"""Kit geometry tests"""

import shutil
import subprocess

import klayout.db as db
import pytest

from dintrel import kit

METAL1 = (68, 20)
SIZES = [(5, 10, 1), (2, 4, 2), (0.42, 0.5, 1)]


def size_name(size):
    return "w{}_l{}_nf{}".format(*size)


def cell(index):
    return f"device{index}"


def draw_script(folder):
    lines = []
    for index, (w, l, nf) in enumerate(SIZES):
        lines += [
            f"cellname create {cell(index)}",
            f"pushstack {cell(index)}",
            f"sky130::{kit.NFET_5V}_draw [dict merge [sky130::{kit.NFET_5V}_defaults] {{w {w} l {l} nf {nf} guard 0}}]",
            "popstack",
        ]
    for index in range(len(SIZES)):
        lines += [f"load {cell(index)}", f"gds write {folder / cell(index)}.gds"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def metal1(gds):
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.dbu == 0.001
    top = layout.top_cell()
    layer = layout.layer(*METAL1)
    region = db.Region(top.begin_shapes_rec(layer)).merged()
    assert all(polygon.is_box() for polygon in region.each())
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))
    return top.bbox(), boxes


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, and the kit geometry test needs it")
    if not kit.magicrc().is_file():
        pytest.fail(f"{kit.magicrc()}: no such file; set PDK_ROOT")
    folder = tmp_path_factory.mktemp("kit")
    script = folder / "draw.tcl"
    script.write_text(draw_script(folder))

    # Draw each size with the kit's own generator
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0
    found = {}
    for index, size in enumerate(SIZES):
        gds = folder / f"{cell(index)}.gds"
        assert gds.is_file(), f"Magic wrote no {gds.name}"
        found[size] = metal1(gds)
    return found


def strips(boxes):
    sources = [box for box in boxes if box[1] < 0 < box[3]]
    tops = [box for box in boxes if box[1] > 0]
    bottoms = [box for box in boxes if box[3] < 0]
    return sources, tops, bottoms


@pytest.mark.parametrize("size", SIZES, ids=size_name)
def test_geometry_matches_generator(drawings, size):
    bbox, boxes = drawings[size]
    geometry = kit.MosGeometry(*size)
    sources, tops, bottoms = strips(boxes)
    print(size, bbox, boxes)
    assert len(sources) + len(tops) + len(bottoms) == len(boxes)
    assert all(box[3] - box[1] == kit.nm(size[0]) for box in sources)
    assert sources == geometry.sd_strips()
    assert tops == geometry.gate_strips(top=True)
    assert bottoms == geometry.gate_strips(top=False)
    assert (bbox.left, bbox.right) == (-geometry.half_x, geometry.half_x)


@pytest.mark.parametrize("wrong", [(5, 10, 1), (2, 4.01, 2)], ids=size_name)
def test_wrong_geometry_is_caught(drawings, wrong):
    bbox, boxes = drawings[(2, 4, 2)]
    geometry = kit.MosGeometry(*wrong)
    sources, tops, _ = strips(boxes)
    assert sources != geometry.sd_strips()
    assert tops != geometry.gate_strips(top=True)
    assert bbox.right != geometry.half_x
