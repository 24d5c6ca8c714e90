"""Parsing and comparison of the rc check"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rcx"

sys.path.insert(0, str(ROOT / "benches" / "delay_bias"))
spec = importlib.util.spec_from_file_location("rcx_bench", ROOT / "benches" / "delay_bias" / "rcx.py")
rcx = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rcx)

PORTS = ["VDD", "VSS", "SR", "OUT1"]


def read(name):
    return (CASES / name).read_text()


# Resistor counts

def test_counts_by_net():
    print("counting the resistors of the flat case")
    assert rcx.resistor_counts(read("flat.spice")) == {"SR": 3, "OUT1": 1, "VSS": 2}


@pytest.mark.parametrize("case, words", [
    ("resistor_between_nets.spice", "joins nets SR and OUT1"),
    ("resistor_garbled.spice", "has value 'twelve'"),
    ("resistor_short.spice", "is no resistor"),
])
def test_counts_refuse_a_bad_resistor(case, words):
    print(f"counting {case}")
    with pytest.raises(rcx.CheckError, match=words):
        rcx.resistor_counts(read(case))


# Ports

def test_adapt_takes_the_schematic_order():
    print("renaming the flat cell")
    text = rcx.adapt(read("flat.spice"), PORTS)
    assert ".subckt delay_bias VDD VSS SR OUT1" in text
    assert ".ends delay_bias" in text
    assert ".subckt delay_bias_flat" not in text


def test_adapt_refuses_a_missing_port():
    print("renaming with a port that the layout lacks")
    with pytest.raises(rcx.CheckError, match="lacks the port IREF"):
        rcx.adapt(read("flat.spice"), PORTS + ["IREF"])


def test_adapt_refuses_an_extra_port():
    print("renaming with a port that the schematic lacks")
    with pytest.raises(rcx.CheckError, match="has the port SR"):
        rcx.adapt(read("flat.spice"), ["VDD", "VSS", "OUT1"])


def test_adapt_refuses_a_netlist_without_a_cell():
    print("renaming a netlist with no .subckt")
    with pytest.raises(rcx.CheckError, match="no .subckt"):
        rcx.adapt("* empty\nR0 a b 1\n", PORTS)


# Device terminals

def test_device_nodes_are_terminals_only():
    print("reading the terminals on each supply")
    text = read("flat.spice")
    assert rcx.device_nodes(text, "VSS") == {"VSS.t0", "VSS.t1"}
    assert rcx.device_nodes(text, "VDD") == {"VDD"}
    assert rcx.device_nodes(text, "SR") == {"SR.t0", "SR.t1", "SR.t2"}


# Reports

def test_figures_read_from_a_report():
    print("reading a report")
    values = rcx.figures_of("iref_ua = 2.0206\ncode = 12\n", ("iref_ua", "code"), "case")
    assert values == {"iref_ua": 2.0206, "code": 12.0}


@pytest.mark.parametrize("text, words", [
    ("", "no value for iref_ua, code"),
    ("iref_ua = 2.0206\n", "no value for code"),
    ("iref_ua = 2.0206\ncode = twelve\n", "code is 'twelve', not a number"),
])
def test_a_missing_or_garbled_report_fails(text, words):
    print(f"reading the report {text!r}")
    with pytest.raises(rcx.CheckError, match=words):
        rcx.figures_of(text, ("iref_ua", "code"), "case")


def test_difference_is_rc_minus_c():
    print("taking the difference both ways")
    assert rcx.difference(2.0, 2.5) == pytest.approx(0.5)
    assert rcx.difference(2.5, 2.0) == pytest.approx(-0.5)
    assert "| iref_ua | 2 | 2.5 | +0.5 |" in rcx.table([("iref_ua", 2.0, 2.5)])


# Supply drop

@pytest.mark.parametrize("low, high, expected", [
    (-5e-6, 3e-6, ("VSS.t0", -5e-6)),
    (5e-6, -3e-6, ("VSS.t0", 5e-6)),
    (-3e-6, 5e-6, ("VSS.t1", 5e-6)),
])
def test_worst_drop_takes_the_larger_magnitude(low, high, expected):
    print(f"terminals at {low:+g} and {high:+g} V from the port")
    voltages = {"vss": 0.0, "xdut.vss.t0": low, "xdut.vss.t1": high}
    drop, node = rcx.worst_drop(voltages, "VSS", {"VSS.t0", "VSS.t1"})
    assert (node, drop) == (expected[0], pytest.approx(expected[1]))


def test_port_terminal_reads_the_bench_net():
    print("a terminal on the port node itself")
    drop, node = rcx.worst_drop({"vdd": 3.3, "xdut.vdd.t0": 3.3 - 2e-6}, "VDD", {"VDD", "VDD.t0"})
    assert (node, drop) == ("VDD.t0", pytest.approx(-2e-6))


def test_worst_drop_refuses_a_missing_voltage():
    print("a terminal that the DC run did not print")
    with pytest.raises(rcx.CheckError, match="no voltage for VSS.t1"):
        rcx.worst_drop({"vss": 0.0, "xdut.vss.t0": 1e-6}, "VSS", {"VSS.t0", "VSS.t1"})
    with pytest.raises(rcx.CheckError, match="no voltage for the port VSS"):
        rcx.worst_drop({"xdut.vss.t0": 1e-6}, "VSS", {"VSS.t0"})
    with pytest.raises(rcx.CheckError, match="no device terminal on VSS"):
        rcx.worst_drop({"vss": 0.0}, "VSS", set())


# Extraction

def test_extract_refuses_a_missing_layout(tmp_path):
    print("extracting a GDS that is not there")
    with pytest.raises(rcx.CheckError, match="is missing"):
        rcx.extract("signal", tmp_path / "run", gds=tmp_path / "none.gds")


def test_extract_refuses_a_missing_magic(tmp_path, monkeypatch):
    print("extracting with no magic on PATH")
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(rcx.shutil, "which", lambda name: None)
    with pytest.raises(rcx.CheckError, match="magic is not on PATH"):
        rcx.extract("signal", tmp_path / "run", gds=gds)


# Reduction

def resistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("R"):
            found[frozenset(words[1:3])] = float(words[3])
    return found


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            match = rcx.CAPACITANCE_VALUE.match(words[3])
            found[frozenset(words[1:3])] = float(match.group(1)) * rcx.SCALE[match.group(2)]
    return found


def test_reduction_merges_a_chain():
    print("reducing three resistors in series between two terminals")
    text = rcx.reduce_networks(read("chain.spice"))
    assert resistors(text) == {frozenset({"SR", "SR.t1"}): pytest.approx(600)}


def test_reduction_keeps_the_capacitance_of_a_net():
    print("moving the capacitance of the eliminated nodes")
    text = rcx.reduce_networks(read("chain.spice"))
    assert sum(capacitors(text).values()) == pytest.approx(3e-15)
    assert all("OUT1" in pair for pair in capacitors(text))


def test_reduction_turns_a_star_into_its_delta():
    # By hand, a star of 10, 20 and 40 ohm gives R_ab = (Ra Rb + Rb Rc + Rc Ra) / Rc = 1400 / Rc:
    # 35 ohm between the 10 and 20 ohm arms, 70 and 140 ohm for the others. NG.t0 takes the net's name.
    print("reducing a star of three resistors")
    text = rcx.reduce_networks(read("star.spice"))
    assert resistors(text) == {frozenset({"NG", "NG.t1"}): pytest.approx(35),
                               frozenset({"NG", "NG.t2"}): pytest.approx(70),
                               frozenset({"NG.t1", "NG.t2"}): pytest.approx(140)}


def test_reduction_names_a_network_after_its_net():
    print("a network whose net name is on no node")
    text = rcx.reduce_networks(read("star.spice"))
    assert "X0 NG NG.t1 NG.t2 OUT1" in text
    assert capacitors(text) == {frozenset({"NG", "OUT1"}): pytest.approx(3e-15)}


def test_reduction_refuses_a_garbled_capacitor():
    print("reducing a netlist with a capacitor of no value")
    with pytest.raises(rcx.CheckError, match="is no capacitor"):
        rcx.reduce_networks(read("capacitor_garbled.spice"))


# Capacitors from the lumped netlist

def test_networks_take_the_lumped_capacitors():
    print("putting the lumped capacitors on the reduced networks")
    text = rcx.lumped_capacitors(rcx.reduce_networks(read("networks.spice")), read("lumped.spice"))
    assert capacitors(text) == {frozenset({"NG", "OUT1"}): pytest.approx(2.5e-15),
                                frozenset({"a_10_20", "OUT1"}): pytest.approx(1e-15)}
    assert rcx.total_capacitance(text) == pytest.approx(3.5e-15)


def test_lumped_capacitor_on_an_unknown_node_fails():
    print("a lumped capacitor on a net that the networks lack")
    with pytest.raises(rcx.CheckError, match="no node SU"):
        rcx.lumped_capacitors(rcx.reduce_networks(read("networks.spice")), read("lumped_unknown_node.spice"))


def test_garbled_lumped_capacitor_fails():
    print("a lumped netlist with a capacitor of no value")
    with pytest.raises(rcx.CheckError, match="is no capacitor"):
        rcx.lumped_capacitors(read("networks.spice"), read("capacitor_garbled.spice"))


@pytest.mark.parametrize("networks, passes", [(1.009e-12, True), (0.991e-12, True), (1.011e-12, False),
                                              (0.989e-12, False), (0.0, False)])
def test_capacitance_must_match_the_c_only_netlist(networks, passes):
    print(f"{networks * 1e12:g} pF on the networks against 1 pF")
    if passes:
        rcx.check_capacitance(networks, 1e-12)
    else:
        with pytest.raises(rcx.CheckError, match="apart"):
            rcx.check_capacitance(networks, 1e-12)


def test_capacitance_against_no_reference_fails():
    print("a capacitance-only netlist with no capacitance")
    with pytest.raises(rcx.CheckError, match="apart"):
        rcx.check_capacitance(1e-12, 0.0)


def test_garbled_node_voltage_fails():
    print("a DC run that printed a node voltage as text")
    assert rcx.node_voltages("xdut.vdd.t3 = 3.29999\nvdd = 3.3\n") == {"xdut.vdd.t3": 3.29999, "vdd": 3.3}
    with pytest.raises(rcx.CheckError, match="xdut.vdd.t3 reads 'nan3'"):
        rcx.node_voltages("xdut.vdd.t3 = nan3\n")
