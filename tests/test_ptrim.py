"""Pair-trim bench: slope arithmetic, the netlist's X wiring, and runs on a stand-in"""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from dintrel import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ptrim"
RUNS = ngspice.RUNS / "test_ptrim"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FIGURES = ["pair_ratio_err_pct", "ptrim_monotonic", "ptrim_lsb_na", "x1_wiring_ff", "x2_wiring_ff"]
RATIO_LIMIT_PCT = 0.3

spec = importlib.util.spec_from_file_location("bench_ptrim", ROOT / "benches" / "delay_bias" / "ptrim.py")
ptrim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ptrim)


# Slope arithmetic
def test_pair_ratio_hand_point():
    # t1 400 ns on 1.05 pF, t2 410 ns on 1.06 pF: I1 = 2.1 uA, I2 = 0.848 pC / 410 ns = 2.068293 uA
    first, second = ptrim.currents([400e-9], 1.05e-12)[0], ptrim.currents([410e-9], 1.06e-12)[0]
    ratio = ptrim.pair_ratio(400e-9, 410e-9, 1.05e-12, 1.06e-12)
    print(f"I1 {first * 1e9:.3f} nA, I2 {second * 1e9:.3f} nA, ratio {ratio:.8f}")
    assert first == pytest.approx(2.1e-6, rel=1e-12)
    assert second == pytest.approx(2.0682927e-6, rel=1e-7)
    assert ratio == pytest.approx(424 / 430.5, rel=1e-12)
    assert ratio == pytest.approx(0.9849013, rel=1e-7)
    assert ptrim.ratio_error_pct(ratio) == pytest.approx(1.509872, abs=1e-6)


@pytest.mark.parametrize("t1, t2, c1, c2, expected", [
    (400e-9, 410e-9, 1.05e-12, 1.05e-12, 400 / 410),
    (410e-9, 400e-9, 1.05e-12, 1.05e-12, 410 / 400),
    (400e-9, 400e-9, 1.05e-12, 1.07e-12, 1.07 / 1.05),
    (400e-9, 400e-9, 1.07e-12, 1.05e-12, 1.05 / 1.07),
], ids=["unit2_slower", "unit1_slower", "x2_heavier", "x1_heavier"])
def test_pair_ratio_in_both_orders(t1, t2, c1, c2, expected):
    ratio = ptrim.pair_ratio(t1, t2, c1, c2)
    print(f"t1 {t1 * 1e9:g} ns, t2 {t2 * 1e9:g} ns, C1 {c1 * 1e15:g} fF, C2 {c2 * 1e15:g} fF: ratio {ratio:.6f}")
    assert ratio == pytest.approx(expected, rel=1e-12)
    assert ptrim.ratio_error_pct(ratio) == pytest.approx(100 * abs(expected - 1), rel=1e-9)


@pytest.mark.parametrize("ratio, over", [(1.0029, False), (1.0031, True), (0.9971, False), (0.9969, True)])
def test_ratio_error_at_the_limit(ratio, over):
    error = ptrim.ratio_error_pct(ratio)
    print(f"ratio {ratio}: {error:.4f} %")
    assert (error > RATIO_LIMIT_PCT) == over


@pytest.mark.parametrize("values", [
    (0.0, 400e-9, 1e-12, 1e-12), (400e-9, -1e-9, 1e-12, 1e-12), (400e-9, 400e-9, float("nan"), 1e-12),
    (400e-9, 400e-9, 1e-12, None),
])
def test_pair_ratio_refuses_a_bad_input(values):
    with pytest.raises(ptrim.BenchError, match="not a positive"):
        ptrim.pair_ratio(*values)


def test_currents_refuse_a_bad_capacitance():
    with pytest.raises(ptrim.BenchError, match="capacitance"):
        ptrim.currents([400e-9], 0.0)


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 3.0, 4.0], 1),
    ([2.0, 1.0, 3.0, 4.0], 0),
    ([1.0, 2.0, 4.0, 3.0], 0),
    ([1.0, 1.0, 2.0, 3.0], 0),
    ([4.0, 3.0, 2.0, 1.0], 0),
], ids=["rising", "drop_at_first", "drop_at_last", "flat_step", "falling"])
def test_rising(values, expected):
    assert ptrim.rising(values) == expected


def test_mean_step_hand_point():
    # 2000 nA to 2180 nA over 15 steps
    values = [2000e-9 + 12e-9 * pcode for pcode in range(16)]
    values[7] += 5e-9
    assert ptrim.mean_step(values) == pytest.approx(12e-9, rel=1e-9)


@pytest.mark.parametrize("function", [ptrim.rising, ptrim.mean_step])
def test_a_single_value_holds_no_step(function):
    with pytest.raises(ptrim.BenchError, match="no step"):
        function([1.0])


# Crossings
TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]


def test_falling_crossing_interpolates():
    values = [3.0, 3.0, 2.9, 2.5, 2.1, 1.9, 1.9]
    assert ptrim.falling_crossing(TIMES, values, 2.8, 0.5, 6.0) == pytest.approx(2.25)
    assert ptrim.falling_crossing(TIMES, values, 2.0, 0.5, 6.0) == pytest.approx(4.5)
    assert ptrim.fall_time(TIMES, values, 0.5, 6.0) == pytest.approx(2.25)


def test_falling_crossing_skips_a_rise_and_an_early_fall():
    values = [2.0, 3.0, 3.0, 2.0, 3.0, 3.0, 1.0]
    assert ptrim.falling_crossing(TIMES, values, 2.5, 0.0, 6.0) == pytest.approx(2.5)
    assert ptrim.falling_crossing(TIMES, values, 2.5, 3.0, 6.0) == pytest.approx(5.25)


@pytest.mark.parametrize("values, start, stop", [
    ([3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0], 0.0, 6.0),
    ([3.0, 3.0, 2.9, 2.5, 2.1, 1.9, 1.9], 0.0, 4.0),
    ([3.0, 2.0, 1.0, 1.0, 1.0, 1.0, 1.0], 2.0, 6.0),
], ids=["never", "after_the_window", "before_the_window"])
def test_a_missing_fall_fails(values, start, stop):
    with pytest.raises(ptrim.BenchError, match="no fall through 2 V"):
        ptrim.fall_time(TIMES, values, start, stop)


def test_check_core():
    times = [0.0, ptrim.cycle_start(0), ptrim.cycle_start(1)]
    assert ptrim.check_core(times, [0.0, 0.084, 0.086]) == pytest.approx((84.0, 86.0))
    for volts in ([0.0, 0.019, 0.085], [0.0, 0.085, 1.01]):
        with pytest.raises(ptrim.BenchError, match="core is off"):
            ptrim.check_core(times, volts)
    with pytest.raises(ptrim.BenchError, match="no point"):
        ptrim.check_core(times[:1], [0.085])


# Trim sources
def pwl_value(source, time):
    words = re.search(r"pwl\(([^)]*)\)", source).group(1).split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def test_bit_sources_step_pcode_between_start_and_smp():
    sources = [ptrim.bit_source(f"vptrim{bit}", bit, 3.3) for bit in range(4)]
    for pcode in range(ptrim.PCODES):
        begin = ptrim.cycle_start(pcode)
        for moment in (begin, begin + ptrim.START_US[0] * 1e-6, begin + ptrim.START_US[1] * 1e-6):
            found = sum(round(pwl_value(source, moment) / 3.3) << bit for bit, source in enumerate(sources))
            assert found == pcode, f"pcode {pcode} at {moment * 1e6:.3f} us reads {found}"

    # Every change lies after START falls and ends before SMP rises
    for source in sources:
        words = re.search(r"pwl\(([^)]*)\)", source).group(1).split()
        for time in map(float, words[2::2]):
            phase = (time - ptrim.cycle_start(0)) * 1e6 % ptrim.CYCLE_US
            assert ptrim.START_US[1] < phase < ptrim.CYCLE_US, f"{source.split()[0]} changes at {time * 1e6:.4f} us"


# Wiring on X
NETLIST = """\
* wiring stand-in
.subckt other X1 VSS
cstray X1 VSS 100f
.ends
.subckt delay_bias VDD VSS X1PORT
xcap1 {x1} VSS mim
xcap2 X2 VSS mim
C0 {x1} VSS 1.5f
C1 VDD {x1} 0.25F
C2 {x1} X2
+ 0.1e-15
C3 X2 VSS 2fF
C4 {x1} {x1} 5f
c5 X2 VDD c=0.1f
.ends
"""


@pytest.mark.parametrize("name", ["X1", "x1", "xcap1_TOP", "xunit1_p/X1"])
def test_wiring_hand_point(name):
    # X1: 1.5 + 0.25 + 0.1 fF, the self-loop C4 left out; X2: 0.1 + 2 + 0.1 fF
    found = ptrim.wiring(NETLIST.format(x1=name))
    print(f"{name}: " + ", ".join(f"{net} {value * 1e15:.4f} fF" for net, value in found.items()))
    assert found["X1"] == pytest.approx(1.85e-15, rel=1e-12)
    assert found["X2"] == pytest.approx(2.2e-15, rel=1e-12)


def test_wiring_of_an_extracted_excerpt():
    # x1: 0.35777 + 75.5757 + 6.42342 fF; x2: 0.37277 + 75.2381 + 5.80813 fF
    text = (CASES / "extracted_excerpt.spice").read_text()
    found = ptrim.wiring(text)
    assert found["X1"] == pytest.approx(82.35689e-15, rel=1e-9)
    assert found["X2"] == pytest.approx(81.419e-15, rel=1e-9)

    # A device named X1 is not the net
    with pytest.raises(ptrim.BenchError, match="no net X1"):
        ptrim.wiring(re.sub(r"\bx1\b", "xa", text))


def test_wiring_of_the_schematic_is_zero():
    found = ptrim.wiring((ROOT / "views" / "delay_bias" / "delay_bias.spice").read_text())
    assert found == {"X1": 0.0, "X2": 0.0}


@pytest.mark.parametrize("text, word", [
    (NETLIST.format(x1="XA"), "no net X1"),
    (NETLIST.format(x1="X1").replace("xcap2 X2 VSS mim", "xcap2 xcap2_TOP VSS mim"), "names X2 as"),
    (NETLIST.format(x1="X1").replace("0.25F", "0.25Q"), "not a SPICE number"),
    (NETLIST.format(x1="X1").replace("C3 X2 VSS 2fF", "C3 X2 VSS"), "short of two nodes"),
    (NETLIST.format(x1="X1").replace("delay_bias", "delay_bias_top"), "no .subckt delay_bias"),
    (NETLIST.format(x1="X1").rsplit(".ends", 1)[0], "has no .ends"),
    ("+ C0 X1 VSS 1f\n", "continuation"),
], ids=["net_missing", "net_split", "value_garbled", "line_short", "cell_missing", "ends_missing",
        "continuation_first"])
def test_wiring_refuses_a_garbled_netlist(text, word):
    with pytest.raises(ptrim.BenchError, match=word):
        ptrim.wiring(text)


@pytest.mark.parametrize("word, value", [("2.00218f", 2.00218e-15), ("0", 0.0), ("1.5e-15", 1.5e-15), ("1meg", 1e6),
                                         ("3pF", 3e-12), ("-.5u", -0.5e-6)])
def test_spice_value(word, value):
    assert ptrim.spice_value(word) == pytest.approx(value, rel=1e-12)


# Bench on a stand-in
def stand_in(folder, wires=(0.0, 0.0), **values):
    text = (CASES / "pair.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:.9g}", text, flags=re.MULTILINE)
        assert count == 1, f"pair.spice holds no .param {key}"
    for unit, farads in enumerate(wires, 1):
        text, count = re.subn(rf"^cwire{unit} X{unit} VSS \S+$", f"cwire{unit} X{unit} VSS {farads * 1e15:.6g}f",
                              text, flags=re.MULTILINE)
        assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pair.spice"
    path.write_text(text)
    return path


def run_bench(name, netlist, capsys, header=None):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    if header is None:
        header = folder / "header.spice"
        folder.mkdir(parents=True)
        header.write_text("* stand-in header\n.temp 27\n.param vdd=3.3\n")
    environment = {"SIGNOFF_CORNER": "tt_3v30", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}
    print(f"running the ptrim bench on {netlist} in {folder}")
    status = ptrim.main(environment)
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, dict((name, float(value)) for name, value in FIGURE.findall(output.out)), output.err


@pytest.mark.parametrize("ratio", [1.0029, 1.0031, 0.9969])
def test_bench_reads_the_pair_ratio(tmp_path, capsys, ratio):
    status, figures, _ = run_bench(f"ratio_{ratio}", stand_in(tmp_path, ratio=ratio), capsys)
    assert status == 0
    assert list(figures) == FIGURES
    assert figures["pair_ratio_err_pct"] == pytest.approx(100 * abs(ratio - 1), abs=2e-4)
    assert (figures["pair_ratio_err_pct"] > RATIO_LIMIT_PCT) == (abs(ratio - 1) > 0.003)
    assert figures["ptrim_monotonic"] == 1
    assert figures["ptrim_lsb_na"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("wires", [(30e-15, 10e-15), (10e-15, 30e-15)], ids=["x1_heavier", "x2_heavier"])
def test_bench_corrects_for_the_wiring(tmp_path, capsys, wires):
    # Equal currents on unequal capacitors: uncorrected, the fall times alone would read about 1.9 % apart
    status, figures, _ = run_bench(f"wiring_{wires[0] * 1e15:g}", stand_in(tmp_path, wires), capsys)
    assert status == 0
    assert figures["x1_wiring_ff"] == pytest.approx(wires[0] * 1e15, abs=1e-4)
    assert figures["x2_wiring_ff"] == pytest.approx(wires[1] * 1e15, abs=1e-4)
    assert figures["pair_ratio_err_pct"] == pytest.approx(0, abs=2e-4)


@pytest.mark.parametrize("drop_code", [1, 15], ids=["first_step", "last_step"])
def test_bench_flags_a_falling_step(tmp_path, capsys, drop_code):
    status, figures, _ = run_bench(f"drop_{drop_code}", stand_in(tmp_path, drop_code=drop_code, drop=13e-9), capsys)
    assert status == 0
    assert figures["ptrim_monotonic"] == 0

    # The same step 2 nA short of a drop still rises
    status, figures, _ = run_bench(f"short_{drop_code}", stand_in(tmp_path, drop_code=drop_code, drop=10e-9), capsys)
    assert status == 0
    assert figures["ptrim_monotonic"] == 1


@pytest.mark.parametrize("case, word", [
    ("core_off", "core is off"),
    ("core_false", "core is off"),
    ("edge_missing", "X2 at pcode 5: no fall"),
    ("net_missing", "no net X2"),
    ("netlist_garbled", "not a SPICE number"),
    ("ports_wrong", "has ports"),
    ("header_missing", "missing"),
    ("netlist_broken", "ngspice"),
])
def test_bench_fails_without_figures(tmp_path, capsys, case, word):
    values = {"core_off": {"sr_volts": 0.005}, "core_false": {"sr_volts": 2.0}, "edge_missing": {"dead_code": 5}}
    netlist = stand_in(tmp_path, **values.get(case, {}))
    text = netlist.read_text()
    header = None
    if case == "net_missing":
        text = text.replace("X2", "XB")
    elif case == "netlist_garbled":
        text = text.replace("cwire2 X2 VSS 0f", "cwire2 X2 VSS 0q")
    elif case == "ports_wrong":
        text = text.replace("OUT1 OUT2\n", "OUT2 OUT1\n", 1)
    elif case == "header_missing":
        header = tmp_path / "absent.spice"
    elif case == "netlist_broken":
        text = text.replace("xcap2 X2 VSS pair_mim", "xcap2 X2 VSS no_such_cell")
    netlist.write_text(text)
    status, figures, errors = run_bench(f"broken_{case}", netlist, capsys, header)
    assert status == 1
    assert figures == {}
    assert "ptrim: error:" in errors and word in errors


# Operating-point guesses, shared by the decks that start from a DC solution (case OP-1)
NODESET_WORD = re.compile(r"v\(([\w.]+)\)=(\{vdd-)?([\d.]+)\}?")


def deck_nodeset(text, vdd):
    logical = re.sub(r"\n\+", " ", text)
    lines = [line for line in logical.splitlines() if line.startswith(".nodeset ")]
    assert len(lines) == 1
    return {net: vdd - float(volts) if below else float(volts)
            for net, below, volts in NODESET_WORD.findall(lines[0])}


@pytest.mark.parametrize("vdd", [2.97, 3.63])
def test_decks_share_the_operating_point_guesses(vdd):
    ours = deck_nodeset(ptrim.deck("header.spice", "cells.spice", vdd), vdd)
    assert len(ours) == 16
    assert ours["xdut.pg"] == pytest.approx(vdd - 1.33)
    for bench in ("vcdu", "steps"):
        theirs = deck_nodeset((ROOT / "benches" / "delay_bias" / f"{bench}.sp").read_text(), vdd)
        assert theirs == pytest.approx(ours), bench


def test_operating_point_guesses_name_nets_of_the_top_cell():
    # ngspice only warns about a guess on a missing node, so a renamed label would drop it silently
    script = (ROOT / "views" / "delay_bias" / "delay_bias.tcl").read_text()
    top = script[script.rindex("\nload delay_bias\n"):]
    labels = set(re.findall(r"^label (\w+) ", top, re.MULTILINE))
    for net in deck_nodeset(ptrim.deck("header.spice", "cells.spice", 3.3), 3.3):
        name = net.removeprefix("xdut.").upper()
        assert name in labels if net.startswith("xdut.") else name in ptrim.trimreach.PORTS, net
