"""vcdu post script on synthetic waveforms"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "delay_bias" / "vcdu.py"
CASES = ROOT / "tests" / "cases" / "vcdu"

spec = importlib.util.spec_from_file_location("vcdu_bench", SCRIPT)
vcdu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vcdu)

# Schedule of the deck: power-up, cycle, SMP width, START rise and fall within a cycle
POWER_UP = 12e-6
PERIOD = 4e-6
EDGE = 1e-9
SMP_WIDTH = 1e-6
START_RISE = 1.2e-6
START_FALL = 3.5e-6
VC1 = [2.0 + 0.1 * step for step in range(11)] + [2.0, 3.0, 3.0, 3.0, 2.5, 3.0]
VC2 = [2.0 + 0.1 * step for step in range(11)] + [3.0, 3.0, 2.0, 3.0, 2.5, 3.0]

# Delay T = base + gain (Vc - 2.0) + curve (Vc - 2.5)^2
# Over Vc = 2.0 ... 3.0 the curve adds 0.1 curve to the line's offset and leaves its slope, so the largest
# residual is 0.15 curve, at both ends.
BASE = 0.33e-6
NORMAL = {
    "vdd": 3.3,
    "gain": {1: 0.50e-6, 2: 0.51e-6},
    "curve": {1: 20e-9, 2: 10e-9},
    "crosstalk": {1: 4e-9, 2: 1e-9},
    "hold": {1: 1.5e-3, 2: -2.5e-3},
    "overlap": {1: 0.3e-3, 2: -0.7e-3},
    "cycles": 17,
    "missing": (),
    "falling": (),
    "inverted": (),
    "double": (),
    "bumps": {},
    "short_edges": {},
    "core_dips": (),
    "stop_early": 0.0,
    "vc1": VC1,
    "vc2": VC2,
}

# Figures of the normal case, worked out by hand
EXPECTED = {
    "lin_err_pct_fs": 0.15 * 20e-9 / 0.50e-6 * 100,
    "gain_match_pct": 2.0,
    "idd_avg_ua": 10 + 20 * 1 / 4,
    "crosstalk_pct_fs": 4e-9 / 0.50e-6 * 100,
    "overlap_track_err_mv": 0.7,
    "short_start_edges": 0,
    "hold_err_mv": -2.5,
    "delay_2v5_us": 0.33 + 0.50 * 0.5,
}


def cycle_start(cycle):
    return POWER_UP + PERIOD * (cycle - 1)


def delay(run, unit, cycle):
    vc = run[f"vc{unit}"][cycle - 1]
    value = BASE + run["gain"][unit] * (vc - 2.0) + run["curve"][unit] * (vc - 2.5) ** 2
    if (unit, cycle) in ((1, 14), (2, 12)):
        value += run["crosstalk"][unit]
    return value


def pulse(points, on, off, level):
    # Edges of 1 ns centred on the 50 % times
    points += [(on - EDGE / 2, 0.0), (on + EDGE / 2, level)]
    if off is not None:
        points += [(off - EDGE / 2, level), (off + EDGE / 2, 0.0)]


def sample(points, grid):
    times = np.array([point[0] for point in points])
    assert np.all(np.diff(times) > 0), "waveform breakpoints out of order"
    return np.interp(grid, times, [point[1] for point in points])


def start_times(run, cycle):
    begin = cycle_start(cycle)
    if cycle == 16 and run["cycles"] > 16:
        return begin + START_RISE, cycle_start(17) + 0.5e-6
    if cycle == 17:
        return begin + START_RISE, begin + 1.5e-6
    return begin + START_RISE, begin + START_FALL


def write_run(folder, **changes):
    unknown = set(changes) - set(NORMAL)
    assert not unknown, f"no such setting: {unknown}"
    run = {**NORMAL, **changes}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = run["vdd"]
    cycles = run["cycles"]
    end = cycle_start(cycles) + PERIOD - run["stop_early"]
    print(f"writing a synthetic run of {cycles} cycles to {folder}")

    # Supply, SMP, START and the supply current
    waves = {"v(vdd)": [(0.0, 0.0), (1e-6, vdd), (end, vdd)]}
    smp = [(0.0, 0.0)]
    start = [(0.0, 0.0)]
    for cycle in range(1, cycles + 1):
        pulse(smp, cycle_start(cycle), cycle_start(cycle) + SMP_WIDTH, vdd)
        pulse(start, *start_times(run, cycle), vdd)
    waves["v(smp)"] = smp + [(end, 0.0)]
    waves["v(start1)"] = waves["v(start2)"] = start + [(end, 0.0)]

    # Control voltages, stepped at 2.0 us of the cycle before
    for unit in (1, 2):
        levels = run[f"vc{unit}"]
        points = [(0.0, 0.0), (1e-6, levels[0])]
        for cycle in range(2, cycles + 1):
            step = cycle_start(cycle - 1) + 2e-6
            points += [(step, levels[cycle - 2]), (step + EDGE, levels[cycle - 1])]
        waves[f"v(vc{unit})"] = points + [(end, levels[cycles - 1])]

    # Sampling capacitors: track Vc plus an offset, hold, then discharge to the edge
    for unit in (1, 2):
        points = [(0.0, 0.0)]
        for cycle in range(1, cycles + 1):
            begin = cycle_start(cycle)
            offset = run["overlap"][unit] if cycle == 17 else run["hold"][unit]
            level = run[f"vc{unit}"][cycle - 1] + offset
            points += [(begin, 0.0), (begin + 20e-9, level)]
            if cycle < 17:
                rise = start_times(run, cycle)[0]
                points += [(rise, level), (rise + delay(run, unit, cycle), 0.0)]
        waves[f"v(xdut.x{unit})"] = points + [(end, points[-1][1])]

    # OUT: high from the edge until 20 ns into the next SMP
    for unit in (1, 2):
        points = [(0.0, 0.0)]
        for cycle in range(1, cycles + 1):
            rise = start_times(run, cycle)[0]
            reset = cycle_start(cycle + 1) + 20e-9 if cycle < cycles else None
            if (cycle, unit) in run["bumps"]:
                pulse(points, rise - 40e-9, rise - 2e-9, run["bumps"][cycle, unit] * vdd)
            if cycle == 17:
                if unit in run["short_edges"]:
                    pulse(points, rise + run["short_edges"][unit], None, vdd)
                continue
            edge = rise + delay(run, unit, cycle)
            if (cycle, unit) in run["missing"]:
                continue
            if (cycle, unit) in run["falling"]:
                pulse(points, rise - 5e-9, edge, vdd)
                continue
            if (cycle, unit) in run["double"]:
                pulse(points, edge - 50e-9, edge - 30e-9, vdd)
            pulse(points, edge, reset, vdd)
        waves[f"v(out{unit})"] = points + [(end, points[-1][1])]

    # Core resistor, awake before cycle 1, with dips where a case asks
    core = [(0.0, 0.0), (3e-6, 0.0), (5e-6, 0.085)]
    for when, level in run["core_dips"]:
        core += [(when - EDGE, 0.085), (when, level), (when + EDGE, 0.085)]
    waves["v(xdut.sr)"] = core + [(end, 0.085)]

    # Sample every waveform at all breakpoints and on a 50 ns grid
    grid = np.arange(0.0, end, 50e-9)
    for points in waves.values():
        grid = np.concatenate((grid, [time for time, _ in points if time <= end]))
    grid = np.unique(np.append(grid, end))
    columns = {"time": grid}
    for name, points in waves.items():
        columns[name] = sample(points, grid)
    columns["i(vsup)"] = -(10e-6 + 20e-6 * columns["v(smp)"] / vdd)
    for unit in run["inverted"]:
        columns[f"v(out{unit})"] = vdd - columns[f"v(out{unit})"]

    # Write it as wrdata does
    names = vcdu.COLUMNS
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    table = np.column_stack([columns[name] for name in names])
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in table]
    (folder / vcdu.WAVES).write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "search.txt", folder / vcdu.SEARCH)
    return folder


def figures(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("vcdu:") or " = " not in line:
            continue
        name, value = (part.strip() for part in line.split("="))
        found.setdefault(name, []).append(float(value))
    return found


def passes(folder, capsys):
    status = vcdu.main([str(folder)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0, output
    assert "vcdu: error" not in output
    return figures(output)


def fails(folder, capsys, *words):
    status = vcdu.main([str(folder)])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    errors = [line for line in output.splitlines() if line.startswith("vcdu: error:")]
    assert len(errors) == 1, output
    for word in words:
        assert word in errors[0], f"{word!r} not in {errors[0]!r}"
    assert not figures(output), "figures printed after an error"
    return errors[0]


# Clean run

def test_normal_run_gives_hand_figures(tmp_path, capsys):
    found = passes(write_run(tmp_path), capsys)
    assert found["gain_us_per_v"] == pytest.approx([0.50, 0.51], abs=1e-6)
    for name, value in EXPECTED.items():
        assert found[name] == [pytest.approx(value, abs=1e-4)], name
    assert list(found) == [
        "lin_err_pct_fs", "gain_us_per_v", "gain_match_pct", "idd_avg_ua", "crosstalk_pct_fs",
        "overlap_track_err_mv", "short_start_edges", "hold_err_mv", "delay_2v5_us",
    ]


def test_script_runs_from_signoff_dir(tmp_path):
    folder = write_run(tmp_path / "run")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    print("running vcdu.py as signoff does")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["short_start_edges"] == [0]


def test_script_exits_one_on_error(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    print("running vcdu.py on an empty folder")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("vcdu: error:")


# Picks of the worst, the larger and the greater, both ways round

@pytest.mark.parametrize("curve, expected", [
    ({1: 20e-9, 2: 10e-9}, 0.15 * 20e-9 / 0.50e-6 * 100),
    ({1: 10e-9, 2: 20e-9}, 0.15 * 20e-9 / 0.51e-6 * 100),
])
def test_linearity_takes_worse_unit(tmp_path, capsys, curve, expected):
    found = passes(write_run(tmp_path, curve=curve), capsys)
    assert found["lin_err_pct_fs"] == [pytest.approx(expected, abs=1e-4)]


@pytest.mark.parametrize("crosstalk, expected", [
    ({1: 4e-9, 2: 1e-9}, 4e-9 / 0.50e-6 * 100),
    ({1: 1e-9, 2: 4e-9}, 4e-9 / 0.51e-6 * 100),
])
def test_crosstalk_takes_larger_unit(tmp_path, capsys, crosstalk, expected):
    found = passes(write_run(tmp_path, crosstalk=crosstalk), capsys)
    assert found["crosstalk_pct_fs"] == [pytest.approx(expected, abs=1e-4)]


def test_crosstalk_counts_a_faster_unit(tmp_path, capsys):
    found = passes(write_run(tmp_path, crosstalk={1: -3e-9, 2: 1e-9}), capsys)
    assert found["crosstalk_pct_fs"] == [pytest.approx(3e-9 / 0.50e-6 * 100, abs=1e-4)]


@pytest.mark.parametrize("gain, expected", [
    ({1: 0.50e-6, 2: 0.52e-6}, 4.0),
    ({1: 0.50e-6, 2: 0.49e-6}, 2.0),
])
def test_gain_match_both_ways(tmp_path, capsys, gain, expected):
    found = passes(write_run(tmp_path, gain=gain), capsys)
    assert found["gain_us_per_v"] == pytest.approx([gain[1] * 1e6, gain[2] * 1e6], abs=1e-6)
    assert found["gain_match_pct"] == [pytest.approx(expected, abs=1e-4)]


@pytest.mark.parametrize("hold, expected", [
    ({1: 1.5e-3, 2: -2.5e-3}, -2.5),
    ({1: -3.0e-3, 2: 2.0e-3}, -3.0),
    ({1: 4.0e-3, 2: -1.0e-3}, 4.0),
])
def test_hold_error_takes_larger_magnitude(tmp_path, capsys, hold, expected):
    found = passes(write_run(tmp_path, hold=hold), capsys)
    assert found["hold_err_mv"] == [pytest.approx(expected, abs=1e-4)]


@pytest.mark.parametrize("overlap, expected", [
    ({1: 0.3e-3, 2: -0.7e-3}, 0.7),
    ({1: -1.2e-3, 2: 0.4e-3}, 1.2),
])
def test_overlap_takes_larger_unit(tmp_path, capsys, overlap, expected):
    found = passes(write_run(tmp_path, overlap=overlap), capsys)
    assert found["overlap_track_err_mv"] == [pytest.approx(expected, abs=1e-4)]


# Cycle 17

def test_edge_in_short_start_is_counted(tmp_path, capsys):
    found = passes(write_run(tmp_path, short_edges={1: 0.2e-6}), capsys)
    assert found["short_start_edges"] == [1]


def test_edges_of_both_units_in_short_start_are_counted(tmp_path, capsys):
    found = passes(write_run(tmp_path, short_edges={1: 0.2e-6, 2: 1.0e-6}), capsys)
    assert found["short_start_edges"] == [2]


# Edges that must fail

def test_only_falling_edge_fails(tmp_path, capsys):
    fails(write_run(tmp_path, falling=[(4, 2)]), capsys, "cycle 4 unit 2", "only a falling")


def test_inverted_out_fails(tmp_path, capsys):
    fails(write_run(tmp_path, inverted=[1]), capsys, "cycle 1 unit 1", "before START")


def test_out_high_before_start_fails(tmp_path, capsys):
    fails(write_run(tmp_path, bumps={(5, 2): 1.0}), capsys, "cycle 5 unit 2", "before START")


def test_out_just_above_low_limit_fails(tmp_path, capsys):
    fails(write_run(tmp_path, bumps={(9, 1): 0.105}), capsys, "cycle 9 unit 1", "before START")


def test_out_just_below_low_limit_passes(tmp_path, capsys):
    passes(write_run(tmp_path, bumps={(9, 1): 0.095}), capsys)


def test_out_high_before_short_start_fails(tmp_path, capsys):
    fails(write_run(tmp_path, bumps={(17, 2): 1.0}), capsys, "cycle 17 unit 2", "before START")


def test_missing_edge_fails(tmp_path, capsys):
    fails(write_run(tmp_path, missing=[(7, 1)]), capsys, "cycle 7 unit 1", "no rising OUT edge")


def test_missing_edge_in_overlap_cycle_fails(tmp_path, capsys):
    fails(write_run(tmp_path, missing=[(16, 2)]), capsys, "cycle 16 unit 2", "no rising OUT edge")


def test_second_edge_fails(tmp_path, capsys):
    fails(write_run(tmp_path, double=[(3, 1)]), capsys, "cycle 3 unit 1", "OUT")


# Schedules that must fail

def test_sixteen_cycles_fail(tmp_path, capsys):
    fails(write_run(tmp_path, cycles=16), capsys, "16 SMP cycles")


def test_short_last_cycle_fails(tmp_path, capsys):
    fails(write_run(tmp_path, stop_early=0.1e-6), capsys, "cycle 17 ends")


def test_whole_last_cycle_passes(tmp_path, capsys):
    passes(write_run(tmp_path, stop_early=0.02e-6), capsys)


def test_crossed_cycles_out_of_order_fail(tmp_path, capsys):
    fails(write_run(tmp_path, vc1=VC1[:11] + [3.0, 2.0, 3.0, 3.0, 2.5, 3.0]), capsys, "cycles 12 and 13")


def test_held_vc_that_moves_fails(tmp_path, capsys):
    fails(write_run(tmp_path, vc2=VC2[:11] + [3.0, 2.998, 2.0, 3.0, 2.5, 3.0]), capsys, "cycles 12 and 13")


def test_flat_sweep_fails(tmp_path, capsys):
    fails(write_run(tmp_path, vc1=[2.5] * 11 + VC1[11:]), capsys, "unit 1", "Vc spans")


# Core checks

def test_core_off_after_power_up_fails(tmp_path, capsys):
    fails(write_run(tmp_path, core_dips=[(30e-6, 0.019)]), capsys, "core resistor")


def test_core_just_inside_passes(tmp_path, capsys):
    passes(write_run(tmp_path, core_dips=[(30e-6, 0.021)]), capsys)


def test_core_above_one_volt_fails(tmp_path, capsys):
    fails(write_run(tmp_path, core_dips=[(50e-6, 1.01)]), capsys, "core resistor")


def test_core_off_in_search_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    shutil.copy(CASES / "search_core_off.txt", folder / vcdu.SEARCH)
    fails(folder, capsys, "search", "code 20")


def test_search_picks_code_nearest_target(tmp_path):
    code, iref = vcdu.search_code(CASES / "search.txt")
    print(f"search case gives code {code}, {iref} uA")
    assert (code, iref) == (14, pytest.approx(1.9909))


# Files that must fail

def test_missing_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "search.txt", tmp_path / vcdu.SEARCH)
    fails(tmp_path, capsys, "vcdu.txt", "missing")


def test_missing_search_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / vcdu.SEARCH).unlink()
    fails(folder, capsys, "search.txt", "missing")


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "search.txt", tmp_path / vcdu.SEARCH)
    shutil.copy(CASES / "garbled_vcdu.txt", tmp_path / vcdu.WAVES)
    fails(tmp_path, capsys, "line 3", "garbled")


def test_missing_column_fails(tmp_path, capsys):
    shutil.copy(CASES / "search.txt", tmp_path / vcdu.SEARCH)
    shutil.copy(CASES / "no_vdd_column.txt", tmp_path / vcdu.WAVES)
    fails(tmp_path, capsys, "no column v(vdd)")


def test_truncated_row_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    path = folder / vcdu.WAVES
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    fails(folder, capsys, "line 501")


def test_empty_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / vcdu.WAVES).write_text("")
    fails(folder, capsys, "empty")


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = vcdu.main([])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "SIGNOFF_DIR" in output


# Computations on their own

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 3.0, 3.0, 0.0])
    print("crossings of a triangle at 2.0")
    assert list(vcdu.crossings(time, wave, 2.0, True)) == [1.5]
    assert list(vcdu.crossings(time, wave, 2.0, False)) == [pytest.approx(3 + 1 / 3)]
    assert list(vcdu.crossings(time, wave, 2.0, True, start=1.6)) == []


def test_edge_reader_refuses_falling_edge():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    wave = np.array([3.3, 3.3, 0.0, 0.0])
    print("edge reader on an OUT that only falls (DR-3)")
    with pytest.raises(vcdu.BenchError, match="only a falling"):
        vcdu.unit_edge(time, wave, 1.65, 0.5, 1.8, 6, 1)


def test_edge_reader_takes_single_rise():
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1])
    wave = np.array([0.0, 0.0, 3.3, 3.3, 0.0])
    print("edge reader on one rise and a fall after it")
    assert vcdu.unit_edge(time, wave, 1.65, 0.5, 2.5, 16, 2) == pytest.approx(1.05)


def test_line_fit_residual_of_known_curve():
    vc = np.linspace(2.0, 3.0, 11)
    delay = 0.3e-6 + 0.5e-6 * (vc - 2.0) + 20e-9 * (vc - 2.5) ** 2
    print("fit of a line with 20 ns/V^2 of curvature")
    gain, error = vcdu.linearity_pct_fs(vc, delay)
    assert gain == pytest.approx(0.5e-6)
    assert error == pytest.approx(0.6)


def test_falling_delay_fails_fit():
    vc = np.linspace(2.0, 3.0, 11)
    print("fit of a delay that falls with Vc")
    with pytest.raises(vcdu.BenchError, match="falls"):
        vcdu.linearity_pct_fs(vc, 1e-6 - 0.5e-6 * (vc - 2.0))


@pytest.mark.parametrize("gains, expected", [((0.5, 0.55), 10.0), ((0.55, 0.5), 100 * (1 - 0.5 / 0.55))])
def test_gain_match_function(gains, expected):
    print(f"gain match of {gains}")
    assert vcdu.gain_match_pct(*gains) == pytest.approx(expected)


@pytest.mark.parametrize("changes, expected", [
    ([(1.0, 1.5, 100.0), (2.0, 2.2, 100.0)], 0.5),
    ([(1.0, 1.2, 100.0), (2.0, 2.5, 100.0)], 0.5),
])
def test_crosstalk_function_both_orders(changes, expected):
    print(f"crosstalk of {changes}")
    assert vcdu.crosstalk_pct_fs(changes) == pytest.approx(expected)


def test_average_current_over_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    print("average of a trapezoid between 0.5 and 3.5")
    assert vcdu.average_current(time, current, 0.5, 3.5) == pytest.approx((0.75 + 2.0 + 1.0) / 3)


@pytest.mark.parametrize("values, expected", [([1.0, -2.0], -2.0), ([-1.0, 2.0], 2.0), ([3.0, 2.0], 3.0)])
def test_larger_magnitude_both_orders(values, expected):
    print(f"larger magnitude of {values}")
    assert vcdu.larger_magnitude(values) == expected


def test_six_code_search_picks_the_bracketed_code():
    code, iref = vcdu.search_code(CASES / "search_six.txt")
    print(f"six-code search gives code {code}, {iref} uA")
    assert (code, iref) == (14, pytest.approx(1.9907))


def test_search_without_a_neighbour_of_its_code_fails():
    with pytest.raises(vcdu.BenchError, match="did not read code 14"):
        vcdu.search_code(CASES / "search_unbracketed.txt")
