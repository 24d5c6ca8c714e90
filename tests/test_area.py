"""Area table of a block's GDS"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dintrel import area
from dintrel.area import AreaError

ROOT = Path(__file__).resolve().parents[1]
MAKER = ROOT / "tests" / "cases" / "area" / "make_gds.py"


def load_maker():
    spec = importlib.util.spec_from_file_location("make_gds", MAKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Write the hand-made layouts once per run, outside the worktree, since GDS is not committed
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return load_maker().write_all(tmp_path_factory.mktemp("area"))


def um(box, dbu=0.001):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def by_name(areas):
    return {placement.name: placement for placement in areas.placements}


def test_two_instances_one_mirrored(cases):
    print("measuring two_instances.gds")
    areas = area.measure(cases / "two_instances.gds")
    placed = by_name(areas)
    assert list(placed) == ["left", "right"]

    # Place the right cell's 6 x 3 box at (1, 2) to (7, 5), mirrored about x and moved by (20, 10)
    assert um(placed["right"].box) == pytest.approx((21, 5, 27, 8))
    assert placed["right"].orientation == "m0"
    assert um(placed["left"].box) == pytest.approx((0, 0, 10, 4))
    assert placed["left"].orientation == "r0"

    # Compare with the hand sums, the top route setting the block box to (-2, -3) to (30, 8)
    assert um(areas.box) == pytest.approx((-2, -3, 30, 8))
    assert areas.block == pytest.approx(32 * 11)
    assert areas.instances == pytest.approx(10 * 4 + 6 * 3)
    assert areas.routing == pytest.approx(32 * 11 - (10 * 4 + 6 * 3))


def test_overlap_counts_the_union_for_routing(cases):
    print("measuring overlap.gds")
    areas = area.measure(cases / "overlap.gds")
    assert um(by_name(areas)["b"].box) == pytest.approx((6, 6, 16, 14))
    assert areas.block == pytest.approx(16 * 14)
    assert areas.instances == pytest.approx(10 * 10 + 10 * 8)

    # Take the 4 x 4 um overlap once
    assert areas.routing == pytest.approx(16 * 14 - (10 * 10 + 10 * 8 - 4 * 4))


def test_one_instance_is_enough(cases):
    print("measuring one_instance.gds")
    areas = area.measure(cases / "one_instance.gds")
    assert [placement.name for placement in areas.placements] == ["only"]
    assert areas.block == pytest.approx(8 * 6)
    assert areas.routing == pytest.approx(8 * 6 - 5 * 5)


def test_array_members_are_listed_each(cases):
    print("measuring row_array.gds")
    areas = area.measure(cases / "row_array.gds")
    assert [placement.name for placement in areas.placements] == ["unit[0]", "unit[1]", "unit[2]"]
    assert um(areas.placements[2].box) == pytest.approx((10, 0, 12, 3))
    assert areas.routing == pytest.approx(12 * 3 - 3 * 2 * 3)


def test_table_rows(cases, capsys):
    print("printing the table of two_instances.gds")
    capsys.readouterr()
    assert area.main([str(cases / "two_instances.gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| instance | orientation |")
    assert lines[2] == "| block pair | | (-2.000, -3.000) to (30.000, 8.000) | 32.000 x 11.000 | 352.00 |"
    assert lines[4] == "| right | m0 | (21.000, 5.000) to (27.000, 8.000) | 6.000 x 3.000 | 18.00 |"
    assert lines[-2] == "| sum of 2 instances | | | | 58.00 |"
    assert lines[-1] == "| routing, the block less the union of the instances | | | | 294.00 |"


@pytest.mark.parametrize("name, message", [
    ("missing.gds", "no such GDS file"),
    ("garbled.gds", "not a GDSII stream"),
    ("empty.gds", "not a GDSII stream"),
    ("truncated.gds", "unreadable GDS"),
    ("no_instances.gds", "holds no subcell instances"),
    ("two_tops.gds", "expected one top cell, found 2"),
])
def test_bad_input_fails(cases, capsys, name, message):
    print(f"expecting {name} to fail")
    with pytest.raises(AreaError, match=message):
        area.measure(cases / name)
    capsys.readouterr()
    assert area.main([str(cases / name)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_command_exit_status(cases):
    print("running python -m dintrel.area on a good and a garbled file")
    for name, status in (("overlap.gds", 0), ("garbled.gds", 1)):
        run = subprocess.run([sys.executable, "-m", "dintrel.area", str(cases / name)],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert run.returncode == status, run.stderr
