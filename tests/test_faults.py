"""Planted geometry faults"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dintrel import params

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "blocks").glob("*.toml"))
# The two block faults go into delay_bias alone and the primitives keep their own two. The LSB swap moves the LSB
# of every binary array, the block's trim array and pair-trim legs included.
FAULTS = [("pair_unit_off_centroid", "centroid", "guard ring", ["delay_bias_sink_pair"], "40.0 nm (SM1 and SM2"),
          ("guard_ring_deleted", "guard ring", "centroid", ["delay_bias"], "0.0 nm (SM1 and SM2"),
          ("ccpair_unit_off_centroid", "centroid", "guard ring", ["ccpair_n"], "20.0 nm (DA and DB"),
          ("mirror_ring_deleted", "guard ring", "centroid", ["mirror_n4"], "0.0 nm (IN and OUT"),
          ("cascode_mirror_off_centroid", "centroid", "guard ring", ["mirror_pcas"], None),
          ("array_lsb_off_centroid", "centroid", "guard ring",
           ["bwarray_p5", "delay_bias_trim", "delay_bias_leg1", "delay_bias_leg2"], None)]
WHOLE_BLOCK = "geometry: delay_bias: extracting build/gds/delay_bias.gds whole"
# Both core mirrors of the block are drawn to match, the NMOS pair with its three branches on one centroid
MIRRORS = [cell for cell in CELLS if cell.startswith("mirror_")] + ["delay_bias_core_nmos", "delay_bias_core_pmos"]


def copy_project(target):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    (target / "build").mkdir()
    (target / "build" / "venv-hdl21").symlink_to(ROOT / "build" / "venv-hdl21")


def run(command, folder):
    result = subprocess.run([sys.executable, "-m", *command], cwd=folder, capture_output=True, text=True)
    print(result.stdout)
    return result


def plant(fault, folder):
    print(f"planting {fault} in a copy")
    copy_project(folder)
    patch = subprocess.run(["patch", "-p1", "-i", f"tests/faults/{fault}.patch"], cwd=folder,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    # Start from the product's layouts, so that only the cells whose scripts the patch changes go through Magic
    shutil.copytree(ROOT / "build" / "gds", folder / "build" / "gds")

    # Rebuild the views and layouts in the copy, then run the check
    assert run(["dintrel.cli", "views", "--out", "views", *[f"blocks/{cell}.toml" for cell in CELLS]],
               folder).returncode == 0
    built = run(["dintrel.cli", "gds", "--views", "views", *CELLS], folder)
    assert built.returncode == 0

    # Check the cells that Magic drew again; the others are the product's, which make check-geometry passes
    drawn = [cell for cell in CELLS if f"-> build/gds/{cell}.gds" in built.stdout]
    print(f"drawn again: {' '.join(drawn)}")
    assert drawn
    result = run(["dintrel.geometry", *drawn], folder)
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    return result, failures


@pytest.mark.parametrize("fault, word, other, cells, offset", FAULTS)
def test_fault_gives_one_failure_from_its_sub_check(tmp_path, fault, word, other, cells, offset):
    result, failures = plant(fault, tmp_path)
    assert result.returncode == 1
    assert [line.split(":")[0] for line in failures] == [f"FAIL {cell}" for cell in cells]
    assert all(word in line and other not in line for line in failures)
    for line in result.stdout.splitlines():
        if not line.startswith("FAIL"):
            assert word not in line and other not in line
            assert not line.endswith("not checked")

    # Read the planted cell's largest side offset, and see the block checked whole
    if offset:
        cell = "delay_bias_sink_pair" if cells[0].startswith("delay_bias") else cells[0]
        summary = next(line for line in result.stdout.splitlines()
                       if line.startswith(f"geometry: {cell}: ") and "groups found" in line)
        assert f"largest side offset {offset}" in summary
    if cells[0].startswith("delay_bias"):
        assert WHOLE_BLOCK in result.stdout


def test_sorted_mirror_rows_fail_every_mirror(tmp_path):
    result, failures = plant("mirror_rows_sorted", tmp_path)
    assert result.returncode == 1
    assert sorted(line.split(":")[0] for line in failures) == sorted(f"FAIL {cell}" for cell in MIRRORS)
    assert all("centroid" in line and "guard ring" not in line for line in failures)


@pytest.mark.parametrize("fault, instance, key, before, after", [
    ("trim_msb_half", "trim", "bits", [1, 2, 4, 8, 16], [1, 2, 4, 8, 8]),
    ("beta_resistor_half", "beta_resistor", "units", 12, 6),
    ("pair_trim_bits_wrong", "leg1", "bits", [1, 2, 4, 8], [1, 2, 8, 8]),
    ("pair_trim_bits_wrong", "leg2", "bits", [1, 2, 4, 8], [1, 2, 8, 8]),
])
def test_block_fault_changes_one_parameter(tmp_path, fault, instance, key, before, after):
    print(f"planting {fault} in a copy of blocks/")
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    block = params.load(ROOT / "blocks" / "delay_bias.toml")[instance]
    planted = params.load(tmp_path / "blocks" / "delay_bias.toml")[instance]
    assert block[block.primitive][key] == before
    assert planted[planted.primitive][key] == after


def test_discharge_via_open_drops_one_via_of_side_a(tmp_path):
    print("planting discharge_via_open in a copy and writing the block's views")
    copy_project(tmp_path)
    patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/discharge_via_open.patch"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    assert run(["dintrel.cli", "views", "--out", "views", "blocks/delay_bias.toml"], tmp_path).returncode == 0

    # Compare the sink pair's lines with the product's: one via1 less, the other cells the same
    def cell(folder, name):
        text = (folder / "views" / "delay_bias" / "delay_bias.tcl").read_text()
        start = text.index(f"\nload {name}\n")
        return text[start:text.index("\nload ", start + 1)].splitlines()
    product, planted = cell(ROOT, "delay_bias_sink_pair"), cell(tmp_path, "delay_bias_sink_pair")
    lost = [line for line in product if line not in planted]
    assert len(lost) == 1 and lost[0].startswith("rect via1") and len(product) - len(planted) == 1
    for other in ("delay_bias_trim", "delay_bias_leg1", "delay_bias_unit1_n"):
        assert cell(ROOT, other) == cell(tmp_path, other)
    print(f"lost {lost[0]}")
