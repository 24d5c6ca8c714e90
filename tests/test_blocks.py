"""Composed block tests"""

import re
from pathlib import Path

import pytest

from dintrel import hand, params
from dintrel.blocks import compose, delay_bias, devices
from dintrel.layout import magic
from dintrel.primitives import MODULES

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/blocks")
SMALL = {"pair": ({"IN": "BIAS", "OUT": "SINK", "VSS": "VSS"}, ""),
         "load": ({"diode": ("SINK", "SINK", "VDD")}, "VDD")}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    return CASES / f"{name}.toml"


def test_composite_loads():
    composite = params.load(case("composed_small"))
    assert isinstance(composite, params.Composite)
    assert [block.name for block in composite.instances] == ["composed_small_pair", "composed_small_load"]
    assert composite["load"].primitive == "devices"
    assert composite["pair"]["ring"]["kind"] == "ptap"


@pytest.mark.parametrize("name, key, word", [
    ("composed_unknown_primitive", "load.primitive", "is not one of"),
    ("composed_no_ring", "pair.ring", "missing key"),
    ("composed_device_no_stack", "load.devices[0].stack", "missing key"),
    ("composed_device_name_caps", "load.devices[0].name", "lower-case name"),
])
def test_composite_load_rejects(name, key, word):
    with pytest.raises(params.ParamError) as caught:
        params.load(case(name))
    print(caught.value)
    assert caught.value.key == key and word in caught.value.rule


@pytest.mark.parametrize("name, key, word", [
    ("composed_mirror_odd", "pair: mirror.ratio", "odd unit count"),
    ("composed_device_short", "load.devices[0].l", "gate riser"),
    ("composed_device_w_grid", "load.devices[0].w", "multiple of 10 nm"),
])
def test_instance_check_names_the_instance(name, key, word):
    composite = params.load(case(name))
    instances = compose.wire(composite, SMALL)
    with pytest.raises(params.ParamError) as caught:
        compose.netlist("composed", ["BIAS", "SINK", "VDD", "VSS"], instances)
    print(caught.value)
    assert caught.value.key == key and word in caught.value.rule


def test_wiring_must_match_the_instances():
    composite = params.load(case("composed_small"))
    with pytest.raises(params.ParamError, match="has no instance extra"):
        compose.wire(composite, {**SMALL, "extra": ({}, "")})
    with pytest.raises(params.ParamError, match="not an instance that the block wires"):
        compose.wire(composite, {"pair": SMALL["pair"]})


def test_wiring_must_follow_the_cell_ports():
    composite = params.load(case("composed_small"))
    swapped = {"pair": ({"OUT": "SINK", "IN": "BIAS", "VSS": "VSS"}, ""), "load": SMALL["load"]}
    with pytest.raises(params.ParamError, match="not to the cell's ports IN OUT VSS"):
        compose.netlist("composed", ["BIAS"], compose.wire(composite, swapped))


@pytest.mark.parametrize("wiring, body, word", [
    ({"diode": ("SINK", "SINK", "VDD"), "other": ("A", "B", "VDD")}, "VDD", "has no device other"),
    ({"other": ("A", "B", "VDD")}, "VDD", "'diode' is not a device that the block wires"),
])
def test_devices_check_rejects(wiring, body, word):
    block = params.load(case("composed_small"))["load"]
    with pytest.raises(params.ParamError, match=word):
        devices.check(block, wiring, body)


def test_nmos_devices_sit_on_vss():
    block = params.load(ROOT / "blocks" / "delay_bias.toml")["bias_n"]
    wiring = delay_bias.WIRING["bias_n"][0]
    with pytest.raises(params.ParamError, match="not on VDD"):
        devices.check(block, wiring, "VDD")


def test_stack_is_a_chain_from_its_source():
    block = params.load(case("composed_small"))["load"]
    circuit = devices.netlist(block, SMALL["load"][0], "VDD")
    assert circuit.ports == ["SINK", "VDD"]
    pins = [(device.pins["d"], device.pins["g"], device.pins["s"], device.pins["b"]) for device in circuit.devices]
    assert pins == [("diode_1", "SINK", "VDD", "VDD"), ("SINK", "SINK", "diode_1", "VDD")]


@pytest.mark.parametrize("first, second, clash", [
    ((0, 0, 5000, "A"), (500, 6500, 9000, "B"), False),
    ((0, 0, 5000, "A"), (500, 4000, 9000, "B"), True),
    ((0, 0, 5000, "A"), (1000, 0, 5000, "B"), False),
    ((0, 0, 5000, "A"), (0, 0, 5000, "A"), False),
])
def test_risers_of_two_nets_must_not_meet(first, second, clash):
    for risers in ([first, second], [second, first]):
        if clash:
            with pytest.raises(compose.LayoutError, match="overlap"):
                compose.check_risers(risers)
        else:
            compose.check_risers(risers)


def one_band(instances, mirrored=False):
    return [([(instances[0], compose.Slot(instances[0].block.instance))],
             [(instances[1], compose.Slot(instances[1].block.instance, mirrored))])]


def small_layout(ports, mirrored=False, name="composed"):
    composite = params.load(case("composed_small"))
    instances = compose.wire(composite, SMALL)
    script = magic.Script(name, "tests/cases/blocks/composed_small.toml")
    segments = compose.layout(script, one_band(instances, mirrored), ports)
    return script, segments


def test_small_block_layout_labels_every_port_at_the_edge():
    script, segments = small_layout(["BIAS", "SINK", "VDD", "VSS"])
    text = script.text("build/gds/composed.gds")
    assert sorted(segments) == ["BIAS", "SINK", "VDD", "VSS"]
    pins = re.findall(r"^pin (\w+) metal3 (-?\d+) -?\d+ (-?\d+) -?\d+", text, re.MULTILINE)[-4:]
    assert sorted(name for name, *_ in pins) == ["BIAS", "SINK", "VDD", "VSS"]
    left = min(int(low) for _, low, _ in pins)
    right = max(int(high) for _, _, high in pins)
    for name, low, high in pins:
        print(f"pin {name} at {int(low) * 5} to {int(high) * 5} nm")
        assert int(low) == left or int(high) == right
    assert "load composed_small_pair" in text and "getcell composed_small_load child" in text
    assert re.findall(r"^gds write .*$", text, re.MULTILINE) == ["gds write build/gds/composed.gds"]


def test_mirrored_cell_is_flipped_and_its_risers_face_right():
    script, _ = small_layout(["BIAS", "SINK", "VDD", "VSS"], mirrored=True)
    text = script.text("build/gds/composed.gds")
    assert "getcell composed_small_load h child" in text and "getcell composed_small_pair child" in text


def test_supply_rings_are_closed_on_met4():
    script, segments = small_layout(["BIAS", "SINK", "VDD", "VSS"])
    top = script.lines[script.lines.index("\n# supply rings"):]
    rings = [line for line in top if line.startswith("rect metal4")]
    assert len(rings) == 8
    vias = [line for line in top if line.startswith("rect via3")]
    assert len(vias) == 4 * (len(segments["VDD"]) + len(segments["VSS"]))


def test_unreached_port_fails():
    with pytest.raises(compose.LayoutError, match="no cell reaches the port IREF"):
        small_layout(["IREF"])


class Drawn:
    def __init__(self, width, pins):
        self.bbox = (0, 0, width, 5000)
        self.ports = [(pin, "metal3", (0, index * 1000, width, index * 1000 + 800)) for index, pin in enumerate(pins)]


class Drawing:
    def __init__(self, width, pins):
        self.script = Drawn(width, pins)


def placed_cell(name, width, pins, mirrored=False, facing=()):
    return compose.Placed(Drawing(width, pins), compose.Slot(name, mirrored, facing))


def test_row_with_twins_is_symmetric_about_the_axis():
    row = [placed_cell("a", 20000, ["P", "Q"]), placed_cell("centre", 10000, ["A", "B"], facing=("B",)),
           placed_cell("b", 20000, ["P", "Q"], mirrored=True)]
    compose.place_row(row)
    assert row[0].left == -(row[2].left + row[2].span)
    assert row[1].left == -(row[1].left + row[1].span)


@pytest.mark.parametrize("clash_at", [-22000, 22000])
def test_row_moves_twins_apart_from_the_risers_across_the_channel(clash_at):
    row = [placed_cell("a", 20000, ["P", "Q"]), placed_cell("b", 20000, ["P", "Q"], mirrored=True)]
    compose.place_row(row)
    before = [cell.left for cell in row]
    taken = [(clash_at, clash_at + 2000), (-clash_at - 2000, -clash_at)]
    compose.place_row(row, taken)
    print(f"lefts {before} -> {[cell.left for cell in row]}")
    assert row[0].left < before[0] and row[1].left > before[1]
    assert row[0].left == -(row[1].left + row[1].span)
    for cell in row:
        for low, high in cell.margin_spans():
            assert all(high + compose.PITCH <= a or b + compose.PITCH <= low for a, b in taken)


def test_pair_shares_a_track_when_apart_and_isolated_nets_keep_empty_neighbours():
    spans = {"X1": (-50000, -10000), "X2": (10000, 50000), "A1": (-30000, -5000), "A2": (-6000, 30000),
             "VCN": (-40000, 40000), "B": (0, 1000)}
    tracks = compose.assign_tracks(spans, isolated=("X1", "X2", "VCN"), pairs=[("X1", "X2"), ("A1", "A2")])
    names = [[net for net, *_ in track] if track else None for track in tracks]
    print(names)
    assert names[:4] == [["X1", "X2"], None, ["VCN"], None]
    assert ["A1"] in names and ["A2"] in names and ["B"] in names


@pytest.mark.parametrize("order", [("X1", "X2"), ("X2", "X1")])
def test_overlapping_pair_takes_two_tracks_either_order(order):
    spans = {"X1": (-50000, 5000), "X2": (-5000, 50000)}
    tracks = compose.assign_tracks(spans, pairs=[order])
    assert sorted(net for track in tracks for net, *_ in track) == ["X1", "X2"] and len(tracks) == 2


def test_delay_bias_netlist_has_a_cell_per_instance():
    composite = delay_bias.load()
    cells, top = delay_bias.netlist(composite)
    assert [cell.name for cell in cells] == [block.name for block in composite.instances]
    assert top.ports == delay_bias.PORTS
    lines = compose.top_lines(top).splitlines()
    assert lines[0] == (".subckt delay_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IBIAS PTRIM0 PTRIM1 PTRIM2 "
                        "PTRIM3 VC1 VC2 SMP START1 START2 OUT1 OUT2")
    assert "xbeta_resistor SR VSS VSS delay_bias_beta_resistor" in lines
    assert "xcore_nmos NG PG AIN VCN VSS SR VSS VSS delay_bias_core_nmos" in lines


def test_committed_view_holds_every_cell():
    text = (ROOT / "views" / "delay_bias" / "delay_bias.spice").read_text()
    names = re.findall(r"^\.subckt (\w+)", text, re.MULTILINE)
    assert names == [block.name for block in delay_bias.load().instances] + ["delay_bias"]
    script = (ROOT / "views" / "delay_bias" / "delay_bias.tcl").read_text()
    top = script[script.rindex("\nload delay_bias\n"):]
    assert sorted(re.findall(r"^pin (\w+) ", top, re.MULTILINE)) == sorted(delay_bias.PORTS)
    for net in ("SR", "NG", "PG", "AOUT", "VCO", "X1", "X2", "SK1", "SK2", "DONE1", "DONE2"):
        assert re.search(rf"^label {net} c metal3$", script, re.MULTILINE)


def test_core_hand_inputs():
    k, resistance, w, l = delay_bias.core_hand_inputs()
    assert (k, w, l) == (4.0, 6.0, 12.0)
    assert resistance == pytest.approx(12 * hand.resistor_unit("1p41", 5.0))
    print(f"K = {k:g}, R = {resistance / 1e3:.2f} kohm")


SERIES = {"switch": ({"chain": ("SINK", ["FIRST", "SECOND", "THIRD"], "X")}, "VSS"),
          "cap": ({"TOP": "X", "VSS": "VSS"}, "")}


@pytest.mark.parametrize("name, key, word", [
    ("composed_mim_small", "cap.w", "below the smallest MiM side of 2 um"),
    ("composed_mim_large", "cap.w", "above 30 um"),
])
def test_mim_side_outside_the_generator_fails(name, key, word):
    with pytest.raises(params.ParamError) as caught:
        params.load(case(name))
    print(caught.value)
    assert caught.value.key == key and word in caught.value.rule


def test_mim_needs_a_ptap_ring():
    composite = params.load(case("composed_mim_nwell"))
    instances = compose.wire(composite, {"cap": ({"TOP": "X", "VSS": "VSS"}, "")})
    with pytest.raises(params.ParamError, match="needs a ptap ring"):
        compose.netlist("composed", ["X", "VSS"], instances)


def test_series_switch_takes_one_gate_a_level_from_its_source():
    composite = params.load(case("composed_series_switch"))
    cells, _ = compose.netlist("composed", ["X", "SINK", "VSS"], compose.wire(composite, SERIES))
    switch, cap = cells
    pins = [(device.pins["d"], device.pins["g"], device.pins["s"]) for device in switch.devices]
    assert pins == [("chain_1", "FIRST", "X"), ("chain_2", "SECOND", "chain_1"), ("SINK", "THIRD", "chain_2")]
    assert switch.ports == ["SINK", "FIRST", "SECOND", "THIRD", "X", "VSS"]
    assert [(device.model, device.pins, device.params) for device in cap.devices] == [
        ("sky130_fd_pr__cap_mim_m3_1", {"c0": "TOP", "c1": "VSS"}, {"w": 22.2, "l": 22.2})]


def test_series_switch_needs_a_gate_for_every_level():
    block = params.load(case("composed_series_switch"))["switch"]
    with pytest.raises(params.ParamError, match="3 levels, but the block wires 2 gates"):
        devices.check(block, {"chain": ("SINK", ["FIRST", "SECOND"], "X")}, "VSS")


def test_series_switch_draws_a_gate_riser_a_level():
    composite = params.load(case("composed_series_switch"))
    instances = compose.wire(composite, SERIES)
    script = magic.Script("composed", "x")
    compose.layout(script, one_band(instances), ["X", "SINK", "VSS"])
    switch = instances[0].script
    gate_pads = [line for line in switch.lines if line.startswith("rect via1") and "\n" not in line]
    shared = params.load(case("composed_small"))["load"]
    single = magic.Script("single", "x")
    devices.layout(shared, SMALL["load"][0], "VDD", single)
    print(f"{len(gate_pads)} via1 pads in the series switch")
    assert [name for name, *_ in switch.ports] == ["SINK", "FIRST", "SECOND", "THIRD", "X", "VSS"]
    # Take away the two stack ends and the two ring ties, which leaves the gate pads
    assert len(gate_pads) - 2 - 2 == 3
    assert sum(line.startswith("rect via1") for line in single.lines) - 2 - 2 == 1


def test_mim_top_plate_reaches_its_trunk_on_met4():
    composite = params.load(case("composed_series_switch"))
    capacitor = compose.wire(composite, SERIES)[1]
    capacitor.draw("x")
    text = "\n".join(capacitor.script.lines)
    assert "device cap sky130_fd_pr__cap_mim_m3_1" in text
    assert re.search(r"^rect metal4 ", text, re.MULTILINE) and len(re.findall(r"^rect via3 ", text, re.MULTILINE)) == 2
    assert [name for name, *_ in capacitor.script.ports] == ["TOP", "VSS"]


def test_binary_array_without_base_units_has_no_base_devices():
    block = params.load(ROOT / "blocks" / "delay_bias.toml")["leg2"]
    circuit = MODULES["binary_array"].netlist(block)
    names = [device.name for device in circuit.devices]
    assert "mbase" not in names and all(device.params["m"] > 0 for device in circuit.devices)
    assert {device.name: device.params["m"] for device in circuit.devices if device.name.startswith("mbit")} == {
        "mbit0": 1, "mbit1": 2, "mbit2": 4, "mbit3": 8}


def test_unit_1_leg_is_wired_to_code_8():
    _, top = delay_bias.netlist(delay_bias.load())
    legs = {device.name: device.pins for device in top.devices if device.name.startswith("leg")}
    assert [legs["leg1"][f"TRIM{bit}"] for bit in range(4)] == ["VSS", "VSS", "VSS", "VDD"]
    assert [legs["leg2"][f"TRIM{bit}"] for bit in range(4)] == [f"PTRIM{bit}" for bit in range(4)]
    assert legs["leg1"]["IN"] == legs["leg2"]["IN"] == "TN"


# The block's trim from the end conditions: the corner extremes of the drawn core (trimreach at --samples 0) and
# sigma of the core current over 40 seeds at tt_3v30, both on the block page
CORE_EXTREMES = (0.76659e-6, 1.24705e-6)
CORE_SIGMA = 0.0288 / 0.9466
SIGMA_UPPER = 1.23


def test_delay_bias_trim_meets_both_end_conditions():
    trim = delay_bias.load()["trim"]["binary_array"]
    low, high = hand.trim_extremes(*CORE_EXTREMES, SIGMA_UPPER * CORE_SIGMA)
    base, inputs, margin = hand.trim_size(low, high)
    print(f"window {low * 1e6:.4f} to {high * 1e6:.4f} uA: N_base {base}, M {inputs}, margin {margin * 100:.2f} %")
    assert (trim["base_units"], trim["input_units"]) == (base, inputs)
    assert trim["rows"] == hand.array_rows(base + inputs + sum(trim["bits"]))
    assert min(hand.trim_margins(base, inputs, low, high)) > 0.04


FOLDED = {"stack": ("SU", "VSS", "VDD"), "diode": ("DA", "DA", "VDD")}


@pytest.mark.parametrize("name, wiring, key, word", [
    ("composed_device_fold_three", FOLDED, "load.devices[0].rows", "folds into 1 or 2"),
    ("composed_device_fold_odd", FOLDED, "load.devices[0].stack", "two equal rows"),
    ("composed_device_fold", {**FOLDED, "stack": ("SU", "VSS", "DA")}, "load.devices[0].rows", "source on the body"),
])
def test_fold_rejects(name, wiring, key, word):
    block = params.load(case(name))["load"]
    with pytest.raises(params.ParamError) as caught:
        devices.check(block, wiring, "VDD")
    print(caught.value)
    assert caught.value.key == key and word in caught.value.rule


def test_folded_stack_runs_out_and_back():
    block = params.load(case("composed_device_fold"))["load"]
    script = magic.Script("folded", "x")
    devices.layout(block, FOLDED, "VDD", script)
    placed = {fields[1]: (int(fields[3]), int(fields[4])) for fields in
              (line.split() for line in script.lines if line.startswith("device "))}
    print(placed)
    low = placed["stack0"][1]
    assert low < 0 and placed["stack1"][1] == low and placed["stack2"][1] == placed["stack3"][1] == 0
    assert placed["stack3"][0] == placed["stack0"][0] and placed["stack2"][0] == placed["stack1"][0]
    assert placed["diode0"][0] > placed["stack1"][0] and placed["diode0"][1] == 0

    # Count the via1 pads: the diode's three, two ring ties, the stack's two ends, and a via1 at both ends of the
    # chain's and the gate's links at the turn
    circuit = devices.netlist(block, FOLDED, "VDD")
    assert [device.pins["s"] for device in circuit.devices][:4] == ["VDD", "stack_1", "stack_2", "stack_3"]
    assert len([line for line in script.lines if line.startswith("rect via1")]) == 3 + 2 + 2 + 2 + 2


def test_net_on_top_runs_above_every_other_track():
    spans = {"X1": (-50000, -10000), "X2": (10000, 50000), "VCN": (-40000, 40000), "B": (0, 1000), "C": (5000, 9000)}
    tracks = compose.assign_tracks(spans, isolated=("X1", "X2", "VCN"), pairs=[("X1", "X2")], top=("VCN",))
    names = [[net for net, *_ in track] if track else None for track in tracks]
    print(names)
    assert names[:2] == [["X1", "X2"], None] and names[-2:] == [None, ["VCN"]]
    assert ["B"] in names[2:-2] or ["B", "C"] in names[2:-2]


def test_block_lef_has_pins_only_at_the_edge():
    script, _ = small_layout(["BIAS", "SINK", "VDD", "VSS"])
    text = script.text("build/gds/composed.gds")
    assert re.search(r"^lef write .*composed\.lef\] -pinonly$", text, re.MULTILINE)
    cell = magic.Script("single", "x")
    assert "-pinonly" not in cell.text("build/gds/single.gds")


def test_delay_bias_keeps_an_empty_track_beside_each_isolated_net():
    composite = delay_bias.load()
    script = magic.Script("delay_bias", "blocks/delay_bias.toml")
    segments = delay_bias.layout(composite, script)
    boxes = [(net, box) for net, found in segments.items() for box in found]
    for net in delay_bias.ISOLATED:
        for own in segments[net]:
            beside = [other for other, box in boxes if other != net and abs(box[1] - own[1]) == compose.TRACK_PITCH
                      and box[0] < own[2] and own[0] < box[2]]
            assert not beside, f"{net} runs beside {beside}"
    print(f"{len(delay_bias.ISOLATED)} isolated nets, {len(boxes)} track segments")


def test_delay_bias_units_are_placed_as_mirror_twins():
    composite = delay_bias.load()
    script = magic.Script("delay_bias", "blocks/delay_bias.toml")
    segments = delay_bias.layout(composite, script)
    for first, second in delay_bias.PAIRS:
        for one, two in zip(segments[first], segments[second]):
            print(first, one, second, two)
            assert one[1] == two[1] and abs(one[0] + two[2]) <= 10 and abs(one[2] + two[0]) <= 10
    placed = dict(re.findall(r"^getcell delay_bias_(\w+?)( h)? child", "\n".join(script.lines), re.MULTILINE))
    assert all(placed[name] == " h" for name in ("unit2_n", "unit2_p", "leg2", "cap2"))
    assert all(placed[name] == "" for name in ("unit1_n", "unit1_p", "leg1", "cap1", "sink_pair"))
