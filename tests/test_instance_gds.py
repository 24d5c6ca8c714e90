"""Instance layouts of delay_bias"""

from pathlib import Path

import klayout.db as db
import pytest

from dintrel import params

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
