"""Instance layouts cut from the block's GDS"""

from pathlib import Path

import klayout.db as db
import pytest

from dintrel import params
from dintrel.layout import split

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
BLOCK = params.load(ROOT / "blocks" / "delay_bias.toml")
INSTANCES = [instance.name for instance in BLOCK.instances]


def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def block():
    return read(GDS / f"{BLOCK.name}.gds")


# Shapes and labels of a cell with its subcells, flat, layer by layer
def contents(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not shapes.is_empty() or labels:
            found[(info.layer, info.datatype)] = (shapes, labels)
    return found


def differences(own, placed):
    found = []
    for layer in sorted(set(own) | set(placed)):
        own_shapes, own_labels = own.get(layer, (db.Region(), []))
        placed_shapes, placed_labels = placed.get(layer, (db.Region(), []))
        extra = (own_shapes ^ placed_shapes).area()
        if extra:
            found.append(f"{layer[0]}/{layer[1]}: {extra / 1e6:.3f} um2 differ "
                         f"({own_shapes.area() / 1e6:.3f} against {placed_shapes.area() / 1e6:.3f})")
        if own_labels != placed_labels:
            found.append(f"{layer[0]}/{layer[1]}: labels differ")
    return found


def test_block_places_every_instance_once(block):
    placed = sorted(instance.cell.name for instance in block.top_cell().each_inst())
    assert placed == sorted(INSTANCES)


@pytest.mark.parametrize("name", INSTANCES)
def test_instance_file_holds_what_the_block_holds(block, name):
    print(f"comparing build/gds/{name}.gds with its copy in the block")
    own = read(GDS / f"{name}.gds")
    assert own.top_cell().name == name
    assert own.dbu == block.dbu

    # Each cell of the instance's tree against the cell of that name in the block
    failures = []
    for cell in own.each_cell():
        placed = block.cell(cell.name)
        if placed is None:
            failures.append(f"{cell.name}: not in the block")
            continue
        failures += [f"{cell.name} {line}" for line in differences(contents(own, cell), contents(block, placed))]
    assert not failures, "\n".join(failures)


# A top cell over two instances, one holding a device cell, each with one box on met1
def small_block(path, tops=1):
    layout = db.Layout()
    met1 = layout.layer(68, 20)
    device = layout.create_cell("device")
    device.shapes(met1).insert(db.Box(0, 0, 100, 100))
    for index in range(tops):
        top = layout.create_cell(f"block{index}" if index else "block")
        top.shapes(met1).insert(db.Box(-500, -500, 5000, 5000))
        for offset, name in ((0, "block_a"), (2000, "block_b")):
            cell = layout.cell(name) or layout.create_cell(name)
            if cell.is_empty():
                cell.shapes(met1).insert(db.Box(0, 0, 1000, 200))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset, 0)))
    layout.cell("block_a").insert(db.CellInstArray(device.cell_index(), db.Trans(300, 300)))
    layout.write(str(path))
    return path


def test_split_writes_each_instance_with_its_cells_alone(tmp_path):
    written = split.write_instances(small_block(tmp_path / "block.gds"), ["block_a", "block_b"], tmp_path)
    assert written == [tmp_path / "block_a.gds", tmp_path / "block_b.gds"]
    first, second = read(written[0]), read(written[1])
    assert sorted(cell.name for cell in first.each_cell()) == ["block_a", "device"]
    assert [cell.name for cell in second.each_cell()] == ["block_b"]
    assert first.top_cell().dbbox().to_s() == "(0,0;1,0.4)"


@pytest.mark.parametrize("case, match", [("missing", "no layout at"), ("garbled", "cannot read"),
                                         ("two tops", "2 top cells"), ("unplaced", "places no cell block_c")])
def test_split_refuses_a_bad_block(tmp_path, case, match):
    path = tmp_path / "block.gds"
    names = ["block_a", "block_c"] if case == "unplaced" else ["block_a"]
    if case == "garbled":
        path.write_bytes(bytes(range(256)) * 4)
    elif case != "missing":
        small_block(path, tops=2 if case == "two tops" else 1)
    with pytest.raises(split.SplitError, match=match):
        split.write_instances(path, names, tmp_path)
