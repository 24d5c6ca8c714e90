"""Picture of a layout drawn by KLayout"""

import importlib.util
import struct
from pathlib import Path

import pytest

from dintrel import picture
from dintrel.area import AreaError

MAKER = Path(__file__).resolve().parent / "cases" / "area" / "make_gds.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_gds", MAKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write_all(tmp_path_factory.mktemp("picture"))


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_two_runs_write_the_same_file(cases, tmp_path):
    print("drawing two_instances.gds twice")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    picture.render(cases / "two_instances.gds", first)
    picture.render(cases / "two_instances.gds", second)
    assert first.read_bytes() == second.read_bytes()

    # Keep the block's 32 x 11 um aspect at the fixed width
    assert png_size(first) == (1600, 550)


@pytest.mark.parametrize("name", ["garbled.gds", "missing.gds", "two_tops.gds"])
def test_bad_input_fails(cases, tmp_path, name):
    print(f"expecting {name} to fail")
    with pytest.raises(AreaError):
        picture.render(cases / name, tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()
