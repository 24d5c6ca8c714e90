"""Geometric check of rings and pairs"""

import importlib.util
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dintrel import geometry, params
from dintrel.geometry import GeometryError

CASES = Path(__file__).resolve().parent / "cases" / "geometry"
MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}


# Draw a case with the writer of the placed-block cases, which draws gates, rings and wells alike
def make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", PLACED / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    make_cases().draw(layout, layout.create_cell(path.stem), case)
    layout.write(str(path))


def device_line(gate):
    nets = {gate[key]: gate[key] for key in ("gate", "source", "drain")}
    return make_cases().device_line(gate, nets, db.Trans(), False)


def port_lines(case):
    # Label every named net as a port, and leave the a_ nets inner, as Magic names them
    nets = sorted({gate[key] for gate in case.get("gates", []) for key in ("source", "drain", "gate")})
    named = [net for net in nets if not net.startswith("a_")]
    return [f'port "{net}" {index} 0 0 1 1 m3' for index, net in enumerate(named, 1)]


def extraction_text(case):
    lines = ["timestamp 0", "version 8.3", "tech sky130A", "style ngspice()", "scale 1000 1 500000"]
    lines += port_lines(case)
    lines += [device_line(gate) for gate in case.get("gates", [])]
    return "\n".join(lines) + "\n"


def load(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def build(name, tmp_path):
    case = load(name)
    gds, extraction = tmp_path / f"{name}.gds", tmp_path / f"{name}.ext"
    write_gds(case, gds)
    extraction.write_text(extraction_text(case))
    return gds, extraction


def check(name, tmp_path, matched=True, unit=None, joined=()):
    gds, extraction = build(name, tmp_path)
    summary, failures = geometry.check_cell(name, gds, extraction, matched, unit, joined)
    print(summary)
    for line in failures:
        print(line)

    # Keep failure words out of the summary
    assert "centroid" not in summary
    assert "guard ring" not in summary
    return summary, failures


def test_centred_pair_in_closed_ring_passes(tmp_path):
    print("checking a centred ABBA/BAAB pair in a closed p-tap ring")
    summary, failures = check("pair_centred", tmp_path)
    assert failures == []
    assert "groups found: 1" in summary
    assert "0.0 nm" in summary


def test_pair_four_nm_off_passes(tmp_path):
    print("checking a pair with one A gate moved 16 nm, 4 nm between centroids")
    summary, failures = check("pair_off_4nm", tmp_path)
    assert failures == []
    assert "4.0 nm" in summary


def test_pair_at_the_limit_passes(tmp_path):
    print("checking a pair with one A gate moved 20 nm, 5 nm between centroids")
    summary, failures = check("pair_off_5nm", tmp_path)
    assert failures == []
    assert "5.0 nm" in summary


def test_pair_six_nm_off_fails_on_centroid(tmp_path):
    print("checking a pair with one A gate moved 24 nm, 6 nm between centroids")
    summary, failures = check("pair_off_6nm", tmp_path)
    assert len(failures) == 1
    assert "centroid" in failures[0]
    assert "6.0 nm" in failures[0]
    assert "guard ring" not in failures[0]


def test_ring_with_gap_fails(tmp_path):
    print("checking the same pair in a closed ring, then in the ring cut once")
    _, failures = check("pair_centred", tmp_path)
    assert failures == []
    _, failures = check("ring_gap", tmp_path)
    assert len(failures) == 1
    assert "guard ring" in failures[0]
    assert "centroid" not in failures[0]


def test_nmos_in_ntap_ring_fails(tmp_path):
    print("checking an NMOS pair in an n-tap ring")
    _, failures = check("ring_wrong_kind", tmp_path)
    assert len(failures) == 1
    assert "guard ring" in failures[0]
    assert "centroid" not in failures[0]


def test_pmos_ring_in_own_well_passes(tmp_path):
    print("checking a PMOS pair with its n-tap ring in the same n-well")
    _, failures = check("pmos_ring_same_well", tmp_path)
    assert failures == []


def test_pmos_ring_in_separate_well_fails(tmp_path):
    print("checking a PMOS pair with its n-tap ring in a separate n-well")
    _, failures = check("pmos_ring_separate_well", tmp_path)
    assert len(failures) == 1
    assert "guard ring" in failures[0]
    assert "centroid" not in failures[0]


@pytest.mark.parametrize("name", ["two_pairs_8nm_first", "two_pairs_8nm_second"])
def test_worst_of_two_pairs_fails(tmp_path, name):
    print(f"checking two pairs 2 nm and 8 nm off in {name}")
    summary, failures = check(name, tmp_path)
    assert "groups found: 2" in summary
    assert "8.0 nm" in summary
    assert len(failures) == 1
    assert "centroid" in failures[0]
    assert "8.0 nm" in failures[0]
    source = "S2" if name.endswith("second") else "S1"
    assert f"(source {source})" in failures[0]


@pytest.mark.parametrize("name", ["two_pairs_3nm_first", "two_pairs_3nm_second"])
def test_two_pairs_within_limit_pass(tmp_path, name):
    print(f"checking two pairs 1 nm and 3 nm off in {name}")
    summary, failures = check(name, tmp_path)
    assert failures == []
    assert "groups found: 2" in summary
    assert "3.0 nm" in summary


def test_centroid_by_hand():
    print("checking centroid of two rectangles against a hand calculation")
    rectangles = [db.Polygon(db.Box(0, 0, 1000, 2000)), db.Polygon(db.Box(3000, 0, 4000, 1000))]

    # Weigh 500 and 3500 by areas of two and one square micrometres
    x, y = geometry.centroid(rectangles)
    assert x == pytest.approx(1500.0)
    assert y == pytest.approx(2500.0 / 3)


def test_missing_gds_raises(tmp_path):
    print("checking a missing layout")
    _, extraction = build("pair_centred", tmp_path)
    with pytest.raises(GeometryError):
        geometry.check_cell("pair_centred", tmp_path / "absent.gds", extraction)


def test_garbled_gds_raises(tmp_path):
    print("checking a layout file that is not GDS")
    gds, extraction = build("pair_centred", tmp_path)
    gds.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(GeometryError):
        geometry.check_cell("pair_centred", gds, extraction)


def test_missing_extraction_raises(tmp_path):
    print("checking a missing extraction")
    gds, _ = build("pair_centred", tmp_path)
    with pytest.raises(GeometryError):
        geometry.check_cell("pair_centred", gds, tmp_path / "absent.ext")


def test_short_device_line_raises(tmp_path):
    print("checking an extraction whose device line is cut short")
    gds, extraction = build("pair_centred", tmp_path)
    lines = extraction.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("device "))

    # Cut the line after the source terminal
    lines[index] = lines[index][:lines[index].index('"DA"')].rstrip()
    extraction.write_text("\n".join(lines) + "\n")
    with pytest.raises(GeometryError):
        geometry.check_cell("pair_centred", gds, extraction)


def test_device_off_every_gate_raises(tmp_path):
    print("checking an extracted device that lies on no gate")
    gds, extraction = build("pair_centred", tmp_path)
    stray = {"box": [1000, 1500, 2000, 2500], "kind": "n", "source": "S", "drain": "DA", "gate": "GA"}
    extraction.write_text(extraction.read_text() + device_line(stray) + "\n")
    with pytest.raises(GeometryError):
        geometry.check_cell("pair_centred", gds, extraction)


def test_expected_pair_missing_fails(tmp_path):
    print("checking a cell expected to hold a pair but holding one gate")
    summary, failures = check("single_gate", tmp_path)
    assert "groups found: 0" in summary
    assert len(failures) == 1
    assert "no group" in failures[0]


def test_symmetric_mirror_without_group_fails(tmp_path):
    print("checking an ABBA mirror whose sides sit on sources of their own")
    summary, failures = check("mirror_no_group", tmp_path)
    assert "groups found: 0" in summary
    assert len(failures) == 1
    assert "no group" in failures[0] and "centroid" in failures[0]
    assert "guard ring" not in failures[0]


@pytest.mark.parametrize("name, offset", [("cascode_pair_4nm", "4.0"), ("stacked_pair_centred", "0.0"),
                                          ("mirrored_units_centred", "0.0")])
def test_chained_and_mirrored_sides_within_limit_pass(tmp_path, name, offset):
    print(f"checking {name}")
    summary, failures = check(name, tmp_path)
    assert failures == []
    assert "groups found: 1" in summary
    assert f"largest side offset {offset} nm (DA and DB on S)" in summary


@pytest.mark.parametrize("name", ["cascode_pair_6nm", "stacked_pair_upper_6nm", "mirrored_units_6nm"])
def test_chained_and_mirrored_sides_six_nm_off_fail(tmp_path, name):
    print(f"checking {name}")
    summary, failures = check(name, tmp_path)
    assert len(failures) == 1
    assert "centroid" in failures[0] and "6.0 nm" in failures[0]
    assert "side on DA" in failures[0] and "side on DB" in failures[0]


@pytest.mark.parametrize("name", ["cascode_pair_4nm", "stacked_pair_centred", "stacked_pair_dummy_stack"])
def test_chains_hold_every_device_of_a_side(tmp_path, name):
    print(f"following the chains of {name}")
    gds, extraction = build(name, tmp_path)
    devices, ports = geometry.read_extraction(extraction)
    groups = geometry.chains(devices, ports)
    assert [(source, sorted(sides)) for source, sides in groups] == [("S", ["DA", "DB"])]
    assert [len(groups[0][1][side]) for side in ("DA", "DB")] == [4, 4]


def test_cascode_without_ports_finds_no_group(tmp_path):
    print("checking that an unlabelled drain is followed as an inner net and gives no group")
    gds, extraction = build("cascode_pair_4nm", tmp_path)
    lines = [line for line in extraction.read_text().splitlines() if not line.startswith("port ")]
    extraction.write_text("\n".join(lines) + "\n")
    summary, failures = geometry.check_cell("cascode_pair_4nm", gds, extraction)
    assert "groups found: 0" in summary
    assert len(failures) == 1 and "no group" in failures[0]


@pytest.mark.parametrize("name, first, second", [("three_sides_first_worst", "DA", "DB"),
                                                 ("three_sides_last_worst", "DB", "DC")])
def test_worst_of_three_sides_is_reported(tmp_path, name, first, second):
    print(f"checking three sides 6, 4 and 2 nm apart in {name}")
    summary, failures = check(name, tmp_path)
    assert f"largest side offset 6.0 nm ({first} and {second} on S)" in summary
    assert len(failures) == 1
    assert f"side on {first} lies 6.0 nm from that of the side on {second}" in failures[0]


def test_linear_row_is_reported_not_held(tmp_path):
    print("checking three single units in a linear row, not matched by design")
    summary, failures = check("three_sides_linear", tmp_path, matched=False)
    assert failures == []
    assert "not matched by design" in summary
    assert "largest side offset 4000.0 nm (DA and DC on S)" in summary


def test_parse_device_keeps_quoted_names_with_equals():
    line = 'device msubckt nfet 10 20 11 21 l=100 w=200 "VSS" "G" 200 0 "S" 100 0 "a=b" 100 0'
    device = geometry.parse_device(line, 5.0)
    print(device.terminals)
    assert device.terminals == ["S", "a=b"]
    assert device.gate == "G"
    assert device.point == (52.5, 102.5)


@pytest.mark.parametrize("cell", ["mirror_n4", "delay_bias"])
def test_main_fails_on_a_cell_without_layout(cell, tmp_path, capsys, monkeypatch):
    print(f"running the check on {cell} with no layout at hand")
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    status = geometry.main(["--gds", str(tmp_path), "--work", str(tmp_path / "work"), cell])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert f"FAIL {cell}: no layout at {tmp_path / f'{cell}.gds'}" in output


def test_garbled_port_line_raises(tmp_path):
    print("checking an extraction whose port line holds no name")
    gds, extraction = build("cascode_pair_4nm", tmp_path)
    lines = extraction.read_text().splitlines()
    lines.insert(5, "port")
    extraction.write_text("\n".join(lines) + "\n")
    with pytest.raises(GeometryError):
        geometry.check_cell("cascode_pair_4nm", gds, extraction)


ARRAY_UNIT = (MODEL["n"], 1000, 1000)


def test_array_units_pass_with_switches_left_out(tmp_path):
    print("checking an array whose one-unit side ends on a switch, holding the units only")
    summary, failures = check("array_switches", tmp_path, unit=ARRAY_UNIT)
    assert failures == []
    assert "groups found: 1" in summary
    assert "0.0 nm" in summary


def test_array_fails_when_switches_are_held_as_units(tmp_path):
    print("checking the same array with every device held")
    _, failures = check("array_switches", tmp_path)
    assert len(failures) == 1
    assert "centroid" in failures[0]


def test_array_unit_of_no_device_fails(tmp_path):
    print("checking the array against a unit size that no gate has")
    with pytest.raises(GeometryError, match="holds no"):
        check("array_switches", tmp_path, unit=(MODEL["n"], 1000, 995))


def test_resistor_array_has_nothing_to_hold(tmp_path, capsys):
    print("running the check on resarray_x8 with no layout at hand")
    status = geometry.main(["resarray_x8", "--gds", str(tmp_path), "--work", str(tmp_path / "work"),
                            "--blocks", str(Path(__file__).resolve().parents[1] / "blocks")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "resarray_x8: a resistor array has no MOS gate, so there is nothing to hold" in output
    assert "FAIL" not in output


def test_separate_sources_joined_form_one_group(tmp_path):
    print("checking a pair with a source net a side, the two sources joined")
    summary, failures = check("separate_sources", tmp_path, joined=("SA", "SB"))
    assert failures == []
    assert "groups found: 1" in summary
    assert "on SA+SB" in summary


def test_separate_sources_joined_six_nm_off_fails(tmp_path):
    print("checking the same pair with one A gate moved 12 nm")
    _, failures = check("separate_sources_6nm", tmp_path, joined=("SA", "SB"))
    assert len(failures) == 1
    assert "centroid" in failures[0]
    assert "6.0 nm" in failures[0]


def test_separate_sources_not_joined_give_no_group(tmp_path):
    print("checking the same pair with its sources left apart")
    summary, failures = check("separate_sources", tmp_path)
    assert "groups found: 0" in summary
    assert len(failures) == 1
    assert "no group" in failures[0]


def test_separate_source_missing_from_ports_fails(tmp_path):
    print("checking the pair against a source port that the extraction lacks")
    with pytest.raises(GeometryError, match="no port SC"):
        check("separate_sources", tmp_path, joined=("SA", "SC"))


def test_three_separate_sources_joined_form_one_group(tmp_path):
    print("checking three branches of 2, 8 and 2 gates, a source net each, the sources joined")
    summary, failures = check("separate_sources_three", tmp_path, joined=("SA", "SB", "SC"))
    assert failures == []
    assert "groups found: 1" in summary
    assert "on SA+SB+SC" in summary


def test_three_separate_sources_middle_side_six_nm_off_fails(tmp_path):
    print("checking the same three branches with the 8-gate side on its own source 6 nm off")
    _, failures = check("separate_sources_three_6nm", tmp_path, joined=("SA", "SB", "SC"))
    assert len(failures) == 1
    assert "centroid" in failures[0] and "DB" in failures[0]
    assert "6.0 nm" in failures[0]


PLACED = Path(__file__).resolve().parent / "cases" / "geometry_block"
BLOCK_WORDS = ("centroid", "guard ring")


def check_placed(name, tmp_path):
    gds = make_cases().build(PLACED / f"{name}.toml", tmp_path)
    composite = params.load(PLACED / "two_pairs.toml")
    reports = geometry.check_placed(composite, gds, tmp_path)
    for summary, failures in reports:
        print(summary)
        for line in failures:
            print(line)

        # Keep failure words out of the summaries
        assert not any(word in summary for word in BLOCK_WORDS)
    return reports, [line for _, failures in reports for line in failures]


def test_placed_block_with_a_mirrored_instance_passes(tmp_path):
    print("checking two centred pairs placed in a block, the right one mirrored in x")
    reports, failures = check_placed("placed_centred", tmp_path)
    assert failures == []
    assert [summary for summary, _ in reports] == [
        "geometry: two_pairs: 16 gates in 2 placed instances",
        "geometry: two_pairs_left: 8 gates, groups found: 1, largest side offset 0.0 nm (SM1 and SM2 on VSS)",
        "geometry: two_pairs_right: 8 gates, groups found: 1, largest side offset 0.0 nm (SM3 and SM4 on VSS)"]


def test_placed_block_with_a_unit_six_nm_off_fails(tmp_path):
    print("checking the same block with a unit of the mirrored pair moved 24 nm")
    _, failures = check_placed("placed_unit_6nm", tmp_path)
    assert len(failures) == 1
    assert failures[0].startswith("FAIL two_pairs_right: the gate-area centroid of the side on SM3 lies 6.0 nm")
    assert "guard ring" not in failures[0]


def test_placed_block_ring_gap_fails_on_its_ring_only(tmp_path):
    print("checking the same block with the mirrored pair's ring cut once")
    _, failures = check_placed("placed_ring_gap", tmp_path)
    assert failures == ["FAIL two_pairs: 8 of 16 MOS gates lie outside the hole of every closed guard ring of their "
                        "kind (8 in two_pairs_right)"]


@pytest.mark.parametrize("name, counts", [("placed_gate_outside", "no instance's box (1) or in more than one (0)"),
                                          ("placed_overlap", "no instance's box (0) or in more than one (8)")])
def test_placed_block_gate_in_no_instance_or_two_fails(tmp_path, name, counts):
    print(f"checking {name}, whose gates do not each lie in one instance's box")
    reports, failures = check_placed(name, tmp_path)
    assert len(failures) == 1
    assert counts in failures[0]
    assert not any(word in failures[0] for word in BLOCK_WORDS)
    assert len(reports) == 1


def test_placed_block_missing_or_garbled_gds_raises(tmp_path):
    print("checking the block against a missing layout, then one that is not GDS")
    gds = make_cases().build(PLACED / "placed_centred.toml", tmp_path)
    composite = params.load(PLACED / "two_pairs.toml")
    with pytest.raises(GeometryError, match="no layout"):
        geometry.check_placed(composite, tmp_path / "absent.gds", tmp_path)
    gds.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(GeometryError, match="cannot read"):
        geometry.check_placed(composite, gds, tmp_path)


def test_placed_block_without_an_instance_raises(tmp_path):
    print("checking a block layout that lacks the right pair's instance")
    gds = make_cases().build(PLACED / "placed_centred.toml", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("two_pairs_right").delete()
    layout.write(str(gds))
    with pytest.raises(GeometryError, match="places 0 instances of two_pairs_right"):
        geometry.check_placed(params.load(PLACED / "two_pairs.toml"), gds, tmp_path)


def test_placed_block_without_instance_ports_fails_that_instance(tmp_path):
    print("checking the block with the right pair's own extraction missing")
    gds = make_cases().build(PLACED / "placed_centred.toml", tmp_path)
    (tmp_path / "two_pairs_right.ext").unlink()
    reports = geometry.check_placed(params.load(PLACED / "two_pairs.toml"), gds, tmp_path)
    assert reports[2][0] == "geometry: two_pairs_right: not checked"
    assert reports[2][1] == [f"FAIL two_pairs_right: no extraction at {tmp_path / 'two_pairs_right.ext'}"]


def test_placed_block_garbled_equiv_line_raises(tmp_path):
    print("checking the block with an equiv line that names one net")
    gds = make_cases().build(PLACED / "placed_centred.toml", tmp_path)
    flat = tmp_path / "two_pairs_flat.ext"
    flat.write_text(flat.read_text().replace('equiv "SM1" "two_pairs_left_0.DA"', 'equiv "SM1"'))
    with pytest.raises(GeometryError, match="cannot read the equiv line"):
        geometry.check_placed(params.load(PLACED / "two_pairs.toml"), gds, tmp_path)


# Run Magic on the product's block with three instances flipped in x about their own centres
def test_real_block_with_mirrored_instances_passes(tmp_path, capsys, monkeypatch):
    print("flipping the sink pair, leg2 and unit2_n of build/gds/delay_bias.gds and checking the block whole")
    root = Path(__file__).resolve().parents[1]
    monkeypatch.chdir(root)
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "delay_bias.gds"))
    flipped = ("delay_bias_sink_pair", "delay_bias_leg2", "delay_bias_unit2_n")
    for instance in layout.top_cell().each_inst():
        if instance.cell.name in flipped:
            centre = instance.bbox().center().x
            instance.trans = db.Trans(db.Trans.M90, db.Vector(2 * centre, 0)) * instance.trans
    layout.write(str(tmp_path / "delay_bias.gds"))
    status = geometry.main(["--gds", str(tmp_path), "--work", str(tmp_path / "work"), "delay_bias"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    composite = params.load(root / "blocks" / "delay_bias.toml")
    for block in composite.instances:
        assert any(line.startswith(f"geometry: {block.name}: ") and not line.endswith("not checked")
                   for line in output.splitlines())
    assert "geometry: delay_bias_sink_pair: 16 gates, groups found: 1, largest side offset 0.0 nm" in output
    assert not any(word in output for word in BLOCK_WORDS)
