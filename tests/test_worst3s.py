"""Worst-case 3 sigma vector: netlist offsets, gate areas and the vector's arithmetic"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "worst3s"
spec = importlib.util.spec_from_file_location("bench_worst3s", ROOT / "benches" / "delay_bias" / "worst3s.py")
worst3s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(worst3s)

M1, M2 = worst3s.GROUPS[0], worst3s.GROUPS[1]
TRIM_INPUT = next(group for group in worst3s.GROUPS if group[0] == "trim input")


def case_text():
    return (CASES / "two_groups.spice").read_text()


def test_gate_areas():
    # M1: two 3/12 units, 72 um2; the trim input: 24 units of 0.5/20, 240 um2
    assert worst3s.gate_area(case_text(), M1) == pytest.approx(72.0)
    assert worst3s.gate_area(case_text(), M2) == pytest.approx(36.0)
    assert worst3s.gate_area(case_text(), TRIM_INPUT) == pytest.approx(240.0)


def test_offsets_go_in_series_with_the_mirror_gates_only():
    text = worst3s.with_offsets(case_text(), {M1: 0.002, TRIM_INPUT: -0.001})
    lines = text.splitlines()
    first = lines.index(next(line for line in lines if line.startswith("xmref_0_0 ")))
    assert lines[first].split()[2].startswith("IN_os")
    source = lines[first + 1].split()
    assert source[0].startswith("vos") and source[1] == lines[first].split()[2] and source[2:] == ["IN", "0.002"]
    # the cascodes and M2 keep their gates
    assert next(line for line in lines if line.startswith("xmref_0_1 ")).split()[2] == "VCAS"
    assert next(line for line in lines if line.startswith("xmout1_0_0 ")).split()[2] == "IN"
    trim = next(index for index, line in enumerate(lines) if line.startswith("xmin "))
    assert lines[trim + 1].split()[2:] == ["IN", "-0.001"]
    assert sum(line.startswith("vos") for line in lines) == 3


def test_a_group_without_devices_fails():
    with pytest.raises(worst3s.BenchError, match="no device of group M3"):
        worst3s.with_offsets(case_text(), {worst3s.GROUPS[2]: 0.001})


@pytest.mark.parametrize("text, word", [
    (".subckt delay_bias_core_nmos IN\nxmref_0_0 a IN b c nfet nf='1'\n.ends\n", "no W and L"),
    ("* no cell\n", "opens .subckt delay_bias_core_nmos 0 times"),
    (".subckt delay_bias_core_nmos IN\nxmref_0_0 a IN b c nfet w=1 l=1\n", "no .ends"),
])
def test_a_garbled_netlist_fails(text, word):
    with pytest.raises(worst3s.BenchError, match=word):
        worst3s.gate_area(text, M1)


def test_sensitivities_hand_point():
    # 2.000 uA moves to 2.044 uA with 1 mV on A (+2.2 %/mV) and to 1.974 uA on B (-1.3 %/mV)
    base = [1e-6, 2.0e-6]
    moved = {"A": [1e-6, 2.044e-6], "B": [1e-6, 1.974e-6]}
    slopes = worst3s.sensitivities(base, moved, 1)
    assert slopes["A"] == pytest.approx(22.0, rel=1e-9) and slopes["B"] == pytest.approx(-13.0, rel=1e-9)


def test_sensitivities_refuse_a_dead_code():
    with pytest.raises(worst3s.BenchError, match="not positive"):
        worst3s.sensitivities([0.0], {"A": [1e-9]}, 0)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_vector_hand_point(order):
    # s = 22 and -13 per volt, sigma_V = 1 mV and 2 mV: sigma_I^2 = 0.022^2 + 0.026^2, so sigma_I = 3.406 %
    slopes = {name: {"A": 22.0, "B": -13.0}[name] for name in order}
    sigmas = {name: {"A": 1e-3, "B": 2e-3}[name] for name in order}
    vector, sigma = worst3s.worst_vector(slopes, sigmas)
    assert sigma == pytest.approx(math.hypot(0.022, 0.026), rel=1e-12)
    assert vector["A"] == pytest.approx(3 * 22.0 * 1e-6 / sigma, rel=1e-12)
    assert vector["B"] == pytest.approx(3 * -13.0 * 4e-6 / sigma, rel=1e-12)
    # to first order the vector moves Iref by exactly 3 sigma
    assert sum(slopes[name] * vector[name] for name in order) == pytest.approx(3 * sigma, rel=1e-12)


@pytest.mark.parametrize("slopes, sigmas, word", [
    ({"A": 0.0}, {"A": 1e-3}, "no direction"),
    ({"A": 1.0}, {"B": 1e-3}, "different groups"),
])
def test_worst_vector_refusals(slopes, sigmas, word):
    with pytest.raises(worst3s.BenchError, match=word):
        worst3s.worst_vector(slopes, sigmas)


def searched(*values):
    labels = [f"{res} {fet} {sign}" for res in worst3s.RES_CORNERS for sign in "+-" for fet in worst3s.FET_CORNERS]
    currents = [2.0e-6] * 16
    for index, value in enumerate(values):
        currents[index] = value
    return list(zip(labels, currents))


@pytest.mark.parametrize("value, misses", [(1.94e-6, 0), (2.06e-6, 0), (1.9399e-6, 1), (2.0601e-6, 1)])
def test_judge_at_both_limits(value, misses):
    assert len(worst3s.judge(searched(value))) == misses
    # the same value last, so that the check reads every search
    reordered = list(reversed(searched(value)))
    assert len(worst3s.judge(reordered)) == misses


def test_judge_names_each_miss():
    misses = worst3s.judge(searched(1.93e-6, 2.07e-6))
    assert misses == ["high ss +: 1.9300 uA", "high ff +: 2.0700 uA"]


@pytest.mark.parametrize("found", [[], searched()[:15], searched()[:8], [("ss +", float("nan"))] + searched()[1:]])
def test_judge_fails_a_missing_or_unreadable_search(found):
    assert worst3s.judge(found)


def test_check_without_a_schematic_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(worst3s, "SCHEMATIC", tmp_path / "nokit.spice")
    assert worst3s.main([]) == 1
    assert "no schematic" in capsys.readouterr().err
