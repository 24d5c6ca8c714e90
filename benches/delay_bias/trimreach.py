"""Trim reach over the FET corners"""

import itertools
import os
import re
import sys
from pathlib import Path

from dintrel import ngspice

CELL = "delay_bias"
PORTS = ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "IREF", "IBIAS", "PTRIM0", "PTRIM1", "PTRIM2",
         "PTRIM3", "VC1", "VC2", "SMP", "START1", "START2", "OUT1", "OUT2"]
INPUTS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TARGET_UA = 2.0
SEARCH_VDD = 3.30

# Hold IREF and IBIAS at 1.1 V through separate sources
# The distribution diode then draws its current from its own source, so viref reads Iref alone and the DC
# solutions keep a held output as before.
IREF_VOLTS = 1.1
CODES = 32
CORE_OFF_MV = 20.0
CORE_CEILING_MV = 500.0

# Power-ups tried in turn until one seeds a solution: shunt capacitance on every node (F), supply ramp (us)
# With 0.1 pF on every node the schematic's core relaxes at about 250 kHz, so the shunts stay smaller.
POWER_UPS = ((1e-14, 50), (1e-15, 100), (3e-14, 20))
POWER_UP_US = 250

# DC solutions by Newton's method and then gmin stepping, with no source stepping and no transient
# operating point. A transient operating point stops short of the DC solution and left the points after it
# in a sweep off by up to 37 %.
DC_METHODS = "optran 1 1 0 0 1u 0"

# Convergence tolerance of the DC solutions
# At the default reltol of 1e-3 a sweep seeded from another FET corner stopped with V(SR) 26 uV short and
# IREF 0.03 % low at every code, inside the tolerance on a 90 mV node.
RELTOL = 1e-5

# Includes of the kit's combined library that carry the FET corner, as signoff writes them
FET_INCLUDES = ("continuous/parameters_fet_{}.spice", "corners/{}.spice", "corners/{}/specialized_cells.spice")

# Nodes of the cell that take a nodeset, and not its device-internal ones
CELL_NODE = re.compile(r"^xdut\.[^#(),=\s]+$")


class BenchError(Exception):
    pass


def progress(text):
    print(f"trimreach: {text}", flush=True)


def signoff_inputs(environment, names=INPUTS):
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    found = {name: environment[name] for name in names}
    for name in {"SIGNOFF_HEADER", "SIGNOFF_NETLIST"} & set(names):
        found[name] = Path(found[name]).resolve()
        if not found[name].is_file():
            raise BenchError(f"{name} names {found[name]}, which is missing")
    for name in {"SIGNOFF_VDD", "SIGNOFF_TEMP"} & set(names):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is {found[name]!r}, not a number") from None
    return found


def subckt_ports(netlist, name):
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue

        # Join continuation lines
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist}: holds no .subckt {name}")


def check_ports(netlist):
    ports = subckt_ports(netlist, CELL)
    if [port.upper() for port in ports] != PORTS:
        raise BenchError(f"{netlist}: .subckt {CELL} has ports {' '.join(ports) or '(none)'}, "
                         f"not {' '.join(PORTS)}")


def core_running(core_mv):
    return CORE_OFF_MV <= core_mv <= CORE_CEILING_MV


def check_core(core_mv, where):
    if not core_running(core_mv):
        raise BenchError(f"V(SR) is {core_mv:.3f} mV {where}, outside {CORE_OFF_MV:g} to {CORE_CEILING_MV:g} mV, "
                         f"so the core is off or in a false state, or SR is not a net of the cell")


# Model sets
def fet_corners(process):
    return [process, *(corner for corner in FET_CORNERS if corner != process)]


def include_path(line, folder):
    words = line.split(maxsplit=1)
    if len(words) < 2 or words[0].lower() != ".include":
        return None
    path = Path(words[1].strip().strip("'\""))
    return path if path.is_absolute() else folder / path


def model_set(header, corner):
    header = Path(header)
    lines = header.read_text().splitlines()
    own = re.search(r"parameters_fet_(\w+)\.spice", "\n".join(lines))
    if not own:
        raise BenchError(f"{header}: includes no continuous/parameters_fet_*.spice, so its FET corner "
                         f"cannot be changed to {corner}")

    # Swap the three FET includes and keep every other line, the mismatch switch and seed among them
    built = list(lines)
    for pattern in FET_INCLUDES:
        old, new = pattern.format(own.group(1)), pattern.format(corner)
        paths = [include_path(line, header.parent) for line in lines]
        hits = [index for index, path in enumerate(paths) if path and path.as_posix().endswith("/" + old)]
        if len(hits) != 1:
            raise BenchError(f"{header}: includes {old} {len(hits)} times, not once")
        target = Path(paths[hits[0]].as_posix()[:-len(old)] + new)
        if not target.is_file():
            raise BenchError(f"{header}: the {corner} corner needs {target}, which is missing")
        built[hits[0]] = f".include {target}"
    return "\n".join([f"* {corner} FETs in the model set of {header}", *built, ""])


# Seeds
def read_points(path):
    if not path.is_file():
        raise BenchError(f"{path}: no state was written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        points = [[float(word) for word in words[index + 1:index + count + 1]]
                  for index in range(0, len(words), count + 1)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: unreadable ASCII raw file") from None
    if not points or len(words) % (count + 1) or len(names) != count:
        raise BenchError(f"{path}: {len(words)} values do not fill points of {count} vectors")
    return [dict(zip(names, point)) for point in points]


def nodesets(point):
    nodes = {name[2:-1]: value for name, value in point.items() if name.startswith("v(") and name.endswith(")")}
    return [(node, value) for node, value in nodes.items() if CELL_NODE.match(node)]


def power_ups(build, volts, folder, report=progress):
    # Power up from 0 V and keep the last point as a seed
    # The kit resistor's voltage coefficient turns its resistance negative near 37 V across one 1p41 x 5 um
    # unit, and a cold operating point or an undamped transient step can settle there, with V(SR) near
    # -0.8 V. So the sources ramp from zero under uic, every node gets a shunt capacitor, and a false end
    # state is tried again with other settings.
    for attempt, (cshunt, ramp_us) in enumerate(POWER_UPS, 1):
        ramps = [f"pwl(0 0 {ramp_us}u {value:g})" for value in volts]
        control = ["option method=gear", f"tran 1u {POWER_UP_US}u {POWER_UP_US - 1}u 2u uic",
                   "set filetype=ascii", "write state.raw"]
        run = Path(folder) / f"power_up{attempt}"
        ngspice.run(build(ramps, control, cshunt), run)
        state = read_points(run / "state.raw")[-1]
        if "v(xdut.sr)" not in state:
            raise BenchError(f"{run / 'state.raw'}: holds no v(xdut.sr)")
        label = f"power-up {attempt} ({cshunt:g} F on every node, {ramp_us} us ramp)"
        if core_running(1000 * state["v(xdut.sr)"]):
            yield label, nodesets(state)
        else:
            report(f"{label} ended with V(SR) at {1000 * state['v(xdut.sr)']:.1f} mV")


def first_solution(seeds, solve, folder, report=progress):
    failure = (f"every power-up ended with V(SR) outside {CORE_OFF_MV:g} to {CORE_CEILING_MV:g} mV, so the core is "
               f"off or in a false state")
    for attempt, (label, seed) in enumerate(seeds, 1):
        try:
            return solve(seed, Path(folder) / f"solve{attempt}"), (label, seed)
        except (BenchError, ngspice.NgspiceError) as error:
            failure = f"the solution from {label} failed: {error}"
            report(failure)
    raise BenchError(f"no seed gave a DC solution, and {failure}")


# Trim search
def deck(header, netlist, sources, control, seed=(), cshunt=POWER_UPS[0][0], code=0):
    trims = [f"btrim{bit} trim{bit} 0 v = v(vdd) * (floor((v(code) + 0.5) / {2 ** bit}) - "
             f"2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))" for bit in range(5)]
    return "\n".join([
        "* delay_bias trim search at one FET corner",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {sources[0]}",
        f"viref iref 0 {sources[1]}",
        f"vibias ibias 0 {sources[1]}",
        f"vcode code 0 {code}",
        *trims,
        f"xdut vdd 0 trim0 trim1 trim2 trim3 trim4 iref ibias 0 0 0 0 0 0 0 0 0 out1 out2 {CELL}",
        f".option cshunt={cshunt:g} reltol={RELTOL:g}",
        *(f".nodeset v({name})={value:.9g}" for name, value in seed),
        ".control",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path):
    points = read_points(path)
    codes = [round(point.get("v(code)", -1)) for point in points]
    if codes != list(range(CODES)) or not all("i(viref)" in point and "v(xdut.sr)" in point for point in points):
        raise BenchError(f"{path}: holds codes {codes} with IREF and SR, not 0 to {CODES - 1}")
    return points


def nearest(currents):
    misses = [abs(current - TARGET_UA * 1e-6) for current in currents]
    return misses.index(min(misses))


def search(header, netlist, folder, seed=None, report=progress):
    currents, used = sweep_codes(header, netlist, folder, seed, report)
    code = nearest(currents)
    return code, currents[code], used


def sweep_codes(header, netlist, folder, seed=None, report=progress):
    """Iref at each of the 32 codes, every one a DC solution with the core running, and the seed used"""
    folder = Path(folder)
    sources = [f"{SEARCH_VDD:g}", f"{IREF_VOLTS:g}"]

    def build(ramps, control, cshunt):
        return deck(header, netlist, ramps, control, cshunt=cshunt)

    def sweep(nodes, run):
        control = [DC_METHODS, f"dc vcode 0 {CODES - 1} 1", "set filetype=ascii", "write states.raw"]
        ngspice.run(deck(header, netlist, sources, control, nodes), run)
        points = read_sweep(run / "states.raw")
        check_core(1000 * points[0]["v(xdut.sr)"], "at code 0")
        return points

    # Sweep the codes from a running core, a given seed first and then the corner's own power-ups
    # The first point of a DC sweep takes the nodesets only through the fallback of DC_METHODS, and
    # the others start from the point before.
    seeds = power_ups(build, (SEARCH_VDD, IREF_VOLTS), folder, report)
    points, used = first_solution(itertools.chain([seed] if seed else [], seeds), sweep, folder, report)

    # Solve a code again from its neighbours when the sweep left it in a false state
    # Gmin stepping at a hard step can end in the false state; the same step from the other side is another
    # path. Every value kept is a DC solution with the core running.
    for code, point in enumerate(points):
        if core_running(1000 * point["v(xdut.sr)"]):
            continue
        report(f"code {code} ended with V(SR) at {1000 * point['v(xdut.sr)']:.1f} mV in the sweep")
        neighbours = [(f"code {other}", nodesets(points[other])) for other in (code + 1, code - 1, code + 2, code - 2)
                      if 0 <= other < CODES and core_running(1000 * points[other]["v(xdut.sr)"])]

        def operating_point(nodes, run, code=code):
            control = [DC_METHODS, "op", "let core_mv = 1000 * v(xdut.sr)", "let iref = i(viref)", "print core_mv iref"]
            values = ngspice.run(deck(header, netlist, sources, control, nodes, code=code), run,
                                 expect=["core_mv", "iref"])
            check_core(values["core_mv"], f"at code {code}")
            return {"i(viref)": values["iref"], "v(xdut.sr)": values["core_mv"] / 1000}

        points[code], _ = first_solution(neighbours, operating_point, folder / f"code{code}", report)
    return [point["i(viref)"] for point in points], used


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        inputs = signoff_inputs(environment)
        if inputs["SIGNOFF_PROCESS"] not in FET_CORNERS:
            raise BenchError(f"SIGNOFF_PROCESS is {inputs['SIGNOFF_PROCESS']!r}, not one of {' '.join(FET_CORNERS)}")
        progress(f"corner {inputs['SIGNOFF_CORNER']}, cell from {inputs['SIGNOFF_NETLIST']}")
        check_ports(inputs["SIGNOFF_NETLIST"])

        # Search each FET corner under the run's resistor corner and mismatch draw
        # The seed of the first corner is tried first at the others, which saves their power-ups
        seed = None
        for corner in fet_corners(inputs["SIGNOFF_PROCESS"]):
            folder = Path(inputs["SIGNOFF_DIR"]).resolve() / "trimreach" / corner
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(model_set(inputs["SIGNOFF_HEADER"], corner))
            progress(f"searching {CODES} codes at {SEARCH_VDD:.2f} V with {corner} FETs in {folder}")
            code, current, used = search(header, inputs["SIGNOFF_NETLIST"], folder, seed)
            seed = seed or (f"{used[0]} of {corner}", used[1])
            progress(f"{corner}: code {code} gives {current * 1e6:.4f} uA")
            print(f"iref_ua = {current * 1e6:.5f}")
            print(f"code_{corner} = {code}", flush=True)
    except (BenchError, ngspice.NgspiceError, OSError) as error:
        print(f"trimreach: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
