"""delay_bias benches on behavioural stand-ins"""

import math
import re
from pathlib import Path

import pytest

from dintrel import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "delay_bias"
RUNS = ngspice.RUNS / "test_delay_bias_benches"
TARGET = 2e-6
SUPPLIES = [3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6]

# The reference stand-in: LSB times (base + weighted bits + a jump from one code up), scaled by the supply
REFERENCE = {
    "ref_lsb": 40e-9, "ref_base": 36, "ref_w0": 1, "ref_w1": 2, "ref_w2": 4, "ref_w3": 8, "ref_w4": 16,
    "ref_jump": 0, "ref_jump_code": 0, "ref_slope": 0, "ref_curve": 0, "ref_core_mv": 85,
}

# The start-up stand-in: 40 nA (36 + code) reached exponentially, a delay after VDD passes 90 %
STARTUP = {"start_delay_us": 2, "start_tau_us": 2, "start_window": 1, "start_core_mv": 85}

# Limits of the rows that these benches feed
LIMITS = {
    "iref_ua": (1.94, 2.06), "dnl_lsb": (None, 0.5), "monotonic": (1, None), "range_down_pct": (20, None),
    "range_up_pct": (20, None), "sens_pct_per_v": (None, 3.0), "started": (1, None), "t_start_us": (None, 20),
}


def deck(bench, cell_text, vdd, params):
    lines = (ROOT / "benches" / "delay_bias" / f"{bench}.sp").read_text().splitlines()
    settings = [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join([lines[0], f".param vdd={vdd:g}", *settings, cell_text, *lines[1:]]) + "\n"


def run(bench, cell, name, expect, vdd=3.3, **params):
    folder = RUNS / f"{bench}_{name}"
    print(f"running {bench}.sp on {cell} ({name}) in {folder}")
    return ngspice.run(deck(bench, (CASES / cell).read_text(), vdd, params), folder, expect=expect)


def reference(**changes):
    unknown = set(changes) - set(REFERENCE)
    assert not unknown, f"no such stand-in parameter: {unknown}"
    return {**REFERENCE, **changes}


def passes(figure, value):
    low, high = LIMITS[figure]
    return (low is None or value >= low) and (high is None or value <= high)


def current(params, code, vdd=3.3):
    units = params["ref_base"] + sum(params[f"ref_w{bit}"] for bit in range(5) if code >> bit & 1)
    if code >= params["ref_jump_code"]:
        units += params["ref_jump"]
    offset = vdd - 3.3
    return params["ref_lsb"] * units * (1 + params["ref_slope"] * offset + params["ref_curve"] * offset ** 2)


def trim_figures(params):
    currents = [current(params, code) for code in range(32)]
    lsb = (currents[31] - currents[0]) / 31
    steps = [high - low for low, high in zip(currents, currents[1:])]
    errors = [abs(step / lsb - 1) for step in steps]
    return {
        "dnl_lsb": max(errors),
        "worst_step": errors.index(max(errors)),
        "monotonic": int(min(steps) > 0),
        "range_down_pct": 100 * (currents[16] - currents[0]) / currents[16],
        "range_up_pct": 100 * (currents[31] - currents[16]) / currents[16],
    }


def nearest_code(params):
    misses = [abs(current(params, code) - TARGET) for code in range(32)]
    return misses.index(min(misses))


def line_sensitivity(params):
    currents = [current(params, 16, vdd) for vdd in SUPPLIES]
    steps = [abs(high - low) for low, high in zip(currents, currents[1:])]
    return 100 * max(steps) / (currents[3] * 0.1)


# trim.sp

@pytest.mark.parametrize("name, changes, worst_step, over", [
    ("ideal", {}, None, False),
    ("early_just_under", {"ref_jump": 0.52, "ref_jump_code": 1}, 0, False),
    ("early_just_over", {"ref_jump": 0.53, "ref_jump_code": 1}, 0, True),
    ("middle_just_under", {"ref_w4": 16.52}, 15, False),
    ("middle_just_over", {"ref_w4": 16.53}, 15, True),
    ("lsb_light", {"ref_w0": 0.7}, None, False),
])
def test_trim_dnl(name, changes, worst_step, over):
    params = reference(**changes)
    values = run("trim", "reference.spice", name, ["dnl_lsb", "monotonic", "core_mv"], **params)
    expected = trim_figures(params)
    print(f"{name}: deck {values['dnl_lsb']:.4f} LSB, expected {expected['dnl_lsb']:.4f} LSB "
          f"at step {expected['worst_step']}")
    if worst_step is not None:
        assert expected["worst_step"] == worst_step
    assert values["dnl_lsb"] == pytest.approx(expected["dnl_lsb"], abs=1e-4)
    assert values["monotonic"] == 1
    assert passes("dnl_lsb", values["dnl_lsb"]) != over
    assert values["core_mv"] == pytest.approx(85)


@pytest.mark.parametrize("name, changes", [
    ("drop_at_8", {"ref_jump": -1.2, "ref_jump_code": 8}),
    ("msb_short", {"ref_w4": 14.8}),
])
def test_trim_flags_a_falling_step(name, changes):
    params = reference(**changes)
    values = run("trim", "reference.spice", name, ["dnl_lsb", "monotonic"], **params)
    expected = trim_figures(params)
    print(f"{name}: monotonic {values['monotonic']:g}, DNL {values['dnl_lsb']:.4f} LSB")
    assert expected["monotonic"] == 0
    assert values["monotonic"] == 0
    assert values["dnl_lsb"] == pytest.approx(expected["dnl_lsb"], abs=1e-4)


@pytest.mark.parametrize("base, down_passes, up_passes", [(36, True, True), (60, True, False), (65, False, False)])
def test_trim_range(base, down_passes, up_passes):
    params = reference(ref_base=base)
    values = run("trim", "reference.spice", f"base_{base}", ["range_down_pct", "range_up_pct", "i16_ua"], **params)
    expected = trim_figures(params)
    print(f"base {base}: down {values['range_down_pct']:.3f} %, up {values['range_up_pct']:.3f} %")
    assert values["range_down_pct"] == pytest.approx(expected["range_down_pct"], abs=1e-4)
    assert values["range_up_pct"] == pytest.approx(expected["range_up_pct"], abs=1e-4)
    assert values["i16_ua"] == pytest.approx(1e6 * current(params, 16), abs=1e-6)
    assert passes("range_down_pct", values["range_down_pct"]) == down_passes
    assert passes("range_up_pct", values["range_up_pct"]) == up_passes


# iref.sp

@pytest.mark.parametrize("name, base, code", [
    ("on_code", 36, 14),
    ("lower_nearer", 35.7, 14),
    ("upper_nearer", 36.3, 14),
    ("lower_by_a_hair", 35.51, 14),
    ("upper_by_a_hair", 35.49, 15),
])
def test_iref_picks_the_nearest_code(name, base, code):
    params = reference(ref_base=base)
    values = run("iref", "reference.spice", name, ["iref_ua", "code", "core_mv"], **params)
    print(f"{name}: code {values['code']:g}, {values['iref_ua']:.5f} uA")
    assert nearest_code(params) == code
    assert values["code"] == code
    assert values["iref_ua"] == pytest.approx(1e6 * current(params, code), abs=1e-6)


def test_iref_searches_at_3v30_and_measures_at_the_corner():
    params = reference(ref_slope=0.05)
    values = run("iref", "reference.spice", "corner_2v97", ["iref_ua", "code"], vdd=2.97, **params)
    at_corner = [abs(current(params, code, 2.97) - TARGET) for code in range(32)]
    print(f"code {values['code']:g}, {values['iref_ua']:.5f} uA at 2.97 V")
    assert at_corner.index(min(at_corner)) != nearest_code(params)
    assert values["code"] == nearest_code(params) == 14
    assert values["iref_ua"] == pytest.approx(1e6 * current(params, 14, 2.97), abs=1e-6)


# line.sp

@pytest.mark.parametrize("name, slope, curve, over", [
    ("flat", 0, 0, False),
    ("slope_just_under", 0.0299, 0, False),
    ("slope_just_over", 0.0301, 0, True),
    ("falling_just_over", -0.0301, 0, True),
    ("bowed_just_under", 0.01, 0.039, False),
    ("bowed_just_over", 0.01, 0.041, True),
])
def test_line_sensitivity(name, slope, curve, over):
    params = reference(ref_slope=slope, ref_curve=curve)
    values = run("line", "reference.spice", name, ["sens_pct_per_v", "iref_ua", "core_mv"], **params)
    expected = line_sensitivity(params)
    print(f"{name}: deck {values['sens_pct_per_v']:.4f} %/V, expected {expected:.4f} %/V")
    assert values["sens_pct_per_v"] == pytest.approx(expected, abs=1e-4)
    assert values["iref_ua"] == pytest.approx(1e6 * current(params, 16), abs=1e-6)
    assert passes("sens_pct_per_v", values["sens_pct_per_v"]) != over


@pytest.mark.parametrize("vdd", [2.97, 3.63])
def test_line_ignores_the_corner_supply(vdd):
    params = reference(ref_slope=0.0299)
    values = run("line", "reference.spice", f"corner_{vdd:g}", ["sens_pct_per_v", "iref_ua"], vdd=vdd, **params)
    print(f"corner at {vdd:g} V: {values['sens_pct_per_v']:.4f} %/V")
    assert values["sens_pct_per_v"] == pytest.approx(line_sensitivity(params), abs=1e-4)
    assert values["iref_ua"] == pytest.approx(1e6 * current(params, 16), abs=1e-6)


# startup.sp

def settling_us(params):
    return params["start_delay_us"] + params["start_tau_us"] * math.log(100)


@pytest.mark.parametrize("name, delay, started, prompt", [
    ("prompt", 2, 1, True),
    ("late", 30, 1, False),
    ("too_late", 195, 0, False),
])
def test_startup(name, delay, started, prompt):
    params = {**STARTUP, "start_delay_us": delay}
    values = run("startup", "startup.spice", name,
                 ["started", "t_start_us", "final_fast_ua", "final_slow_ua", "core_mv"], **params)
    expected = settling_us(params)
    print(f"{name}: started {values['started']:g}, {values['t_start_us']:.3f} us, expected {expected:.3f} us")
    assert values["started"] == started
    # The deck takes the first sample inside the band, one step of at most 1 us after the crossing
    assert expected <= values["t_start_us"] <= expected + 1.0
    assert passes("t_start_us", values["t_start_us"]) == prompt
    assert values["final_fast_ua"] == values["final_slow_ua"] == pytest.approx(40e-3 * 52, abs=1e-6)


@pytest.mark.parametrize("name, params", [
    ("never", {**STARTUP, "start_delay_us": 1e6}),
    ("fast_ramp_only", {**STARTUP, "start_window": 100e-6}),
])
def test_startup_stuck_at_zero(name, params):
    values = run("startup", "startup.spice", name, ["started", "t_start_us", "core_mv"], **params)
    print(f"{name}: started {values['started']:g}, {values['t_start_us']:g} us, core {values['core_mv']:g} mV")
    assert values["started"] == 0
    assert values["core_mv"] < 20
    assert not passes("t_start_us", values["t_start_us"])


# Core off

@pytest.mark.parametrize("bench, figures", [
    ("iref", ["iref_ua"]),
    ("trim", ["dnl_lsb", "monotonic", "range_down_pct", "range_up_pct"]),
    ("line", ["sens_pct_per_v"]),
])
def test_core_off_fails_the_row(bench, figures):
    values = run(bench, "reference.spice", "core_off", figures + ["core_mv"], **reference(ref_core_mv=5))
    print(f"{bench}: core {values['core_mv']:g} mV, " + ", ".join(f"{name} {values[name]:g}" for name in figures))
    assert values["core_mv"] == pytest.approx(5)
    for name in figures:
        assert not passes(name, values[name]), name

    # The same stand-in with its core running passes
    values = run(bench, "reference.spice", "core_on", figures, **reference())
    for name in figures:
        assert passes(name, values[name]), name


CORE_FIGURES = {
    "iref": ("reference.spice", "ref_core_mv", ["iref_ua"]),
    "trim": ("reference.spice", "ref_core_mv", ["dnl_lsb", "monotonic", "range_down_pct", "range_up_pct"]),
    "line": ("reference.spice", "ref_core_mv", ["sens_pct_per_v"]),
    "startup": ("startup.spice", "start_core_mv", ["started", "t_start_us"]),
}


@pytest.mark.parametrize("bench", list(CORE_FIGURES))
@pytest.mark.parametrize("core_mv, reruns", [(-800, 1), (2000, 0), (5000, 1)])
def test_a_spurious_core_is_rerun_and_fails(bench, core_mv, reruns):
    cell, knob, figures = CORE_FIGURES[bench]
    params = reference(**{knob: core_mv}) if cell == "reference.spice" else {**STARTUP, knob: core_mv}
    name = f"spurious_{core_mv}"
    values = run(bench, cell, name, figures + ["core_mv"], **params)
    log = (RUNS / f"{bench}_{name}" / "ngspice.log").read_text()
    found = log.count("core resistor outside the supplies")
    shown = ", ".join(f"{figure} {values[figure]:g}" for figure in figures)
    print(f"{bench}: v(sr) at {core_mv} mV, {found} reruns, {shown}")
    # Each ramp of the start-up bench is a run of its own, and the iref bench runs three transients
    assert found == reruns * {"startup": 2, "iref": 3}.get(bench, 1)
    for figure in figures:
        assert not passes(figure, values[figure]), figure


@pytest.mark.parametrize("bench, cell, params", [
    ("iref", "reference.spice", REFERENCE),
    ("trim", "reference.spice", REFERENCE),
    ("line", "reference.spice", REFERENCE),
    ("startup", "startup.spice", STARTUP),
])
def test_a_cell_without_the_core_net_fails_the_run(bench, cell, params):
    text = re.sub(r"\bsr\b", "sense", (CASES / cell).read_text())
    print(f"running {bench}.sp on {cell} without its sr net")
    with pytest.raises(ngspice.NgspiceError) as failure:
        ngspice.run(deck(bench, text, 3.3, params), RUNS / f"{bench}_no_sr")
    print(failure.value)
