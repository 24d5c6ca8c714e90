"""Pair-trim calibration tests"""

import math
import subprocess
import sys
from functools import cache
from pathlib import Path

import pytest

from dintrel import calibrate, hand, ngspice
from dintrel.blocks import delay_bias

ROOT = Path(__file__).resolve().parents[1]
RUNS = ngspice.RUNS / "test_calibrate"
NETLIST = ROOT / "views" / "delay_bias" / "delay_bias.spice"
NS = 1e-9
SEED = 1


def table(offsets):
    seen = []

    def measure(code):
        seen.append(code)
        value = offsets[code]
        if value is None:
            raise calibrate.CalError(f"no edge at pcode {code}")
        return value
    return measure, seen


def linear(offset_ns, lsb_ns=4.0):
    return [(offset_ns - (code - 8) * lsb_ns) * NS for code in range(16)]


# The walk on stand-in tables
def test_monotonic_table_converges_stepping_up_when_unit_2_is_late():
    measure, seen = table(linear(9.0))
    result = calibrate.walk(measure)
    print(result)
    assert seen == [8, 9, 10, 11]
    assert result.code == 10 and result.steps == 3


def test_monotonic_table_steps_down_when_unit_1_is_late():
    measure, seen = table(linear(-5.0))
    result = calibrate.walk(measure)
    print(result)
    assert seen == [8, 7, 6]
    assert result.code == 7 and result.steps == 2


def test_better_of_the_last_two_codes_in_both_orders():
    # 9 is nearer than 10: +1 against -3 ns
    measure, _ = table(linear(5.0))
    assert calibrate.walk(measure).code == 9
    # 10 is nearer than 9: +3 against -1 ns
    measure, _ = table(linear(7.0))
    assert calibrate.walk(measure).code == 10
    # Stepping down: 7 is nearer than 6 (-1 against +3 ns), then 6 nearer than 7 (-3 against +1 ns)
    measure, _ = table(linear(-3.0))
    assert calibrate.walk(measure).code == 7
    measure, _ = table(linear(-7.0))
    assert calibrate.walk(measure).code == 6


def test_zero_offset_keeps_code_8():
    measure, seen = table(linear(0.0))
    result = calibrate.walk(measure)
    assert (result.code, result.steps, seen) == (8, 0, [8])


def test_wrong_way_step_fails():
    offsets = linear(6.0)
    offsets[9] = offsets[8] + 0.5 * NS
    measure, _ = table(offsets)
    with pytest.raises(calibrate.WalkFailure, match="wrong way") as failure:
        calibrate.walk(measure)

    # The walk stops at the better of its last two codes, 8 here
    assert calibrate.better_of_last_two(failure.value.history)[0] == 8


def test_stop_at_either_end_without_a_sign_change_fails():
    measure, seen = table(linear(40.0))
    with pytest.raises(calibrate.WalkFailure, match="reached pcode 15"):
        calibrate.walk(measure)
    assert seen[-1] == 15
    measure, seen = table(linear(-40.0))
    with pytest.raises(calibrate.WalkFailure, match="reached pcode 0"):
        calibrate.walk(measure)
    assert seen[-1] == 0


def test_missing_edge_fails_the_walk():
    offsets = linear(6.0)
    offsets[9] = None
    measure, _ = table(offsets)
    with pytest.raises(calibrate.CalError, match="no edge"):
        calibrate.walk(measure)


# DR-4: bits [1, 2, 8, 8] give a non-monotonic table that the walk crosses without a wrong-way step, and the LSB
# measured from the ends shows a residual over 1 LSB, where dividing by the walk's last step would give at most 0.5
def test_bits_1_2_8_8_leave_more_than_one_lsb():
    unit_ns, offset_ns = 3.0, 16.5
    units = [sum(weight for bit, weight in enumerate((1, 2, 8, 8)) if code >> bit & 1) for code in range(16)]
    offsets = [(offset_ns - (count - 8) * unit_ns) * NS for count in units]
    measure, seen = table(offsets)
    result = calibrate.walk(measure)
    lsb = calibrate.lsb_seconds(offsets[0], offsets[15])
    found = calibrate.figures(result, lsb)
    print(seen, found)
    assert found["residual_lsb"] > 1.0
    last_step = abs(offsets[seen[-1]] - offsets[seen[-2]])
    assert abs(dict(result.history)[result.code]) / last_step <= 0.5


def test_lsb_and_figures_by_hand():
    lsb = calibrate.lsb_seconds(30.0 * NS, -30.0 * NS)
    assert lsb == pytest.approx(4.0 * NS)
    result = calibrate.Walk(9, 1, [(8, 3.0 * NS), (9, -1.0 * NS)])
    found = calibrate.figures(result, lsb)
    assert found == {"residual_lsb": pytest.approx(0.25), "offset_untrimmed_lsb": pytest.approx(0.75), "code": 9,
                     "steps": 1, "walk_ok": 1}
    assert calibrate.figures(result, lsb, converged=False)["walk_ok"] == 0
    with pytest.raises(calibrate.CalError, match="does not speed unit 2 up"):
        calibrate.lsb_seconds(-30.0 * NS, 30.0 * NS)


# Edges
def test_rising_edge_interpolates():
    times = [0.0, 1.0, 2.0, 3.0]
    assert calibrate.rising_edge(times, [0.0, 0.0, 2.0, 3.3], 1.65, 0.5, 3.0) == pytest.approx(1.825)


def test_only_a_falling_edge_fails():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(calibrate.CalError, match="is high"):
        calibrate.rising_edge(times, [3.3, 3.3, 0.0, 0.0], 1.65, 0.0, 3.0)
    with pytest.raises(calibrate.CalError, match="does not rise"):
        calibrate.rising_edge(times, [0.0, 0.1, 0.0, 0.0], 1.65, 0.0, 3.0)
    with pytest.raises(calibrate.CalError, match="no point"):
        calibrate.rising_edge(times, [0.0] * 4, 1.65, 5.0, 6.0)


# Samples of a run
def test_summary_picks_the_worst_residual_in_both_orders():
    first = {"residual_lsb": 0.9, "offset_untrimmed_lsb": 1.0, "steps": 1, "cpu_s": 10.0, "walk_ok": 1}
    second = {"residual_lsb": 0.2, "offset_untrimmed_lsb": -3.0, "steps": 3, "cpu_s": 20.0, "walk_ok": 0}
    for results in ({1: first, 2: second}, {1: second, 2: first}):
        found = calibrate.summary(results)
        assert found["worst_residual_lsb"] == 0.9
        assert found["offset_mean_lsb"] == pytest.approx(-1.0)
        assert found["offset_sigma_lsb"] == pytest.approx(math.sqrt(8.0))
        assert found["steps_max"] == 3 and found["cpu_s_mean"] == pytest.approx(15.0)
        assert found["walks_failed"] == 1


# libngspice
def test_a_garbled_deck_fails(tmp_path):
    code = ("import sys; from dintrel import calibrate\n"
            f"simulator = calibrate.Simulator({str(tmp_path / 'ngspice.log')!r})\n"
            "simulator.circuit(['* garbled', 'x1 a b nokit_cell', 'v1 a 0 1'])\n"
            "simulator.command('op')\n")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    print(result.stderr[-400:])
    assert result.returncode != 0 and "CalError" in result.stderr


def test_missing_library_fails(tmp_path):
    with pytest.raises(calibrate.CalError, match="cannot load"):
        calibrate.Simulator(tmp_path / "ngspice.log", library="libnokit_ngspice.so")


# One sample of the schematic in its own process, with and without mismatch
@cache
def schematic_sample(mismatch):
    folder = RUNS / ("seed" if mismatch else "nominal")
    folder.mkdir(parents=True, exist_ok=True)
    header = calibrate.schematic_header(folder, SEED)
    if not mismatch:
        header.write_text(header.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    command = [sys.executable, "-m", "dintrel.calibrate", "sample", "--header", str(header), "--netlist",
               str(NETLIST), "--vdd", "3.3", "--folder", str(folder), "--options", calibrate.SCHEMATIC_OPTIONS]
    print(f"calibrating the schematic in {folder}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0, result.stderr[-2000:]
    return header, ngspice.parse(result.stdout), result.stdout


def test_final_code_reproduced_by_a_plain_deck():
    header, values, text = schematic_sample(True)
    code = int(values["code"])
    trim = int(next(line for line in text.splitlines() if "trim code" in line).split("trim code")[1].split(",")[0])
    kept = [line for line in text.splitlines() if f"pcode {code:2d}," in line][-1]
    walked = float(kept.split("t2 - t1")[1].split("ns")[0])
    deck = calibrate.measure_deck(header, NETLIST, 3.3, trim, code, calibrate.SCHEMATIC_OPTIONS)
    plain = ngspice.run(deck, RUNS / "plain", expect=["difference_ns"])["difference_ns"]
    print(f"pcode {code}, trim code {trim}: t2 - t1 {walked:+.3f} ns in the walk, {plain:+.3f} ns in a plain deck")
    assert abs(plain - walked) < 0.1


def test_measured_lsb_against_hand():
    _, values, _ = schematic_sample(False)
    composite = delay_bias.load()
    _, lsb_current, sink_current = delay_bias.pair_trim_currents(composite, 2.0e-6)
    threshold = delay_bias.detector_threshold(composite, 3.3)
    cap = composite["cap1"]["capacitor"]
    capacitance = hand.mim_capacitance(cap["w"], cap["l"]) + delay_bias.X_DEVICE_FARADS
    expected = hand.pair_lsb(capacitance, calibrate.VC_VOLTS, threshold, lsb_current, sink_current) * 1e9
    print(f"LSB {values['lsb_ns']:.3f} ns measured, {expected:.3f} ns by hand (C {capacitance * 1e12:.4f} pF, "
          f"Vth {threshold:.3f} V, I_pLSB {lsb_current * 1e9:.2f} nA, I1 {sink_current * 1e6:.4f} uA)")
    assert abs(values["lsb_ns"] / expected - 1) < 0.2
    assert values["code"] == 8 and abs(values["offset_untrimmed_lsb"]) < 0.1


def test_hand_lsb_by_hand():
    # 1.05 pF, 1.2 V over the threshold, 16 nA over (2.4 uA)^2
    assert hand.pair_lsb(1.05e-12, 2.5, 1.3, 16e-9, 2.4e-6) == pytest.approx(1.05e-12 * 1.2 * 16e-9 / 5.76e-12)
    with pytest.raises(hand.HandError):
        hand.pair_lsb(1.05e-12, 1.0, 1.3, 16e-9, 2.4e-6)


# The command bench
def cal_bench():
    sys.path.insert(0, str(ROOT / "benches" / "delay_bias"))
    import cal
    return cal


def test_bench_refuses_missing_inputs(capsys):
    assert cal_bench().main({}) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_refuses_a_cell_with_other_ports(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_bias VDD VSS OUT1\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    environment = {"SIGNOFF_CORNER": "tt_3v30", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"}
    assert cal_bench().main(environment) == 1
    assert "has ports" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", [2.97, 3.63])
def test_operating_point_guess_follows_the_corner_supply(vdd):
    lines = calibrate.deck("header.spice", "cell.spice", calibrate.SEARCH_VDD, guess_vdd=vdd)
    guess = lines[-1]
    print(guess)
    assert f"vsup vdd 0 {calibrate.SEARCH_VDD:g}" in lines
    assert guess == delay_bias.nodeset(vdd) and guess != delay_bias.nodeset(calibrate.SEARCH_VDD)
    assert f"v(xdut.pg)={vdd - delay_bias.NODESET_BELOW_VDD['xdut.pg']:.4g}" in guess
