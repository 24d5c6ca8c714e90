"""Pair trim from the discharge slopes"""

import math
import os
import re
import sys
from pathlib import Path

from dintrel import ngspice
from dintrel.blocks.delay_bias import nodeset

# Share the input and port checks of the trim bench beside this one
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimreach  # noqa: E402
from trimreach import CELL, BenchError  # noqa: E402

INPUTS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
# The code that the search finds at tt_3v30 (doc/delay_bias.md, Results)
TRIM_CODE = 12
PCODES = 16
MIDDLE = 8
VC_VOLTS = 3.0

# Cycle in us, one for each pcode, from a DC operating point
# Only the slopes count here, so the cycle is shorter than the block's 4 us: X tracks 3.0 V for 0.6 us and falls
# for 0.9 us, past 2.0 V but not to the detector's threshold.
FIRST_US = 1.0
CYCLE_US = 2.0
SMP_US = 0.6
START_US = (0.7, 1.6)

# Change PTRIM while START is low and before SMP rises
CHANGE_US = 1.8

# Discharge window on X, both ends above the detector threshold near 1.5 V
HIGH_VOLTS = 2.8
LOW_VOLTS = 2.0

# Capacitance on X before extraction: the MiM with its edge term, the detector gates and the switch junctions
X_FARADS = 1.05e-12

CORE_OFF_MV = 20.0
CORE_CEILING_MV = 1000.0

# Names that X1 and X2 may carry in a flat netlist: the top-cell label, or a pin of the cells on the net
NET_PINS = {
    "X1": (("xcap1", "TOP"), ("xunit1_n", "X1"), ("xunit1_p", "X1")),
    "X2": (("xcap2", "TOP"), ("xunit2_n", "X2"), ("xunit2_p", "X2")),
}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def progress(text):
    print(f"ptrim: {text}", flush=True)


# Netlist
def spice_value(word):
    match = SPICE_NUMBER.match(word)
    if not match:
        raise BenchError(f"{word!r} is not a SPICE number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{word!r} is not a finite number")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_elements(text, cell=CELL):
    elements, inside = None, False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if inside:
                raise BenchError(f".subckt {words[1] if len(words) > 1 else ''} opens inside .subckt {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                if elements is not None:
                    raise BenchError(f"the netlist holds .subckt {cell} twice")
                elements = []
        elif key == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if inside:
        raise BenchError(f".subckt {cell} has no .ends")
    if elements is None:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    return elements


def net_names(net):
    names = {net.lower()}
    for instance, pin in NET_PINS.get(net, ()):
        names.update(f"{instance}{separator}{pin}".lower() for separator in "/_.")
    return names


def wiring(text, nets=tuple(NET_PINS), cell=CELL):
    elements = cell_elements(text, cell)
    found = {}
    for net in nets:
        names = net_names(net)

        # Find the one name the net goes by
        present = {word for words in elements for word in words[1:] if word.lower() in names}
        if not present:
            raise BenchError(f".subckt {cell} holds no net {net} (looked for {', '.join(sorted(names))})")
        if len({word.lower() for word in present}) > 1:
            raise BenchError(f".subckt {cell} names {net} as {' and '.join(sorted(present))}, so its pieces are apart")

        # Add every capacitor with one terminal on it
        total = 0.0
        for words in elements:
            if not words[0].lower().startswith("c"):
                continue
            if len(words) < 4:
                raise BenchError(f"capacitor line {' '.join(words)!r} is short of two nodes and a value")
            ends = [word.lower() in names for word in words[1:3]]
            if ends[0] == ends[1]:
                continue
            value = words[3].split("=", 1)[1] if words[3].lower().startswith(("c=", "value=")) else words[3]
            try:
                total += spice_value(value)
            except BenchError as error:
                raise BenchError(f"capacitor line {' '.join(words)!r}: {error}") from None
        found[net] = total
    return found


# Arithmetic
def check_positive(name, values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"{name} holds {value!r}, not a positive time or capacitance")


def pair_ratio(t1, t2, c1, c2):
    check_positive("the slope inputs", (t1, t2, c1, c2))
    return (t1 * c2) / (t2 * c1)


def ratio_error_pct(ratio):
    return 100 * abs(ratio - 1)


def currents(fall_times, farads, swing=HIGH_VOLTS - LOW_VOLTS):
    check_positive("the fall times", fall_times)
    check_positive("the capacitance", (farads,))
    return [farads * swing / time for time in fall_times]


def rising(values):
    if len(values) < 2:
        raise BenchError(f"{len(values)} values hold no step")
    return int(all(high > low for low, high in zip(values, values[1:])))


def mean_step(values):
    if len(values) < 2:
        raise BenchError(f"{len(values)} values hold no step")
    return (values[-1] - values[0]) / (len(values) - 1)


# Waveforms
def falling_crossing(times, values, level, start, stop):
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if before > level >= after:
            time = times[index - 1] + (before - level) * (times[index] - times[index - 1]) / (before - after)
            if start <= time <= stop:
                return time
    raise BenchError(f"no fall through {level:g} V between {start * 1e6:.3f} and {stop * 1e6:.3f} us")


def fall_time(times, values, start, stop, high=HIGH_VOLTS, low=LOW_VOLTS):
    return falling_crossing(times, values, low, start, stop) - falling_crossing(times, values, high, start, stop)


def cycle_start(pcode):
    return (FIRST_US + pcode * CYCLE_US) * 1e-6


def fall_times(times, values, name):
    found = []
    for pcode in range(PCODES):
        start, stop = (cycle_start(pcode) + edge * 1e-6 for edge in START_US)
        try:
            found.append(fall_time(times, values, start, stop))
        except BenchError as error:
            raise BenchError(f"{name} at pcode {pcode}: {error}") from None
    return found


def check_core(times, core_volts):
    window = [volts * 1000 for time, volts in zip(times, core_volts) if time >= cycle_start(0)]
    if not window:
        raise BenchError("the run holds no point of V(SR) in the cycles")
    low, high = min(window), max(window)
    if low < CORE_OFF_MV or high > CORE_CEILING_MV:
        raise BenchError(f"V(SR) runs from {low:.3f} to {high:.3f} mV in the cycles, outside {CORE_OFF_MV:g} to "
                         f"{CORE_CEILING_MV:g} mV, so the core is off or in a false state")
    return low, high


# Deck
def bit_source(name, bit, vdd):
    levels = [vdd * (pcode >> bit & 1) for pcode in range(PCODES)]
    points = [(0.0, levels[0])]
    for pcode in range(1, PCODES):
        if levels[pcode] != levels[pcode - 1]:
            change = (FIRST_US + (pcode - 1) * CYCLE_US + CHANGE_US) * 1e-6
            points += [(change, levels[pcode - 1]), (change + 1e-9, levels[pcode])]
    return f"{name} ptrim{bit} 0 pwl({' '.join(f'{time:.6g} {level:g}' for time, level in points)})"


def deck(header, netlist, vdd):
    stop = cycle_start(PCODES)
    trims = [f"vtrim{bit} trim{bit} 0 {vdd * (TRIM_CODE >> bit & 1):g}" for bit in range(5)]
    ptrims = [bit_source(f"vptrim{bit}", bit, vdd) for bit in range(4)]
    return "\n".join([
        "* delay_bias pair trim from the discharge slopes",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd:g}",
        "vss vss 0 0",
        "vref iref ibias 0",
        *trims,
        *ptrims,
        f"vvc vc 0 {VC_VOLTS:g}",
        f"vsmp smp 0 pulse(0 {vdd:g} {FIRST_US:g}u 1n 1n {SMP_US:g}u {CYCLE_US:g}u)",
        f"vstart start 0 pulse(0 {vdd:g} {FIRST_US + START_US[0]:g}u 1n 1n {START_US[1] - START_US[0]:g}u "
        f"{CYCLE_US:g}u)",
        f"xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc vc smp start start "
        f"out1 out2 {CELL}",
        nodeset(vdd),
        "",
        ".control",
        "set num_threads=1",
        "option method=gear",
        "save xdut.x1 xdut.x2 xdut.sr vref#branch",
        f"tran 10n {stop * 1e6:g}u 0 10n",
        "set filetype=ascii",
        "write slopes.raw v(xdut.x1) v(xdut.x2) v(xdut.sr) i(vref)",
        ".endc",
        ".end",
        "",
    ])


def read_run(path):
    points = trimreach.read_points(path)
    names = ["time", "v(xdut.x1)", "v(xdut.x2)", "v(xdut.sr)", "i(vref)"]
    missing = [name for name in names if name not in points[0]]
    if missing:
        raise BenchError(f"{path}: holds no {', '.join(missing)}")
    return {name: [point[name] for point in points] for name in names}


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        inputs = trimreach.signoff_inputs(environment, INPUTS)
        progress(f"corner {inputs['SIGNOFF_CORNER']}, cell from {inputs['SIGNOFF_NETLIST']}")
        trimreach.check_ports(inputs["SIGNOFF_NETLIST"])

        # Read the wiring on both X nets
        try:
            found = wiring(Path(inputs["SIGNOFF_NETLIST"]).read_text(errors="replace"))
        except BenchError as error:
            raise BenchError(f"{inputs['SIGNOFF_NETLIST']}: {error}") from None
        farads = {net: X_FARADS + extra for net, extra in found.items()}
        progress("wiring " + ", ".join(f"{net} {extra * 1e15:.3f} fF" for net, extra in found.items()))

        # Run one cycle for each pcode
        folder = Path(inputs["SIGNOFF_DIR"]).resolve() / "ptrim"
        progress(f"running {PCODES} cycles at trim code {TRIM_CODE}, Vc {VC_VOLTS:g} V in {folder}")
        ngspice.run(deck(inputs["SIGNOFF_HEADER"], inputs["SIGNOFF_NETLIST"], inputs["SIGNOFF_VDD"]), folder)
        run = read_run(folder / "slopes.raw")
        low, high = check_core(run["time"], run["v(xdut.sr)"])
        progress(f"core at {low:.2f} to {high:.2f} mV, Iref {1e6 * run['i(vref)'][-1]:.4f} uA at the end")

        # Take the currents from the slopes
        first = fall_times(run["time"], run["v(xdut.x1)"], "X1")
        second = fall_times(run["time"], run["v(xdut.x2)"], "X2")
        sink1 = currents(first, farads["X1"])
        sink2 = currents(second, farads["X2"])
        for pcode in range(PCODES):
            progress(f"pcode {pcode:2d}: I1 {sink1[pcode] * 1e9:.2f} nA, I2 {sink2[pcode] * 1e9:.2f} nA")
        ratio = pair_ratio(first[MIDDLE], second[MIDDLE], farads["X1"], farads["X2"])
        monotonic = rising(sink2)
        lsb = mean_step(sink2)
    except (BenchError, ngspice.NgspiceError, OSError) as error:
        print(f"ptrim: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Figures
    progress(f"I2({MIDDLE})/I1 is {ratio:.5f}")
    print(f"pair_ratio_err_pct = {ratio_error_pct(ratio):.4f}")
    print(f"ptrim_monotonic = {monotonic}")
    print(f"ptrim_lsb_na = {lsb * 1e9:.4f}")
    print(f"x1_wiring_ff = {found['X1'] * 1e15:.4f}")
    print(f"x2_wiring_ff = {found['X2'] * 1e15:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
