"""Layout of the mirror test cell"""

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "mirror_n4.gds"
HVI, DIFF, TAP, MET3 = (75, 20), (65, 20), (65, 44), (70, 20)


@pytest.fixture(scope="module")
def layout():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make first")
    loaded = db.Layout()
    loaded.read(str(GDS))
    return loaded


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def test_one_thick_oxide_region_holds_devices_and_ring(layout):
    print("checking thick oxide of mirror_n4")
    oxide = region(layout, HVI)
    assert oxide.count() == 1
    assert (region(layout, DIFF) - oxide).is_empty()
    assert (region(layout, TAP) - oxide).is_empty()


def test_row_holds_seven_units(layout):
    assert region(layout, DIFF).count() == 7


def test_ports_are_labelled_on_met3(layout):
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != MET3[0]:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert {"IN", "OUT", "VSS"} <= labels
