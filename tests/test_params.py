"""Parameter file tests"""

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from dintrel import cli, kit, params
from dintrel.primitives import MODULES, mirror

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases")
BLOCK = Path("blocks/mirror_n4.toml")
# DINTREL_HDL21_PYTHON points the tests at another Hdl21 venv interpreter.
HDL21_PYTHON = Path(os.environ.get("DINTREL_HDL21_PYTHON", ROOT / "build" / "venv-hdl21" / "bin" / "python"))

# Rules checked when the file is read
LOAD_FAULTS = [
    ("mirror_unknown_key", "mirror.fingers", "unknown key"),
    ("mirror_no_stack", "mirror.stack", "missing key"),
    ("mirror_unknown_section", "bias", "unknown key"),
    ("mirror_dummies_text", "mirror.dummies", "must be an integer"),
    ("mirror_cascode_integer", "mirror.cascode", "must be true or false"),
    ("mirror_w_flag", "mirror.unit.w", "must be a number"),
    ("mirror_l_short", "mirror.unit.l", "minimum length"),
    ("mirror_w_narrow", "mirror.unit.w", "minimum width"),
    ("mirror_w_off_grid", "mirror.unit.w", "grid"),
    ("mirror_ring_narrow", "ring.width", "minimum tap width"),
    ("mirror_garbled", "-", "not valid TOML"),
    ("mirror_absent", "-", "cannot be read"),
    ("mirror_ring_far", "ring.space", "thick-oxide"),
    ("mirror_pattern_unknown", "mirror.pattern", "is not one of centroid, linear"),
    ("mirror_separate_text", "mirror.separate_sources", "must be true or false"),
    ("bwarray_unknown_key", "binary_array.fingers", "unknown key"),
    ("bwarray_bits_text", "binary_array.bits", "must be a list"),
    ("resarray_width_unknown", "resistor_array.width", "is not one of 0p35, 0p69, 1p41, 2p85"),
    ("resarray_l_short", "resistor_array.unit_l", "shortest resistor body"),
    ("resarray_l_off_grid", "resistor_array.unit_l", "grid"),
    ("resarray_l_text", "resistor_array.unit_l", "must be a number"),
    ("resarray_units_zero", "resistor_array.units", "below the least allowed value 1"),
    ("resarray_units_text", "resistor_array.units", "must be an integer"),
    ("resarray_connection_unknown", "resistor_array.connection", "is not one of series, parallel"),
    ("resarray_dummies_zero", "resistor_array.dummies", "below the least allowed value 1"),
    ("resarray_taps_list", "resistor_array.taps", "must be a table"),
    ("resarray_tap_lower_case", "resistor_array.taps.mid", "port name in capitals"),
    ("resarray_tap_zero", "resistor_array.taps.MID", "below the least allowed value 1"),
    ("resarray_unknown_key", "resistor_array.pitch", "unknown key"),
    ("resarray_no_taps", "resistor_array.taps", "missing key"),
    ("resarray_ring_narrow", "ring.width", "minimum tap width"),
    ("resarray_garbled", "-", "not valid TOML"),
    ("resarray_absent", "-", "cannot be read"),
]

# Rules that live in the primitive
CHECK_FAULTS = [
    ("mirror_pmos_ptap_ring", "ring.kind", "needs a nwell ring"),
    ("mirror_l_long", "mirror.unit.l", "longest model bin"),
    ("mirror_w_odd_grid", "mirror.unit.w", "multiple of 10 nm"),
    ("mirror_single_units_centroid", "mirror.ratio", "3 branches have an odd unit count"),
    ("bwarray_base_odd", "binary_array.base_units", "37 is odd"),
    ("bwarray_input_odd", "binary_array.input_units", "25 is odd"),
    ("bwarray_two_odd_bits", "binary_array.bits", "2 bits have an odd unit count"),
    ("bwarray_rows_uneven", "binary_array.rows", "91 units do not fill 6 rows"),
    ("bwarray_l_short_for_tracks", "binary_array.unit.l", "no room for 7 drain tracks"),
    ("bwarray_switch_long", "binary_array.switch.l", "longest model bin"),
    ("bwarray_switch_w_grid", "binary_array.switch.w", "multiple of 10 nm"),
    ("bwarray_pmos_ptap_ring", "ring.kind", "needs a nwell ring"),
    ("resarray_nwell_ring", "ring.kind", "needs a ptap ring"),
    ("resarray_ring_close", "ring.space", "poly.9"),
    ("resarray_l_odd_grid", "resistor_array.unit_l", "multiple of 10 nm"),
    ("resarray_tap_past_last", "resistor_array.taps.MID", "not between 1 and 7"),
    ("resarray_tap_twice", "resistor_array.taps.HALF", "that MID already taps"),
    ("resarray_tap_on_port", "resistor_array.taps.B", "another net"),
    ("resarray_tap_on_link", "resistor_array.taps.LINK2", "another net"),
    ("resarray_parallel_taps", "resistor_array.taps", "no links to tap"),
]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    return CASES / f"{name}.toml"


def assert_names(error, path, key, word):
    text = str(error)
    print(text)
    assert (error.path, error.key) == (str(path), key)
    assert text.startswith(f"{path}: {key}: ")
    assert word in error.rule


def raw(name):
    return tomllib.loads(case(name).read_text())


def test_block_loads():
    block = params.load(BLOCK)
    mirror.check(block)
    assert block.name == "mirror_n4"
    assert block.primitive == "mirror"
    assert block["mirror"]["unit"] == {"w": 5.0, "l": 10.0, "nf": 1}


def test_cases_sit_one_step_below_the_kit():
    step = kit.GRID_NM / 1000
    assert raw("mirror_l_short")["mirror"]["unit"]["l"] == pytest.approx(kit.MIN_L - step)
    assert raw("mirror_w_narrow")["mirror"]["unit"]["w"] == pytest.approx(kit.MIN_W - step)
    assert raw("mirror_ring_narrow")["ring"]["width"] == pytest.approx(kit.MIN_TAP_WIDTH - step)
    assert raw("mirror_l_long")["mirror"]["unit"]["l"] > kit.MAX_L
    assert raw("mirror_ring_far")["ring"]["space"] == pytest.approx(kit.MAX_RING_SPACE + step)


@pytest.mark.parametrize("name, key, word", LOAD_FAULTS)
def test_load_rejects(name, key, word):
    path = case(name)
    if name.endswith("_absent"):
        assert not path.exists()
    with pytest.raises(params.ParamError) as caught:
        params.load(path)
    assert_names(caught.value, path, key, word)


@pytest.mark.parametrize("name, key, word", CHECK_FAULTS)
def test_check_rejects(name, key, word):
    path = case(name)
    block = params.load(path)
    with pytest.raises(params.ParamError) as caught:
        MODULES[block.primitive].check(block)
    assert_names(caught.value, path, key, word)


@pytest.mark.parametrize("name, w, l", [("mirror_minimum_size", 0.42, 0.5), ("mirror_l_longest", 5.0, 20.0)])
def test_limits_load(name, w, l):
    block = params.load(case(name))
    mirror.check(block)
    assert block["mirror"]["unit"] == {"w": w, "l": l, "nf": 1}


def test_linear_pattern_takes_single_units():
    block = params.load(case("mirror_single_units_linear"))
    mirror.check(block)
    assert block["mirror"]["pattern"] == "linear"


def run_views(paths, out):
    arguments = ["views", *map(str, paths), "--out", str(out), "--hdl21-python", str(HDL21_PYTHON)]
    return cli.main(arguments)


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_cli_writes_good_block(tmp_path):
    out = tmp_path / "views"
    assert run_views([BLOCK], out) == 0
    assert sorted(snapshot(out)) == [Path("mirror_n4", name) for name in
                                     ("mirror_n4.spice", "mirror_n4.tcl", "netlist-report.md")]
    assert not list(tmp_path.glob(".views-*"))


def test_cli_rejects_bad_block(tmp_path, capsys):
    out = tmp_path / "views"
    bad = case("mirror_l_short")
    assert run_views([bad], out) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"error: {bad}: mirror.unit.l: " in error
    assert "minimum length" in error
    assert not out.exists() or not list(out.iterdir())
    assert not list(tmp_path.glob(".views-*"))


@pytest.mark.parametrize("name, key", [("mirror_l_short", "mirror.unit.l"), ("mirror_pmos_ptap_ring", "ring.kind")])
def test_cli_writes_nothing_when_later_block_fails(tmp_path, capsys, name, key):
    out = tmp_path / "views"
    bad = case(name)
    assert run_views([BLOCK, bad], out) == 2
    assert f"error: {bad}: {key}: " in capsys.readouterr().err
    assert not (out / "mirror_n4").exists()
    assert not list(out.iterdir())
    assert not list(tmp_path.glob(".views-*"))


def test_cli_keeps_old_view_when_later_block_fails(tmp_path, capsys):
    out = tmp_path / "views"
    old = out / "mirror_n4"
    old.mkdir(parents=True)

    # Leave an old view in the output folder
    (old / "mirror_n4.spice").write_text("* old netlist\n")
    (old / "mirror_n4.tcl").write_text("# old layout script\n")
    (old / "netlist-report.md").write_text("old report\n")
    before = snapshot(out)

    # Rebuild it next to a block that fails
    bad = case("mirror_pmos_ptap_ring")
    assert run_views([BLOCK, bad], out) == 2
    assert f"error: {bad}: ring.kind: " in capsys.readouterr().err
    assert snapshot(out) == before
    assert not list(tmp_path.glob(".views-*"))


def test_cli_rejects_block_named_twice(tmp_path, capsys):
    out = tmp_path / "views"
    twin = tmp_path / "twin" / "mirror_n4.toml"
    twin.parent.mkdir()
    twin.write_bytes(BLOCK.read_bytes())
    assert run_views([BLOCK, twin], out) == 2
    assert "names the block mirror_n4 a second time" in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())
    assert not list(tmp_path.glob(".views-*"))


# Layouts whose scripts have not changed are kept
def test_unchanged_layout_is_kept(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "blocks").mkdir()
    shutil.copy(ROOT / "blocks" / "mirror_n4.toml", tmp_path / "blocks")
    assert cli.main(["views", "blocks/mirror_n4.toml", "--out", "views"]) == 0
    assert cli.main(["gds", "mirror_n4", "--views", "views"]) == 0
    lef = tmp_path / "views" / "mirror_n4" / "mirror_n4.lef"
    first = lef.read_text()
    capsys.readouterr()

    # A second run keeps the GDS, and puts back a LEF that a fresh views run removed
    assert cli.main(["views", "blocks/mirror_n4.toml", "--out", "views"]) == 0
    assert not lef.exists()
    assert cli.main(["gds", "mirror_n4", "--views", "views"]) == 0
    assert "unchanged" in capsys.readouterr().out
    assert lef.read_text() == first

    # A changed script goes through Magic again
    script = tmp_path / "views" / "mirror_n4" / "mirror_n4.tcl"
    script.write_text(script.read_text() + "\n")
    assert cli.main(["gds", "mirror_n4", "--views", "views"]) == 0
    assert "unchanged" not in capsys.readouterr().out
