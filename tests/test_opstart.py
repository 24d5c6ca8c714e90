"""Operating-point study: log reading, decks and a missing netlist"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_opstart", ROOT / "benches" / "delay_bias" / "opstart.py")
opstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(opstart)

CLEAN = "Doing analysis at TEMP = 27.000000\nv(xdut.sr) = 8.457545e-02\n"
STEPPED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + CLEAN
OVERFLOW = ("Note: Starting dynamic gmin stepping\nError: 1.0537e+176, 2 out of range for ^\n"
            "Note: True gmin stepping completed\n" + CLEAN)


@pytest.mark.parametrize("log, expected", [
    (CLEAN, (False, False)),
    (STEPPED, (True, False)),
    (OVERFLOW, (True, True)),
])
def test_judge(log, expected):
    gmin, error, core = opstart.judge(log)
    assert (gmin, error) == expected
    assert core == pytest.approx(0.08457545)


@pytest.mark.parametrize("log", ["Doing analysis\n", CLEAN + CLEAN, "v(xdut.sr) = nan\n"])
def test_judge_refuses_a_log_without_one_core_value(log):
    with pytest.raises(opstart.BenchError, match="values of v"):
        opstart.judge(log)


def test_deck_holds_the_guesses_only_when_asked():
    with_guesses = opstart.deck("cells.spice", "ss", 2.97, 27, True)
    without = opstart.deck("cells.spice", "ss", 2.97, 27, False)
    assert "v(xdut.pg)=1.64 " in with_guesses
    assert ".nodeset" not in without
    assert "vtrim2 trim2 0 2.97" in without and "vtrim1 trim1 0 0" in without
    assert "vptrim3 ptrim3 0 2.97" in without and "vptrim0 ptrim0 0 0" in without


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert opstart.main([str(tmp_path / "nokit.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_models_of_an_unknown_process_fail():
    with pytest.raises(opstart.ngspice.NgspiceError, match="parameters_fet_nokit.spice is missing"):
        opstart.ngspice.split_models("nokit")


def test_models_of_an_unknown_resistor_corner_fail():
    with pytest.raises(opstart.ngspice.NgspiceError, match="resistor corner 'nokit'"):
        opstart.ngspice.split_models("tt", "nokit")


def test_models_of_the_high_resistor_corner():
    lines = opstart.ngspice.split_models("ss", "high")
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert sum("parameters_fet_ss.spice" in line for line in lines) == 1
    assert sum(line.endswith("parameters_res_high.spice") for line in lines) == 1
    assert sum(line.endswith("rescap/res_high__cap_high__lin.spice") for line in lines) == 1
