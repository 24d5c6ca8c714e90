"""Worst-case 3 sigma vector of gate offsets on the schematic (DR-17)

A 40-seed run cannot show that the current trim holds 3 sigma of the core's mismatch, so this check applies the
worst-case vector of gate offsets to the schematic of delay_bias (views/delay_bias/delay_bias.spice) at both
resistor corners. At each, with tt FETs at 27 C, it measures how Iref at the searched code moves with 1 mV on the
gates of each matched group, and forms the vector: each group's offset is 3 s_i sigma_Vi^2 / sigma_I, where s_i is
its sensitivity, sigma_Vi = A_VT / sqrt(W L) over the group's gate area and sigma_I^2 = sum (s_i sigma_Vi)^2. With
both signs of that vector it runs the code search at the FET corners ss, ff, sf and fs, 16 searches in all, and
fails unless every searched Iref lies within 1.94 to 2.06 uA, the limits of the row trim_reach. signoff does not
run it, because it reads the schematic and not the extracted netlist that signoff hands a bench; `make test` does.

Usage: python3 benches/delay_bias/worst3s.py [--jobs N]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dintrel import ngspice  # noqa: E402
import trimreach  # noqa: E402
from trimreach import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "views" / "delay_bias" / "delay_bias.spice"
RES_CORNERS = ("high", "low")
FET_CORNERS = ("ss", "ff", "sf", "fs")
TEMP = 27
# The limits of the row trim_reach in signoff/delay_bias.toml
IREF_MIN_UA = 1.94
IREF_MAX_UA = 2.06
PROBE_VOLTS = 1e-3
SIGNS = (1, -1)

# Pelgrom coefficients of the 5 V devices, mV um (architecture, Mismatch budget; the block page)
AVT_MV_UM = {"nmos": 8.2, "pmos": 12.0}

# Matched groups whose gate offsets move Iref: name, subcircuit, device names, device kind
# In the cascoded mirrors, level 0 of each unit is the mirror device and level 1 its cascode.
GROUPS = (
    ("M1", "delay_bias_core_nmos", r"xmref_\d+_0", "nmos"),
    ("M2", "delay_bias_core_nmos", r"xmout1_\d+_0", "nmos"),
    ("M3", "delay_bias_core_nmos", r"xmout2_\d+_0", "nmos"),
    ("P1", "delay_bias_core_pmos", r"xmref_\d+_0", "pmos"),
    ("P2", "delay_bias_core_pmos", r"xmout1_\d+_0", "pmos"),
    ("trim input", "delay_bias_trim", r"xmin", "pmos"),
    ("trim base", "delay_bias_trim", r"xmbase", "pmos"),
    *((f"trim bit {bit}", "delay_bias_trim", rf"xmbit{bit}", "pmos") for bit in range(5)),
)
PARAM = re.compile(r"\b(w|l|m)='?([0-9.eE+-]+)'?", re.IGNORECASE)


def progress(text):
    print(f"worst3s: {text}", flush=True)


# Netlist
def subckt_lines(lines, name):
    """Indices of the lines inside .subckt NAME, which must open and close once"""
    opens = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(opens) != 1:
        raise BenchError(f"the netlist opens .subckt {name} {len(opens)} times, not once")
    for index in range(opens[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return range(opens[0] + 1, index)
        if words and words[0].lower() == ".subckt":
            break
    raise BenchError(f".subckt {name} has no .ends before the next .subckt")


def group_devices(lines, group):
    """Line indices and gate area in um2 of a group's devices"""
    name, cell, pattern, _ = group
    found, area = [], 0.0
    for index in subckt_lines(lines, cell):
        words = lines[index].split()
        if not words or not re.fullmatch(pattern, words[0], re.IGNORECASE):
            continue
        values = {key.lower(): float(value) for key, value in PARAM.findall(lines[index])}
        if not {"w", "l"} <= set(values) or len(words) < 6:
            raise BenchError(f"{cell} {words[0]}: no W and L, or fewer than four pins")
        found.append(index)
        area += values["w"] * values["l"] * values.get("m", 1.0)
    if not found:
        raise BenchError(f"no device of group {name} ({pattern}) in .subckt {cell}")
    return found, area


def gate_area(text, group):
    return group_devices(text.splitlines(), group)[1]


def with_offsets(text, offsets):
    """The netlist with a source in series with each gate of each group: V(gate) = V(net) + offset"""
    lines = text.splitlines()
    inserts = {}
    for group, volts in offsets.items():
        indices, _ = group_devices(lines, group)
        for index in indices:
            words = lines[index].split()
            tag = f"os{index}"
            gate = words[2]
            words[2] = f"{gate}_{tag}"
            lines[index] = " ".join(words)
            inserts[index] = f"v{tag} {gate}_{tag} {gate} {volts:.9g}"
    built = []
    for index, line in enumerate(lines):
        built.append(line)
        if index in inserts:
            built.append(inserts[index])
    return "\n".join(built) + "\n"


# Worst-case vector
def sensitivities(base, moved, code, probe=PROBE_VOLTS):
    """Relative change of Iref at the code per volt on each group"""
    if base[code] <= 0:
        raise BenchError(f"Iref at code {code} is {base[code]:g} A, not positive")
    return {group: (currents[code] / base[code] - 1) / probe for group, currents in moved.items()}


def worst_vector(slopes, sigmas):
    """Each group's offset, 3 s_i sigma_Vi^2 / sigma_I, and sigma_I"""
    if set(slopes) != set(sigmas):
        raise BenchError("the sensitivities and the offsets' sigmas name different groups")
    sigma = math.sqrt(sum((slopes[group] * sigmas[group]) ** 2 for group in slopes))
    if not sigma > 0:
        raise BenchError("no group moves Iref, so the vector has no direction")
    return {group: 3 * slopes[group] * sigmas[group] ** 2 / sigma for group in slopes}, sigma


def judge(currents):
    """The searched currents outside the limits, as text; a missing or unreadable value is outside"""
    expected = len(RES_CORNERS) * len(FET_CORNERS) * len(SIGNS)
    if len(currents) != expected:
        return [f"{len(currents)} searched currents, not {expected}"]
    return [f"{label}: {current * 1e6:.4f} uA" for label, current in currents
            if not IREF_MIN_UA <= current * 1e6 <= IREF_MAX_UA]


def header(folder, res):
    path = Path(folder) / "header_tt.spice"
    path.write_text("\n".join([f"* tt FETs, {res} resistors, {TEMP} C", *ngspice.split_models("tt", res),
                               f".temp {TEMP}", ""]))
    return path


def corner(text, res, folder):
    """The sigma estimate and the 8 searched currents at one resistor corner"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sigmas = {group: AVT_MV_UM[group[3]] * 1e-3 / math.sqrt(gate_area(text, group)) for group in GROUPS}
    typical = header(folder, res)

    # Sensitivities at tt FETs and the searched code, from the nominal sweep and one sweep a group
    nominal = folder / "nominal.spice"
    nominal.write_text(text)
    base, seed = trimreach.sweep_codes(typical, nominal, folder / "nominal", None, progress)
    code = trimreach.nearest(base)
    progress(f"{res} R, tt FETs: code {code} gives {base[code] * 1e6:.4f} uA")
    moved = {}
    for index, group in enumerate(GROUPS):
        netlist = folder / f"probe{index}.spice"
        netlist.write_text(with_offsets(text, {group: PROBE_VOLTS}))
        moved[group], _ = trimreach.sweep_codes(typical, netlist, folder / f"probe{index}", seed, progress)
    slopes = sensitivities(base, moved, code)
    vector, sigma = worst_vector(slopes, sigmas)
    for group in GROUPS:
        progress(f"{res} R: {group[0]}: {slopes[group] * 1e-3 * 100:+.3f} %/mV, sigma_V "
                 f"{sigmas[group] * 1e3:.3f} mV, offset {vector[group] * 1e3:+.3f} mV")
    progress(f"{res} R: sigma of Iref from the groups {sigma * 100:.2f} %")

    # Search under both signs of the vector at each FET corner
    found = []
    for sign in SIGNS:
        mark = "+" if sign > 0 else "-"
        netlist = folder / f"vector{mark}.spice"
        netlist.write_text(with_offsets(text, {group: sign * volts for group, volts in vector.items()}))
        for fet in FET_CORNERS:
            models = folder / f"header_{fet}.spice"
            models.write_text(trimreach.model_set(typical, fet))
            searched, current, _ = trimreach.search(models, netlist, folder / f"{fet}{mark}", None, progress)
            progress(f"{res} R, {fet} FETs, {mark}3 sigma: code {searched} gives {current * 1e6:.4f} uA")
            found.append((f"{res} R, {fet} FETs, {mark}3 sigma", current))
    return sigma, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if not SCHEMATIC.is_file():
            raise BenchError(f"no schematic {SCHEMATIC}")
        trimreach.check_ports(SCHEMATIC)
        text = SCHEMATIC.read_text()
        runs = ngspice.RUNS / "worst3s"
        progress(f"schematic {SCHEMATIC}, runs in {runs}")
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda res: corner(text, res, runs / res), RES_CORNERS))
    except (BenchError, ngspice.NgspiceError, OSError) as error:
        print(f"worst3s: error: {error}", file=sys.stderr, flush=True)
        return 1

    found = [item for _, items in results for item in items]
    for res, (sigma, _) in zip(RES_CORNERS, results):
        print(f"sigma_iref_pct_{res} = {sigma * 100:.4f}")
    for label, current in found:
        print(f"{label}: iref_ua = {current * 1e6:.5f}")
    misses = judge(found)
    if misses:
        print(f"worst3s: FAIL, outside {IREF_MIN_UA:g} to {IREF_MAX_UA:g} uA: {'; '.join(misses)}", flush=True)
        return 1
    print(f"worst3s: PASS, all {len(found)} searches within {IREF_MIN_UA:g} to {IREF_MAX_UA:g} uA "
          f"({min(c for _, c in found) * 1e6:.4f} to {max(c for _, c in found) * 1e6:.4f} uA)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
