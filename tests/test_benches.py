"""Bench arithmetic on stand-in cells"""

import re
from pathlib import Path

import pytest

from dintrel import ngspice

ROOT = Path(__file__).resolve().parents[1]
RUNS = ngspice.RUNS / "test_benches"
BINARY = [1, 2, 4, 8, 16]
UNIT = 40e-9
BASE = 36

# A stand-in array: a controlled current of BASE units plus the weight of every bit whose TRIM is high
STAND_IN_ARRAY = """\
.subckt bwarray_p5 in out trim0 trim1 trim2 trim3 trim4 vdd vss
rin in vss 1meg
bout vdd out i = {unit} * ({base} + {terms})
.ends
"""

STAND_IN_RESISTORS = """\
.subckt resarray_x8 a mid b vss
rupper a mid {upper}
rlower mid b {lower}
.ends
"""


def bench(name, deck, cell):
    text = (ROOT / "benches" / name / deck).read_text()
    lines = text.splitlines()
    return "\n".join([lines[0], ".param vdd=3.3", cell, *lines[1:]]) + "\n"


def array_deck(weights):
    terms = " + ".join(f"{weight:g} * (v(trim{bit}) > 1.65 ? 1 : 0)" for bit, weight in enumerate(weights))
    return bench("bwarray_p5", "dnl.sp", STAND_IN_ARRAY.format(unit=UNIT, base=BASE, terms=terms))


def expected_dnl(weights):
    currents = [BASE + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(32)]
    lsb = (currents[31] - currents[0]) / 31
    steps = [high - low for low, high in zip(currents, currents[1:])]
    return max(abs(step / lsb - 1) for step in steps), int(min(steps) > 0)


def run(deck, name, expect):
    print(f"running {name} in {RUNS / name}")
    return ngspice.run(deck, RUNS / name, expect=expect)


@pytest.mark.parametrize("name, weights, over", [
    ("ideal", BINARY, False),
    ("msb_just_under", [1, 2, 4, 8, 16.52], False),
    ("msb_just_over", [1, 2, 4, 8, 16.53], True),
    ("lsb_heavy", [1.4, 2, 4, 8, 16], False),
    ("bit3_light", [1, 2, 4, 7.4, 16], True),
])
def test_array_bench_dnl(name, weights, over):
    values = run(array_deck(weights), f"array_{name}", ["dnl_lsb", "monotonic"])
    dnl, monotonic = expected_dnl(weights)
    print(f"{name}: deck {values['dnl_lsb']:.4f} LSB, expected {dnl:.4f} LSB")
    assert values["dnl_lsb"] == pytest.approx(dnl, abs=1e-4)
    assert values["monotonic"] == monotonic == 1
    assert (values["dnl_lsb"] > 0.5) == over


@pytest.mark.parametrize("weights", [[1, 2, 4, 8, 14.8], [1, 2, 4, 9.2, 16]])
def test_array_bench_flags_a_falling_step(weights):
    values = run(array_deck(weights), "array_falling_" + "_".join(f"{weight:g}" for weight in weights),
                 ["dnl_lsb", "monotonic"])
    dnl, monotonic = expected_dnl(weights)
    assert monotonic == 0
    assert values["monotonic"] == 0
    assert values["dnl_lsb"] == pytest.approx(dnl, abs=1e-4)


def test_array_bench_swapped_bits_fail():
    values = run(array_deck(BINARY[::-1]), "array_swapped", ["dnl_lsb", "monotonic"])
    assert values["dnl_lsb"] > 0.5
    assert values["monotonic"] == 0


@pytest.mark.parametrize("upper, lower, percent", [
    (100e3, 100e3, 0.0),
    (100.1e3, 100e3, 0.1),
    (100e3, 100.1e3, 100 * (1 - 100 / 100.1)),
    (100.21e3, 100e3, 0.21),
])
def test_resistor_bench_ratio(upper, lower, percent):
    deck = bench("resarray_x8", "ratio.sp", STAND_IN_RESISTORS.format(upper=upper, lower=lower))
    name = re.sub(r"\W", "_", f"resistors_{upper:g}_{lower:g}")
    values = run(deck, name, ["half_ratio_err_pct"])
    print(f"R(A-MID) = {upper:g}, R(MID-B) = {lower:g}: {values['half_ratio_err_pct']:.4f} %")
    assert values["half_ratio_err_pct"] == pytest.approx(percent, abs=1e-4)
