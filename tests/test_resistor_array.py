"""Resistor array tests"""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dintrel import cli, hand, kit, ngspice, params
from dintrel.layout import magic
from dintrel.primitives import resistor_array

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases")
BLOCK = Path("blocks/resarray_x8.toml")
NETLIST = ROOT / "views" / "resarray_x8" / "resarray_x8.spice"
GDS = ROOT / "build" / "gds" / "resarray_x8.gds"
RUNS = ngspice.RUNS / "test_resistor_array"
MET3 = 70
CURRENT = 10e-6
UNIT_VOLTAGE = 0.1
UNIT_LENGTHS = (5.0, 20.0)
UNIT_TOLERANCE = 0.01
ARRAY_TOLERANCE = 0.05

PASSING = ["resarray_tap_ends", "resarray_ring_closest", "resarray_l_shortest", "resarray_parallel",
           "resarray_odd_series"]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    return CASES / f"{name}.toml"


def raw(name):
    return tomllib.loads(case(name).read_text())


def devices_of(circuit):
    return {device.name: device for device in circuit.devices}


# Parameter rules
def test_block_loads():
    block = params.load(BLOCK)
    resistor_array.check(block)
    assert block.name == "resarray_x8"
    assert block.primitive == "resistor_array"
    assert block["resistor_array"] == {"width": "2p85", "unit_l": 20.0, "units": 8, "connection": "series",
                                       "dummies": 1, "taps": {"MID": 4}}


def test_cases_sit_one_step_past_the_limits():
    step = kit.GRID_NM / 1000
    assert raw("resarray_l_short")["resistor_array"]["unit_l"] == pytest.approx(kit.MIN_RESISTOR_L - step)
    assert raw("resarray_l_shortest")["resistor_array"]["unit_l"] == pytest.approx(kit.MIN_RESISTOR_L)
    assert raw("resarray_ring_close")["ring"]["space"] == pytest.approx(resistor_array.MIN_RING_SPACE - step)
    assert raw("resarray_ring_closest")["ring"]["space"] == pytest.approx(resistor_array.MIN_RING_SPACE)
    assert raw("resarray_ring_narrow")["ring"]["width"] == pytest.approx(kit.MIN_TAP_WIDTH - step)

    # Taps on the last link pass, one past it fails
    past = raw("resarray_tap_past_last")["resistor_array"]
    assert past["taps"]["MID"] == past["units"]
    ends = raw("resarray_tap_ends")["resistor_array"]
    assert sorted(ends["taps"].values()) == [1, ends["units"] - 1]


@pytest.mark.parametrize("name", PASSING)
def test_limits_pass(name):
    block = params.load(case(name))
    resistor_array.check(block)
    resistor_array.netlist(block)
    resistor_array.layout(block, magic.Script(block.name, str(case(name))))


@pytest.mark.parametrize("name, key", [("resarray_tap_past_last", "resistor_array.taps.MID"),
                                       ("resarray_width_unknown", "resistor_array.width")])
def test_cli_rejects_bad_block(tmp_path, capsys, name, key):
    out = tmp_path / "views"
    bad = case(name)
    arguments = ["views", str(bad), "--out", str(out)]
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"error: {bad}: {key}: " in error
    assert not out.exists() or not list(out.iterdir())


# Netlist
def test_netlist_resarray_x8():
    circuit = resistor_array.netlist(params.load(BLOCK))
    assert circuit.name == "resarray_x8"
    assert circuit.ports == ["A", "MID", "B", "VSS"]
    devices = devices_of(circuit)
    assert sorted(devices) == sorted([f"r{unit}" for unit in range(1, 9)] + ["rdummy1", "rdummy2"])

    # Follow the chain from A to B through MID
    net = "A"
    for unit in range(1, 9):
        pins = devices[f"r{unit}"].pins
        assert pins["r0"] == net and pins["b"] == "VSS"
        net = pins["r1"]
        if unit == 4:
            assert net == "MID"
    assert net == "B"
    assert devices["r3"].pins["r1"] == "link3"

    # Check the dummies, the model and the length
    for name in ("rdummy1", "rdummy2"):
        assert devices[name].pins == {"r0": "VSS", "r1": "VSS", "b": "VSS"}
    for device in circuit.devices:
        assert device.model == "sky130_fd_pr__res_xhigh_po_2p85"
        assert device.params == {"l": 20.0}


def test_netlist_parallel():
    circuit = resistor_array.netlist(params.load(case("resarray_parallel")))
    assert circuit.ports == ["A", "B", "VSS"]
    devices = devices_of(circuit)
    for unit in range(1, 5):
        assert devices[f"r{unit}"].pins == {"r0": "A", "r1": "B", "b": "VSS"}
    assert len([name for name in devices if name.startswith("rdummy")]) == 4


@pytest.mark.parametrize("name, ports", [
    ("resarray_tap_ends", ["A", "FIRST", "LAST", "B", "VSS"]),
    ("resarray_odd_series", ["A", "T2", "T3", "B", "VSS"]),
])
def test_taps_follow_the_chain(name, ports):
    assert resistor_array.ports(params.load(case(name))["resistor_array"]) == ports


def test_joins_alternate_from_the_top():
    section = params.load(BLOCK)["resistor_array"]
    joins = resistor_array.joins(section)
    assert joins[0] == ("A", 1, 1, "bottom")
    assert joins[-1] == ("B", 8, 8, "bottom")
    assert [side for _, _, _, side in joins[1:-1]] == ["top", "bottom"] * 3 + ["top"]
    assert ("MID", 4, 5, "bottom") in joins
    odd = resistor_array.joins(params.load(case("resarray_odd_series"))["resistor_array"])
    assert odd[-1] == ("B", 5, 5, "top")
    assert ("T3", 3, 4, "top") in odd


# Layout script
def script_lines(path):
    block = params.load(path)
    script = magic.Script(block.name, str(path))
    resistor_array.layout(block, script)
    return block, script.text("build/gds/unused.gds").splitlines()


@pytest.mark.parametrize("path", [BLOCK, case("resarray_parallel"), case("resarray_odd_series")], ids=str)
def test_one_strip_per_device_in_one_orientation(path):
    block, lines = script_lines(path)
    section = block["resistor_array"]
    devices = [line.split() for line in lines if line.startswith("device ")]
    assert len(devices) == section["units"] + 2 * section["dummies"]

    # Same generator and parameters, equal pitch, one row
    assert len({tuple(words[2:3] + words[5:]) for words in devices}) == 1
    xs = [int(words[3]) for words in devices]
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert {words[4] for words in devices} == {"0"}


def test_pins_in_port_order():
    block, lines = script_lines(BLOCK)
    pins = [line.split() for line in lines if line.startswith("pin ")]
    assert [words[1] for words in pins] == ["A", "MID", "B", "VSS"]
    assert {words[2] for words in pins} == {"metal3"}


def test_gds_labels_ports_on_met3():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; build resarray_x8 first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != MET3:
            continue
        labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert {"A", "MID", "B", "VSS"} <= labels


# Hand model against ngspice
def unit_deck():
    lines = ["* generated by tests/test_resistor_array.py: one unit of each width at tt",
             ngspice.models("tt"), ".temp 27"]
    names = []
    for width in kit.RESISTOR_WIDTHS:
        for length in UNIT_LENGTHS:
            name = f"r_{width}_{length:g}"
            names.append(name)
            lines.append(f"v{name} a{name} 0 {UNIT_VOLTAGE:g}")
            lines.append(f"x{name} a{name} 0 0 sky130_fd_pr__res_xhigh_po_{width} l={length:g}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = {UNIT_VOLTAGE:g} / -i(v{name})" for name in names]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def test_hand_unit_matches_ngspice_at_every_width():
    deck, names = unit_deck()
    print(f"simulating one unit of each width at tt in {RUNS / 'units'}")
    values = ngspice.run(deck, RUNS / "units", expect=names)
    for width in kit.RESISTOR_WIDTHS:
        for length in UNIT_LENGTHS:
            simulated = values[f"r_{width}_{length:g}"]
            expected = hand.resistor_unit(width, length)
            error = expected / simulated - 1
            print(f"{width} l = {length:g} um: hand {expected:.1f} ohm, ngspice {simulated:.1f} ohm, "
                  f"error {error * 100:+.3f} %")
            assert abs(error) < UNIT_TOLERANCE


def subckt_ports(path):
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{path}: no .subckt line")
    return match.group(1), match.group(2).split()


def array_deck(netlist):
    name, ports = subckt_ports(netlist)
    if (name, ports) != ("resarray_x8", ["A", "MID", "B", "VSS"]):
        raise ValueError(f"{netlist}: .subckt {name} {' '.join(ports)} is not resarray_x8 A MID B VSS")
    return "\n".join([
        f"* generated by tests/test_resistor_array.py: resarray_x8 at tt from {Path(netlist).name}",
        ngspice.models("tt"), f".include {netlist}", ".temp 27",
        f"iab 0 a {CURRENT:g}", "vb b 0 0", "vss vss 0 0", "xdut a mid b vss resarray_x8",
        ".control", "set num_threads=1", "op",
        f"let r_a_b = (v(a) - v(b)) / {CURRENT:g}", f"let r_a_mid = (v(a) - v(mid)) / {CURRENT:g}",
        "print r_a_b r_a_mid", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def simulated_array():
    print(f"simulating {NETLIST.relative_to(ROOT)} at tt in {RUNS / 'resarray_x8'}")
    values = ngspice.run(array_deck(NETLIST), RUNS / "resarray_x8", expect=["r_a_b", "r_a_mid"])
    return {"B": values["r_a_b"], "MID": values["r_a_mid"]}


def within_tolerance(simulated, expected):
    return abs(expected / simulated - 1) < ARRAY_TOLERANCE


def test_hand_array_matches_ngspice(simulated_array):
    expected = hand.array_resistances(params.load(BLOCK))
    assert sorted(expected) == ["B", "MID"]
    for port, value in expected.items():
        simulated = simulated_array[port]
        print(f"R(A-{port}): hand {value / 1e3:.3f} kohm, ngspice {simulated / 1e3:.3f} kohm, "
              f"error {(value / simulated - 1) * 100:+.3f} %")
        assert within_tolerance(simulated, value)


def test_comparison_detects_a_unit_too_few(simulated_array):
    section = params.load(BLOCK)["resistor_array"]
    short = hand.resistor_section(section["width"], section["unit_l"], section["units"] - 1, "series")
    assert not within_tolerance(simulated_array["B"], short)


def test_array_deck_refuses_other_ports(tmp_path):
    netlist = tmp_path / "resarray_x8.spice"
    netlist.write_text(".subckt resarray_x8 A B MID VSS\n.ends\n")
    with pytest.raises(ValueError, match="is not resarray_x8 A MID B VSS"):
        array_deck(netlist)
    netlist.write_text("* no subckt\n")
    with pytest.raises(ValueError, match="no .subckt"):
        array_deck(netlist)
