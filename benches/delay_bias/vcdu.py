"""Delay unit figures from the vcdu bench"""

import os
import sys
from pathlib import Path

import numpy as np

WAVES = "vcdu.txt"
SEARCH = "search.txt"
COLUMNS = (
    "time", "v(out1)", "v(out2)", "v(start1)", "v(start2)", "v(smp)", "v(vc1)", "v(vc2)", "v(xdut.x1)",
    "v(xdut.x2)", "i(vsup)", "v(xdut.sr)", "v(vdd)",
)
SEARCH_COLUMNS = ("trim_code", "iref_ua", "core_mv")
UNITS = (1, 2)
CYCLES = 17
SWEEP_CYCLES = 11
CODES = 32
TARGET_UA = 2.0
FULL_SCALE_V = 1.0
MID_VC = 2.5

# Core resistor window: near 0 V in the zero-current state, about 85 mV when the core runs
CORE_LOW_V = 0.020
CORE_HIGH_V = 1.0

# OUT counts as low below this fraction of VDD
OUT_LOW = 0.1

# Lead of a sample before an SMP or START edge
LEAD = 10e-9

# Control voltages count as equal within this, and as moved beyond the swing below
VC_SAME_V = 1e-3
VC_MOVED_V = 0.5
SWEEP_SPAN_V = 0.5

# Cycle 17 must run this close to a whole cycle
COVER = 0.99


class BenchError(Exception):
    pass


def progress(text):
    print(f"vcdu: {text}", flush=True)


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")

    # Check the header
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise BenchError(f"{path}: line {number} has {len(words)} values, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: line {number} is garbled: {line.strip()[:60]!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows of data")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_waves(path):
    waves = read_columns(path, COLUMNS)
    if np.any(np.diff(waves["time"]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return waves


def crossings(time, wave, level, rising=True, start=-np.inf, stop=np.inf):
    below = wave < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]

    # Interpolate between samples
    before, after = time[index], time[index + 1]
    low, high = wave[index], wave[index + 1]
    found = before + (level - low) * (after - before) / (high - low)
    return found[(found >= start) & (found <= stop)]


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def unit_edge(time, out, level, start_rise, start_fall, cycle, unit):
    rises = crossings(time, out, level, True, start_rise, start_fall)
    falls = crossings(time, out, level, False, start_rise, start_fall)
    where = f"cycle {cycle} unit {unit}"

    # Refuse a fall that comes first: an inverted OUT falls at T(Vc)
    if len(rises) == 0 and len(falls):
        raise BenchError(f"{where}: only a falling OUT edge after START, no rising one")
    if len(rises) == 0:
        raise BenchError(f"{where}: no rising OUT edge before START falls")
    if len(falls) and falls[0] < rises[0]:
        raise BenchError(f"{where}: OUT falls after START before it rises")
    if len(rises) > 1:
        raise BenchError(f"{where}: {len(rises)} rising OUT edges before START falls")
    return float(rises[0])


def line_fit(vc, delay):
    vc = np.asarray(vc, dtype=float)
    delay = np.asarray(delay, dtype=float)
    slope, intercept = np.polyfit(vc, delay, 1)
    residual = delay - (slope * vc + intercept)
    return float(slope), float(intercept), residual


def linearity_pct_fs(vc, delay):
    slope, _, residual = line_fit(vc, delay)
    if slope <= 0:
        raise BenchError(f"the delay falls with Vc (slope {slope * 1e6:.4g} us/V)")
    return slope, float(np.max(np.abs(residual))) / (slope * FULL_SCALE_V) * 100


def gain_match_pct(gain1, gain2):
    return abs(gain2 / gain1 - 1) * 100


def crosstalk_pct_fs(changes):
    # Each change is (delay with the other unit at 2.0 V, delay with it at 3.0 V, gain of the unit)
    return max(abs(low - high) / (gain * FULL_SCALE_V) * 100 for low, high, gain in changes)


def average_current(time, current, start, stop):
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(span, time, current)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(span))
    return float(area / (stop - start))


def larger_magnitude(values):
    return max(values, key=abs)


# The code nearest the target among those the search read, which must hold both ends and both neighbours of it
def search_code(path):
    table = read_columns(path, SEARCH_COLUMNS)
    codes = [int(round(code)) for code in table["trim_code"]]
    if any(code < 0 or code >= CODES or code != value for code, value in zip(codes, table["trim_code"])):
        raise BenchError(f"{path}: trim codes {codes} are not all whole codes from 0 to {CODES - 1}")

    # Check the core at every code of the search
    core = table["core_mv"] / 1000
    off = np.nonzero((core <= CORE_LOW_V) | (core >= CORE_HIGH_V))[0]
    if len(off):
        code = codes[int(off[0])]
        raise BenchError(f"search: core resistor at {core[off[0]] * 1000:.4g} mV at code {code}, outside "
                         f"{CORE_LOW_V * 1000:g} mV to {CORE_HIGH_V:g} V")

    nearest = int(np.argmin(np.abs(table["iref_ua"] - TARGET_UA)))
    code = codes[nearest]
    needed = {0, CODES - 1} | {neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour < CODES}
    missing = sorted(needed - set(codes))
    if missing:
        raise BenchError(f"{path}: the search did not read code {', '.join(map(str, missing))}, so code {code} "
                         "may not be the nearest")
    return code, float(table["iref_ua"][nearest])


def pulses(time, wave, level):
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((float(rise), float(later[0]) if len(later) else None))
    return found


def cycle_of(when, starts):
    return int(np.searchsorted(starts, when, side="right"))


def measure(folder):
    folder = Path(folder)
    code, iref = search_code(folder / SEARCH)
    progress(f"trim code {code} from the search, {iref:.4f} uA")

    waves = read_waves(folder / WAVES)
    time = waves["time"]
    progress(f"read {len(time)} samples to {time[-1] * 1e6:.4g} us")

    # Take the supply and the cycles from the waveforms
    vdd = float(waves["v(vdd)"][-1])
    if vdd <= 0:
        raise BenchError(f"v(vdd) ends at {vdd:.4g} V")
    half = vdd / 2
    starts = crossings(time, waves["v(smp)"], half, True)
    if len(starts) != CYCLES:
        raise BenchError(f"{len(starts)} SMP cycles found, {CYCLES} needed")
    smp_falls = [crossings(time, waves["v(smp)"], half, False, start)[:1] for start in starts]
    if any(len(fall) == 0 for fall in smp_falls):
        raise BenchError("SMP stays high at the end of a cycle")
    smp_falls = [float(fall[0]) for fall in smp_falls]
    period = starts[-1] - starts[-2]
    if time[-1] < starts[-1] + COVER * period:
        raise BenchError(f"cycle {CYCLES} ends at {time[-1] * 1e6:.4g} us, short of a whole cycle")
    progress(f"VDD {vdd:.4g} V, {len(starts)} cycles of {period * 1e6:.4g} us from {starts[0] * 1e6:.4g} us")

    # Check the core after the power-up
    awake = time >= starts[0]
    core = waves["v(xdut.sr)"][awake]
    if core.min() <= CORE_LOW_V or core.max() >= CORE_HIGH_V:
        raise BenchError(f"core resistor between {core.min() * 1000:.4g} and {core.max() * 1000:.4g} mV after the "
                         f"power-up, outside {CORE_LOW_V * 1000:g} mV to {CORE_HIGH_V:g} V")
    progress(f"core resistor {core.min() * 1000:.4g} to {core.max() * 1000:.4g} mV")

    # Read Vc before SMP falls
    vc = {unit: [value_at(time, waves[f"v(vc{unit})"], fall - LEAD) for fall in smp_falls] for unit in UNITS}

    # Find one START pulse per cycle
    delay = {unit: {} for unit in UNITS}
    start_rise = {}
    short_edges = 0
    for unit in UNITS:
        found = pulses(time, waves[f"v(start{unit})"], half)
        cycles = [cycle_of(rise, starts) for rise, _ in found]
        if cycles != list(range(1, CYCLES + 1)):
            raise BenchError(f"unit {unit}: START rises in cycles {cycles}, once in each of 1 to {CYCLES} needed")
        out = waves[f"v(out{unit})"]

        for cycle, (rise, fall) in enumerate(found, start=1):
            start_rise[unit, cycle] = rise

            # Check that OUT is low before START
            before = value_at(time, out, rise - LEAD)
            if before >= OUT_LOW * vdd:
                raise BenchError(f"cycle {cycle} unit {unit}: OUT is at {before:.4g} V before START rises")

            # Count the edges of the short START instead of timing one
            if cycle == CYCLES:
                short_edges += len(crossings(time, out, half, True, starts[-1]))
                continue
            if fall is None:
                raise BenchError(f"cycle {cycle} unit {unit}: START does not fall")
            delay[unit][cycle] = unit_edge(time, out, half, rise, fall, cycle, unit) - rise
    progress(f"timed {sum(len(found) for found in delay.values())} OUT edges")

    # Fit the eleven equal cycles
    sweep = range(1, SWEEP_CYCLES + 1)
    gains, errors = {}, {}
    for unit in UNITS:
        controls = [vc[unit][cycle - 1] for cycle in sweep]
        if max(controls) - min(controls) < SWEEP_SPAN_V:
            raise BenchError(f"unit {unit}: Vc spans {min(controls):.4g} to {max(controls):.4g} V in cycles 1 to "
                             f"{SWEEP_CYCLES}")
        gains[unit], errors[unit] = linearity_pct_fs(controls, [delay[unit][cycle] for cycle in sweep])
        progress(f"unit {unit}: gain {gains[unit] * 1e6:.5g} us/V, residual {errors[unit]:.4g} % FS")

    # Compare the crossed cycles
    changes = []
    for unit, other, low, high in ((2, 1, 12, 13), (1, 2, 14, 15)):
        held = abs(vc[unit][low - 1] - vc[unit][high - 1])
        moved = vc[other][high - 1] - vc[other][low - 1]
        if held > VC_SAME_V or moved < VC_MOVED_V:
            raise BenchError(f"cycles {low} and {high} move VC{unit} by {held * 1000:.4g} mV and VC{other} by "
                             f"{moved:.4g} V; VC{unit} held and VC{other} raised needed")
        changes.append((delay[unit][low], delay[unit][high], gains[unit]))
        progress(f"unit {unit}: {(delay[unit][high] - delay[unit][low]) * 1e9:.4g} ns as VC{other} rises")

    # Read X against Vc in cycles 17 and 11
    overlap = max(abs(value_at(time, waves[f"v(xdut.x{unit})"], smp_falls[-1] - LEAD)
                      - value_at(time, waves[f"v(vc{unit})"], smp_falls[-1] - LEAD)) for unit in UNITS)
    hold = larger_magnitude([
        value_at(time, waves[f"v(xdut.x{unit})"], start_rise[unit, SWEEP_CYCLES] - LEAD)
        - value_at(time, waves[f"v(vc{unit})"], start_rise[unit, SWEEP_CYCLES] - LEAD) for unit in UNITS])

    # Take unit 1's delay at 2.5 V from the sweep
    middle = [cycle for cycle in sweep if abs(vc[1][cycle - 1] - MID_VC) <= VC_SAME_V]
    if not middle:
        raise BenchError(f"no cycle of 1 to {SWEEP_CYCLES} holds VC1 at {MID_VC} V")

    # Average the supply current
    idd = -average_current(time, waves["i(vsup)"], starts[0], starts[SWEEP_CYCLES])

    return [
        ("lin_err_pct_fs", max(errors.values())),
        ("gain_us_per_v", gains[1] * 1e6),
        ("gain_us_per_v", gains[2] * 1e6),
        ("gain_match_pct", gain_match_pct(gains[1], gains[2])),
        ("idd_avg_ua", idd * 1e6),
        ("crosstalk_pct_fs", crosstalk_pct_fs(changes)),
        ("overlap_track_err_mv", overlap * 1000),
        ("short_start_edges", short_edges),
        ("hold_err_mv", hold * 1000),
        ("delay_2v5_us", delay[1][middle[0]] * 1e6),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR not set and no run folder given")
        progress(f"reading {folder}")
        figures = measure(folder)
    except BenchError as error:
        print(f"vcdu: error: {error}", flush=True)
        return 1

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
