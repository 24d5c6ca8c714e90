"""Current mirror tests"""

from collections import Counter
from pathlib import Path

import pytest

from dintrel import kit, params
from dintrel.primitives import mirror

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "mirror_n4.toml"
THREE_BRANCHES = ROOT / "tests" / "cases" / "mirror_three_branches.toml"


def positions(order, branch):
    return [index for index, placed in enumerate(order) if placed == branch]


def test_interdigitate_reference_in_middle():
    order = mirror.interdigitate([1, 4])
    assert order == [1, 1, 0, 1, 1]
    assert order == order[::-1]


def test_interdigitate_single_units_linear():
    order = mirror.interdigitate([1, 1, 1], "linear")
    assert sorted(order) == [0, 1, 2]


def test_interdigitate_two_odd_counts_refused():
    with pytest.raises(ValueError):
        mirror.interdigitate([1, 1, 1])


def test_interdigitate_split_units_common_centroid():
    order = mirror.interdigitate([2, 2, 2])
    print(order)
    assert order == [0, 1, 2, 2, 1, 0]


def test_interdigitate_common_centroid():
    order = mirror.interdigitate([2, 6])
    print(order)
    assert order == order[::-1]
    centre = (len(order) - 1) / 2
    for branch in (0, 1):
        indices = positions(order, branch)
        assert sum(indices) / len(indices) == centre


@pytest.mark.parametrize("pattern, ratios", [
    ("centroid", ([1, 4], [2, 6], [1, 2, 2], [2, 3], [4, 4], [2, 2, 2], [1, 2, 4, 4])),
    ("linear", ([1, 3], [3, 5], [1, 1, 1], [1, 2, 3, 4])),
])
def test_interdigitate_counts(pattern, ratios):
    for ratio in ratios:
        order = mirror.interdigitate(ratio, pattern)
        counts = Counter(order)
        assert len(order) == sum(ratio), ratio
        assert [counts[branch] for branch in range(len(ratio))] == ratio, (ratio, order)


def test_netlist_mirror_n4():
    circuit = mirror.netlist(params.load(BLOCK))
    assert circuit.name == "mirror_n4"
    assert circuit.ports == ["IN", "OUT", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    assert sorted(devices) == ["mdummy", "mout", "mref"]

    # Check each device's pins and count
    assert devices["mref"].pins == {"d": "IN", "g": "IN", "s": "VSS", "b": "VSS"}
    assert devices["mref"].params["m"] == 1
    assert devices["mout"].pins == {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}
    assert devices["mout"].params["m"] == 4
    assert devices["mdummy"].pins == {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}
    assert devices["mdummy"].params["m"] == 2

    # Check the model and size
    for device in circuit.devices:
        assert device.model == kit.NFET_5V
        assert (device.params["w"], device.params["l"], device.params["nf"]) == (5, 10, 1)


def test_netlist_three_branches():
    circuit = mirror.netlist(params.load(THREE_BRANCHES))
    assert circuit.ports == ["IN", "OUT1", "OUT2", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    for name, drain in (("mout1", "OUT1"), ("mout2", "OUT2")):
        assert devices[name].pins == {"d": drain, "g": "IN", "s": "VSS", "b": "VSS"}
        assert devices[name].params["m"] == 2
    assert devices["mref"].params["m"] == 1


def chains(circuit, prefix):
    return [device for device in circuit.devices if device.name.startswith(prefix + "_")]


def test_netlist_cascode_chains():
    circuit = mirror.netlist(params.load(ROOT / "blocks" / "mirror_ncas.toml"))
    assert circuit.ports == ["IN", "OUT1", "OUT2", "VCAS", "VSS"]
    devices = {device.name: device for device in circuit.devices}

    # Check one chain: the mirror device below, its cascode above
    assert devices["mout1_0_0"].pins == {"d": "mout1_0_0", "g": "IN", "s": "VSS", "b": "VSS"}
    assert devices["mout1_0_1"].pins == {"d": "OUT1", "g": "VCAS", "s": "mout1_0_0", "b": "VSS"}
    assert devices["mref_0_1"].pins["d"] == "IN"
    assert len(chains(circuit, "mref")) == 4
    assert devices["mdummy"].params["m"] == 4


def test_netlist_pmos_rail_and_body():
    circuit = mirror.netlist(params.load(ROOT / "blocks" / "mirror_pcas.toml"))
    assert circuit.ports == ["IN", "OUT", "VCAS", "VDD"]
    for device in circuit.devices:
        assert device.model == kit.PFET_5V
        assert device.pins["b"] == "VDD"
    assert len(chains(circuit, "mout")) == 4


def test_netlist_stack_of_two():
    circuit = mirror.netlist(params.load(ROOT / "tests" / "cases" / "mirror_stack_two.toml"))
    assert circuit.ports == ["IN", "OUT", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    assert devices["mout_3_0"].pins == {"d": "mout_3_0", "g": "IN", "s": "VSS", "b": "VSS"}
    assert devices["mout_3_1"].pins == {"d": "OUT", "g": "IN", "s": "mout_3_0", "b": "VSS"}
    assert len(chains(circuit, "mout")) == 8


def test_netlist_separate_sources():
    circuit = mirror.netlist(params.load(ROOT / "blocks" / "mirror_nsep.toml"))
    assert circuit.ports == ["IN", "OUT", "SIN", "SOUT", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    assert devices["mref"].pins == {"d": "IN", "g": "IN", "s": "SIN", "b": "VSS"}
    assert devices["mout"].pins == {"d": "OUT", "g": "IN", "s": "SOUT", "b": "VSS"}
    assert devices["mdummy"].pins == {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}


def test_netlist_separate_sources_stacked_cascode():
    block = params.load(ROOT / "tests" / "cases" / "mirror_separate_cascode.toml")
    circuit = mirror.netlist(block)
    assert circuit.ports == ["IN", "OUT1", "OUT2", "VCAS", "SIN", "SOUT1", "SOUT2", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    assert devices["mout2_0_0"].pins["s"] == "SOUT2"
    assert devices["mout2_0_1"].pins["s"] == "mout2_0_0"
    assert devices["mref_0_0"].pins["s"] == "SIN"
