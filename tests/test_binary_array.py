"""Binary-weighted mirror array tests"""

from collections import Counter
from pathlib import Path

import pytest

from dintrel import hand, kit, ngspice, params
from dintrel.layout import magic
from dintrel.primitives import binary_array

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "bwarray_p5.toml"
CASES = ROOT / "tests" / "cases"
RUNS = ngspice.RUNS / "test_binary_array"
CODES = (0, 16, 31)
HAND_TOLERANCE = 0.02
VDD = 3.3


def load(name):
    return params.load(CASES / f"{name}.toml")


@pytest.mark.parametrize("name", ["bwarray_l_tracks_fit", "bwarray_stack_two", "bwarray_nmos_small"])
def test_check_accepts(name):
    print(f"checking {name}")
    binary_array.check(load(name))


def test_block_checks():
    block = params.load(BLOCK)
    binary_array.check(block)
    assert block.primitive == "binary_array"
    assert binary_array.ports(block["binary_array"]) == ["IN", "OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
                                                         "VDD", "VSS"]


def centroids(grid, groups):
    found = {}
    for group in range(groups):
        cells = [(row, column) for row, line in enumerate(grid) for column, item in enumerate(line) if item == group]
        found[group] = (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells))
    return found


@pytest.mark.parametrize("counts, rows", [
    ([24, 36, 1, 2, 4, 8, 16], 7),
    ([24, 36, 1, 2, 4, 8, 16], 13),
    ([24, 36, 1, 2, 4, 8, 16], 1),
    ([4, 8, 2, 4, 6], 2),
    ([2, 2, 1], 1),
])
def test_arrange_puts_every_group_on_the_centre(counts, rows):
    grid = binary_array.arrange(counts, rows)
    for line in grid:
        print(" ".join(str(item) for item in line))
    assert len(grid) == rows
    assert Counter(item for line in grid for item in line) == dict(enumerate(counts))
    centre = ((rows - 1) / 2, (len(grid[0]) - 1) / 2)
    for group, point in centroids(grid, len(counts)).items():
        assert point == pytest.approx(centre, abs=1e-12), group


def test_arrange_lsb_at_the_centre():
    grid = binary_array.arrange([24, 36, 1, 2, 4, 8, 16], 7)
    assert grid[3][6] == 2


def test_netlist_bwarray_p5():
    circuit = binary_array.netlist(params.load(BLOCK))
    devices = {device.name: device for device in circuit.devices}
    counts = {name: devices[name].params["m"] for name in ("min", "mbase", "mbit0", "mbit4", "mdummy")}
    assert counts == {"min": 24, "mbase": 36, "mbit0": 1, "mbit4": 16, "mdummy": 14}
    assert devices["min"].pins == {"d": "IN", "g": "IN", "s": "VDD", "b": "VDD"}
    assert devices["mbit2"].pins == {"d": "B2", "g": "IN", "s": "VDD", "b": "VDD"}
    assert devices["mswitch2"].pins == {"d": "B2", "g": "TRIM2", "s": "OUT", "b": "VSS"}
    assert devices["mswitch2"].model == kit.NFET_5V
    assert devices["mbase"].model == kit.PFET_5V


def test_netlist_stack_of_two():
    circuit = binary_array.netlist(load("bwarray_stack_two"))
    devices = {device.name: device for device in circuit.devices}
    assert devices["mbit0_0_0"].pins == {"d": "mbit0_0_0", "g": "IN", "s": "VDD", "b": "VDD"}
    assert devices["mbit0_0_1"].pins == {"d": "B0", "g": "IN", "s": "mbit0_0_0", "b": "VDD"}
    assert devices["mdummy"].params["m"] == 28


@pytest.mark.parametrize("name", ["bwarray_p5", "bwarray_stack_two", "bwarray_nmos_small"])
def test_layout_script_places_every_unit(name):
    path = BLOCK if name == "bwarray_p5" else CASES / f"{name}.toml"
    block = params.load(path)
    script = magic.Script(block.name, str(path))
    binary_array.layout(block, script)
    text = script.text("build/gds/x.gds")
    section = block["binary_array"]
    units = section["input_units"] + section["base_units"] + sum(section["bits"])
    placed = [line for line in text.splitlines() if line.startswith("device ")]
    print(f"{name}: {len(placed)} devices placed")
    assert len([line for line in placed if " unit" in line]) == units * section["stack"]
    assert len([line for line in placed if " switch_unit" in line]) == len(section["bits"])
    for port in binary_array.ports(section):
        assert f"pin {port} metal3" in text


# Hand ratios against a simulation of the netlist at tt
def hand_deck(netlist):
    lines = ["* bwarray_p5 at three codes", ngspice.models("tt"), f".include {netlist}", ".temp 27",
             f"vdd vdd 0 {VDD:g}", "vss vss 0 0"]
    for code in CODES:
        trims = [f"trim{code}_{bit}" for bit in range(5)]
        for bit, net in enumerate(trims):
            lines.append(f"vt{code}_{bit} {net} 0 {VDD if code >> bit & 1 else 0:g}")
        lines += [f"iin{code} in{code} 0 1u", f"vout{code} out{code} 0 1.5",
                  f"x{code} in{code} out{code} {' '.join(trims)} vdd vss bwarray_p5"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let iout{code} = i(vout{code})" for code in CODES]
    lines += [f"print iout{code}" for code in CODES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_currents():
    netlist = ROOT / "views" / "bwarray_p5" / "bwarray_p5.spice"
    print(f"simulating bwarray_p5 at codes {CODES} in {RUNS}")
    values = ngspice.run(hand_deck(netlist), RUNS, expect=[f"iout{code}" for code in CODES])
    return {code: values[f"iout{code}"] for code in CODES}


def test_hand_currents_match_simulation():
    block = params.load(BLOCK)
    simulated = simulated_currents()
    for code in CODES:
        expected = hand.array_current(block, code, 1e-6)
        error = abs(simulated[code] / expected - 1)
        print(f"code {code}: simulated {simulated[code] * 1e9:.1f} nA, hand {expected * 1e9:.1f} nA, "
              f"error {error * 100:.2f} %")
        assert error < HAND_TOLERANCE


def test_hand_current_catches_swapped_bits_and_factor_two():
    block = params.load(BLOCK)
    simulated = simulated_currents()
    bits = block["binary_array"]["bits"]

    # Weigh the code with the bits in the wrong order, then with the input count halved
    swapped = 1e-6 / 24 * (36 + sum(count for bit, count in enumerate(bits[::-1]) if 16 >> bit & 1))
    assert abs(simulated[16] / swapped - 1) > HAND_TOLERANCE
    assert abs(simulated[16] / (2 * hand.array_current(block, 16, 1e-6)) - 1) > HAND_TOLERANCE


def test_hand_current_bounds():
    block = params.load(BLOCK)
    assert hand.array_current(block, 0, 1e-6) == pytest.approx(1e-6 / 24 * 36)
    assert hand.array_current(block, 31, 1e-6) == pytest.approx(1e-6 / 24 * 67)
    for code in (-1, 32):
        with pytest.raises(hand.HandError):
            hand.array_current(block, code, 1e-6)


def test_switch_ring_sits_above_the_array_ring():
    block = params.load(BLOCK)
    script = magic.Script(block.name, str(BLOCK))
    binary_array.layout(block, script)
    boxes = {"mvpsd": [], "mvnsd": []}
    for line in script.lines:
        fields = line.split()
        if fields[:1] == ["rect"] and fields[1] in boxes:
            boxes[fields[1]].append([int(value) for value in fields[2:]])
    print(f"{len(boxes['mvnsd'])} n-tap and {len(boxes['mvpsd'])} p-tap ring pieces")
    assert boxes["mvpsd"] and boxes["mvnsd"]
    assert min(box[1] for box in boxes["mvpsd"]) > max(box[3] for box in boxes["mvnsd"])
