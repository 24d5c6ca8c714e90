"""Wiring resistance check of delay_bias"""

import argparse
import heapq
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcdu  # noqa: E402

from dintrel import calibrate, kit, ngspice  # noqa: E402
from dintrel.blocks import delay_bias  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELL = "delay_bias"
CONFIG = "signoff/delay_bias.toml"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CAPACITANCE = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "rcx"
SCRIPT = BENCHES / "rcx.tcl"

# The corner of the check
PROCESS = "tt"
CORNER = "tt_3v30"
VDD = 3.3
CELSIUS = 27
SEED = 1

SUPPLIES = ("VDD", "VSS")

# Layers left out of the supply networks
# The wells carry no supply current at DC but their junction leakage, so the supply networks keep the taps, the
# contacts, the metals and the vias, and the bodies of the devices sit on the port node.
SUPPLY_SKIP = ("nwell", "pwell")

# extresist tolerance
TOLERANCE = 1

# The networks must hold the capacitance-only netlist's total capacitance within this fraction
CAPACITANCE_MATCH = 0.01

# Crash guards only: a run that reaches one has failed
MAGIC_GUARD_SECONDS = 3600
SPICE_GUARD_SECONDS = 3600

RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)")
SUFFIX = re.compile(r"\.[nt]\d+$")
CAPACITANCE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VOLTAGE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Figures compared, by bench, with the name printed in the table
IREF_FIGURES = ("iref_ua", "code", "core_mv")
VCDU_FIGURES = ("lin_err_pct_fs", "gain1_us_per_v", "gain2_us_per_v", "gain_match_pct", "idd_avg_ua",
                "crosstalk_pct_fs", "hold_err_mv", "delay_2v5_us")
CAL_FIGURES = ("code", "offset_untrimmed_lsb", "residual_lsb", "lsb_ns")


class CheckError(Exception):
    pass


def progress(text):
    print(f"rcx: {text}", flush=True)


# Netlists

def subckt_line(text, name=None):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and (name is None or words[1].lower() == name.lower()):
            ports = words[2:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                ports += lines[index][1:].split()
            return words[1], ports
    raise CheckError(f"no .subckt {name or ''} line".replace("  ", " "))


def net_of(node):
    return SUFFIX.sub("", node)


def resistor_counts(text):
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1].upper() == "R":
            continue
        match = RESISTOR.match(line)
        if not match:
            raise CheckError(f"line {number} is no resistor: {line.strip()[:60]!r}")
        first, second = net_of(match.group(1)), net_of(match.group(2))
        if first != second:
            raise CheckError(f"line {number}: resistor {line.split()[0]} joins nets {first} and {second}")
        try:
            float(match.group(3))
        except ValueError:
            raise CheckError(f"line {number}: resistor {line.split()[0]} has value {match.group(3)!r}") from None
        counts[first] = counts.get(first, 0) + 1
    return counts


# Rename Magic's flat cell to the block with the schematic's port order
# ext2spice writes the ports in the order of the labels; the benches need the schematic's order, and every port
# must be a node of the network so that the bench's source drives the pin itself.
def adapt(text, ports, cell=CELL):
    name, found = subckt_line(text)
    missing = [port for port in ports if port.upper() not in {item.upper() for item in found}]
    if missing:
        raise CheckError(f".subckt {name} lacks the port {', '.join(missing)}")
    extra = [port for port in found if port.upper() not in {item.upper() for item in ports}]
    if extra:
        raise CheckError(f".subckt {name} has the port {', '.join(extra)}, which the schematic lacks")

    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == name:
            lines.append(f".subckt {cell} {' '.join(ports)}")
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        inside = False
        if words and words[0].lower() == ".ends":
            lines.append(f".ends {cell}")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# Device terminals on a net, taken from the instance lines before the model name
def device_nodes(text, net):
    nodes = set()
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        words = [word for word in line.split() if "=" not in word]
        nodes.update(node for node in words[1:-1] if net_of(node).upper() == net.upper())
    return nodes


# Network reduction
# extresist meshes the long poly gates of the trim arrays into 3 x 10^4 resistors, under which an iref run had
# covered 0.7 us of its 134 us after 90 s, so every node that is no device terminal and no named net is eliminated
# exactly (star-mesh, fewest neighbours first). The resistance between the kept nodes is unchanged, and an
# eliminated node's capacitance moves to its most strongly connected neighbour, which keeps each net's total.
def reduce_networks(text, keep=()):
    lines = text.splitlines()
    terminals = set(keep)
    for line in lines:
        if line[:1].upper() == "X":
            words = [word for word in line.split() if "=" not in word]
            terminals.update(words[1:-1])

    # Build the conductance graph of the resistors
    graph = {}
    for number, line in enumerate(lines, start=1):
        if line[:1].upper() != "R":
            continue
        match = RESISTOR.match(line)
        if not match:
            raise CheckError(f"line {number} is no resistor: {line.strip()[:60]!r}")
        first, second = match.group(1), match.group(2)
        try:
            ohms = float(match.group(3))
        except ValueError:
            raise CheckError(f"line {number}: resistor {line.split()[0]} has value {match.group(3)!r}") from None
        if not ohms > 0:
            raise CheckError(f"line {number}: resistor {line.split()[0]} has {ohms:g} ohm")
        if first == second:
            continue
        for here, there in ((first, second), (second, first)):
            graph.setdefault(here, {})
            graph[here][there] = graph[here].get(there, 0.0) + 1 / ohms

    # Name each net's network after its net where extresist gave the net name to no node
    rename = {}
    nets = {}
    for node in graph:
        nets.setdefault(net_of(node), []).append(node)
    for net, nodes in nets.items():
        if net not in graph:
            chosen = min((node for node in nodes if node in terminals), key=node_order, default=None)
            chosen = chosen or min(nodes, key=node_order)
            rename[chosen] = net
    terminals.update(net for net in nets)

    # Eliminate the inner nodes, fewest neighbours first
    moved = {}
    queue = [(len(graph[node]), node) for node in graph if node not in terminals and node not in rename]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in graph:
            continue
        if degree != len(graph[node]):
            heapq.heappush(queue, (len(graph[node]), node))
            continue
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        items = list(neighbours.items())
        for index, (one, first) in enumerate(items):
            del graph[one][node]
            for other, second in items[index + 1:]:
                added = first * second / total
                graph[one][other] = graph[one].get(other, 0.0) + added
                graph[other][one] = graph[other].get(one, 0.0) + added
        moved[node] = max(neighbours, key=lambda other: (neighbours[other], other))

    def place(node):
        while node in moved:
            node = moved[node]
        return rename.get(node, node)

    # Write the devices on the kept nodes, then the capacitors summed by node pair and the reduced resistors
    output, count, capacitors = [], 0, {}
    for number, line in enumerate(lines, start=1):
        first = line[:1].upper()
        if first == "R":
            continue
        if first == "C":
            words = line.split("$")[0].split()
            match = CAPACITANCE_VALUE.match(words[3]) if len(words) == 4 else None
            if not match:
                raise CheckError(f"line {number} is no capacitor: {line.strip()[:60]!r}")
            pair = tuple(sorted((place(words[1]), place(words[2]))))
            if pair[0] != pair[1]:
                capacitors[pair] = capacitors.get(pair, 0.0) + float(match.group(1)) * SCALE[match.group(2)]
            continue
        if first == "X":
            words = line.split()
            model = max(index for index, word in enumerate(words) if "=" not in word)
            line = " ".join([words[0]] + [place(word) for word in words[1:model]] + words[model:])
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            for index, (pair, farads) in enumerate(sorted(capacitors.items())):
                output.append(f"Cr{index} {pair[0]} {pair[1]} {farads:.6g}")
            for here in sorted(graph):
                for there, conductance in sorted(graph[here].items()):
                    if here < there:
                        output.append(f"Rr{count} {place(here)} {place(there)} {1 / conductance:.6g}")
                        count += 1
        output.append(line)
    return "\n".join(output) + "\n"


# Capacitors of the lumped netlist on the networks' net nodes
# With extresist on, ext2spice writes each extracted net's substrate capacitance twice, lumped on the net's node and
# again over its network (10.35 pF against 6.27 pF for delay_bias), so the reduced networks take the capacitors of
# the same run's lumped netlist, each on the node that carries its net's name.
def lumped_capacitors(text, lumped):
    nodes = set()
    for line in text.splitlines():
        if line[:1].upper() in "XR":
            nodes.update(word for word in line.split()[1:] if "=" not in word)
    nodes.update(subckt_line(text)[1])
    capacitors = []
    for number, line in enumerate(lumped.splitlines(), start=1):
        if line[:1].upper() != "C":
            continue
        words = line.split("$")[0].split()
        if len(words) != 4 or not CAPACITANCE_VALUE.match(words[3]):
            raise CheckError(f"lumped netlist line {number} is no capacitor: {line.strip()[:60]!r}")
        # Find a net whose name ext2spice ended with # where it has no network under that name
        words[1:3] = [node if node in nodes or node.rstrip("#") not in nodes else node.rstrip("#")
                      for node in words[1:3]]
        missing = [node for node in words[1:3] if node not in nodes]
        if missing:
            raise CheckError(f"lumped netlist line {number}: the networks have no node {missing[0]}")
        capacitors.append(" ".join(words))
    lines = [line for line in text.splitlines() if line[:1].upper() != "C"]
    ends = max((index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"),
               default=None)
    if ends is None:
        raise CheckError("the networks have no .ends line")
    return "\n".join(lines[:ends] + capacitors + lines[ends:]) + "\n"


def check_capacitance(networks, reference, limit=CAPACITANCE_MATCH):
    if not reference > 0 or abs(networks / reference - 1) > limit:
        raise CheckError(f"the networks hold {networks * 1e12:.4g} pF and the capacitance-only netlist "
                         f"{reference * 1e12:.4g} pF, more than {limit:.0%} apart")


def total_capacitance(text):
    farads = 0.0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][:1].upper() == "C" and len(words) == 4:
            match = CAPACITANCE_VALUE.match(words[3])
            if not match:
                raise CheckError(f"capacitor {words[0]} has value {words[3]!r}")
            farads += float(match.group(1)) * SCALE[match.group(2)]
    return farads


def node_order(node):
    match = re.search(r"\.([nt])(\d+)$", node)
    return (0 if match and match.group(1) == "t" else 1, int(match.group(2)) if match else 0, node)


# Extraction

def extract(mode, folder, gds=GDS, supplies=SUPPLIES):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not Path(gds).is_file():
        raise CheckError(f"{gds} is missing; run make first")
    if shutil.which("magic") is None:
        raise CheckError("magic is not on PATH")
    output, lumped = folder / f"{CELL}_flat.spice", folder / f"{CELL}_lumped.spice"
    environment = dict(os.environ, RCX_GDS=str(Path(gds).resolve()), RCX_CELL=CELL, RCX_MODE=mode,
                       RCX_SUPPLIES=" ".join(supplies), RCX_SKIP=" ".join(SUPPLY_SKIP),
                       RCX_TOLERANCE=str(TOLERANCE), RCX_OUT=str(output), RCX_LUMPED=str(lumped))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(SCRIPT)]
    began = time.time()
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=MAGIC_GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{mode} extraction ran past the crash guard of {MAGIC_GUARD_SECONDS} s") from None
    log = folder / "magic.log"
    log.write_text(result.stdout)
    if "rcx: extraction finished" not in result.stdout or not output.is_file() or not lumped.is_file():
        errors = [line for line in result.stdout.splitlines() if "error" in line.lower()]
        raise CheckError(f"{mode} extraction failed: {(errors or ['no netlist written'])[0]} (see {log})")
    progress(f"{mode} extraction in {time.time() - began:.0f} s, {output}")
    return output, lumped


def write_block(raw, path, ports):
    raw_text, lumped_text = (Path(name).read_text(errors="replace") for name in raw)
    text = adapt(lumped_capacitors(reduce_networks(raw_text), lumped_text), ports)
    Path(path).write_text(f"* {CELL}, extracted by Magic with extresist networks reduced to the device terminals\n"
                          + text)
    return raw_text, text


# Decks as signoff writes them: the corner's header, then the cell, then the bench
def header_lines(seed=SEED):
    return ngspice.split_models(PROCESS) + [f".option seed={seed}", f".temp {CELSIUS}", f".param vdd={VDD:g}"]


def bench_deck(bench, netlist):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    if not lines:
        raise CheckError(f"benches/delay_bias/{bench}.sp is empty")
    return "\n".join([f"* {bench} at {CORNER} on {netlist}", *header_lines(), f".include {netlist}",
                      *lines[1:], ""])


def run_spice(deck_text, folder):
    try:
        return ngspice.run_batch(deck_text, folder, SPICE_GUARD_SECONDS)
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def children_seconds():
    times = os.times()
    return times.children_user + times.children_system


def figures_of(text, names, where):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"{where}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{where}: no value for {', '.join(missing)}")
    return values


# Benches

def run_iref(netlist, folder):
    began = time.time()
    text = run_spice(bench_deck("iref", netlist), folder)
    values = figures_of(text, IREF_FIGURES, f"iref in {folder}")
    if values["iref_ua"] == 0:
        raise CheckError(f"iref in {folder}: the core is off or the search missed a neighbour (iref_ua = 0)")
    return values, time.time() - began


def run_vcdu(netlist, folder):
    began = time.time()
    run_spice(bench_deck("vcdu", netlist), folder)
    try:
        found = vcdu.measure(folder)
    except vcdu.BenchError as error:
        raise CheckError(f"vcdu in {folder}: {error}") from None
    values = dict(found)
    gains = [value for name, value in found if name == "gain_us_per_v"]
    if len(gains) != 2:
        raise CheckError(f"vcdu in {folder}: {len(gains)} gains, two needed")
    values["gain1_us_per_v"], values["gain2_us_per_v"] = gains
    return {name: float(values[name]) for name in VCDU_FIGURES}, time.time() - began


def run_cal(netlist, folder, seed=SEED):
    began = time.time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = calibrate.schematic_header(folder, seed, PROCESS, VDD, CELSIUS)
    command = [sys.executable, "-m", "dintrel.calibrate", "sample", "--header", str(header), "--netlist",
               str(netlist), "--vdd", f"{VDD:g}", "--folder", str(folder), "--options", calibrate.EXTRACTED_OPTIONS]
    try:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=SPICE_GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"cal in {folder}: ran past the crash guard of {SPICE_GUARD_SECONDS} s") from None
    (folder / "cal.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-1:] or ["no output"]
        raise CheckError(f"cal in {folder}: {tail[0]}")
    values = figures_of(result.stdout, CAL_FIGURES + ("walk_ok",), f"cal in {folder}")
    if values["walk_ok"] != 1:
        raise CheckError(f"cal in {folder}: the walk failed")
    return {name: values[name] for name in CAL_FIGURES}, time.time() - began


# IR drop at DC

def ir_deck(netlist, starts, trim_code):
    lines = [f"* DC supply drop at {CORNER}", *header_lines(), f".include {netlist}", f"vsup vdd 0 {VDD:g}",
             "vss vss 0 0", "vref iref ibias 0"]
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {VDD if trim_code >> bit & 1 else 0:g}")
    for bit, level in enumerate((0, 0, 0, VDD)):
        lines.append(f"vptrim{bit} ptrim{bit} 0 {level:g}")

    # Hold SMP low, and START low for idle units or high for both sinks discharging
    lines += ["vvc vc 0 2.5", "vsmp smp 0 0", f"vstart start 0 {VDD if starts else 0:g}",
              f"xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc vc smp start "
              f"start out1 out2 {CELL}",
              delay_bias.nodeset(VDD)]

    # Print every node to 12 digits, because 7 digits resolve only 1 uV at 3.3 V
    lines += [".control", "set num_threads=1", "set numdgt=12", "op", "print all", "print vsup#branch", ".endc",
              ".end", ""]
    return "\n".join(lines)


def node_voltages(text):
    voltages = {}
    for line in text.splitlines():
        match = VOLTAGE.match(line)
        if match:
            try:
                voltages[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CheckError(f"node {match.group(1)} reads {match.group(2)!r}") from None
    return voltages


# Printed name of a node of the block: a port is the bench's own net
def printed(node, ports=None):
    ports = {port.upper(): port.lower() for port in (ports or delay_bias.PORTS)}
    return ports.get(node.upper(), f"xdut.{node}".lower())


# Largest difference between the port and a device terminal on one supply, with the terminal where it occurs
def worst_drop(voltages, net, terminals, ports=None):
    port = voltages.get(printed(net, ports))
    if port is None:
        raise CheckError(f"the DC run printed no voltage for the port {net}")
    if not terminals:
        raise CheckError(f"no device terminal on {net}")
    readings = {}
    for node in terminals:
        key = printed(node, ports)
        if key not in voltages:
            raise CheckError(f"the DC run printed no voltage for {node}")
        readings[node] = voltages[key] - port
    worst = max(sorted(readings), key=lambda node: abs(readings[node]))
    return readings[worst], worst


def run_ir(netlist, terminals, starts, trim_code, folder):
    began = time.time()
    text = run_spice(ir_deck(netlist, starts, trim_code), folder)
    voltages = node_voltages(text)
    core = voltages.get("xdut.sr")
    if core is None or not calibrate.CORE_OFF_MV <= 1000 * core <= calibrate.CORE_CEILING_MV:
        raise CheckError(f"DC run in {folder}: the core is off (v(sr) = {core})")
    if "vsup#branch" not in voltages:
        raise CheckError(f"DC run in {folder}: no supply current printed")
    drops = {net: worst_drop(voltages, net, terminals[net]) for net in SUPPLIES}
    return drops, -voltages["vsup#branch"], time.time() - began


# Report

def difference(capacitance, resistance):
    return resistance - capacitance


def table(rows):
    lines = ["| figure | C only | RC | RC - C |", "|---|---|---|---|"]
    for name, capacitance, resistance in rows:
        lines.append(f"| {name} | {capacitance:.6g} | {resistance:.6g} | {difference(capacitance, resistance):+.4g} |")
    return "\n".join(lines)


def count_table(extracted, reduced, limit=10):
    ordered = sorted(extracted.items(), key=lambda item: (-item[1], item[0]))
    lines = ["| net | extracted | reduced |", "|---|---|---|"]
    lines += [f"| {net} | {count} | {reduced.get(net, 0)} |" for net, count in ordered[:limit]]
    rest = [net for net, _ in ordered[limit:]]
    if rest:
        lines.append(f"| {len(rest)} other nets | {sum(extracted[net] for net in rest)} | "
                     f"{sum(reduced.get(net, 0) for net in rest)} |")
    lines.append(f"| total | {sum(extracted.values())} | {sum(reduced.values())} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python benches/delay_bias/rcx.py", description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    given = parser.parse_args(arguments)
    runs = Path(given.runs)
    began = time.time()

    try:
        ports = delay_bias.PORTS
        with ThreadPoolExecutor(max_workers=given.jobs) as pool:

            # Extract the capacitance-only netlist as signoff does, and both resistance networks
            progress(f"extracting {GDS} three ways, {given.jobs} at a time")
            signoff_run = pool.submit(subprocess.run, ["signoff", "extract", CONFIG], cwd=ROOT,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            signal_run = pool.submit(extract, "signal", runs / "signal")
            supply_run = pool.submit(extract, "supply", runs / "supply")
            result = signoff_run.result()
            if result.returncode != 0 or not CAPACITANCE.is_file():
                raise CheckError(f"signoff extract failed: {result.stdout.strip()[-200:]}")
            subckt_line(CAPACITANCE.read_text(), CELL)
            signal_netlist, supply_netlist = runs / f"{CELL}_rc.spice", runs / f"{CELL}_supply.spice"
            signal_raw_text, signal_text = write_block(signal_run.result(), signal_netlist, ports)
            counts = {"signal": (resistor_counts(signal_raw_text), resistor_counts(signal_text))}
            reference, networks = total_capacitance(CAPACITANCE.read_text()), total_capacitance(signal_text)
            check_capacitance(networks, reference)
            progress(f"capacitance {networks * 1e12:.4f} pF on the networks, {reference * 1e12:.4f} pF C only")
            leaked = [net for net in SUPPLIES if net in counts["signal"][0]]
            if leaked:
                raise CheckError(f"the signal networks hold resistors on {', '.join(leaked)}")

            # Run the benches, C only and RC, beside the supply extraction
            netlists = {"RC": signal_netlist, "C only": CAPACITANCE}
            jobs = {}
            for bench, function in (("vcdu", run_vcdu), ("cal", run_cal), ("iref", run_iref)):
                for label, netlist in netlists.items():
                    tag = "c" if label == "C only" else "rc"
                    jobs[bench, label] = pool.submit(function, netlist, runs / f"{bench}_{tag}")

            # Count the supply resistors once they are extracted
            supply_raw_text, supply_text = write_block(supply_run.result(), supply_netlist, ports)
            counts["supply"] = (resistor_counts(supply_raw_text), resistor_counts(supply_text))
            unwanted = sorted(set(counts["supply"][0]) - set(SUPPLIES))
            if unwanted:
                raise CheckError(f"the supply networks hold resistors on {', '.join(unwanted)}")
            for kind, (extracted, reduced) in counts.items():
                progress(f"{kind} networks: {sum(extracted.values())} resistors on {len(extracted)} nets, "
                         f"{sum(reduced.values())} after the reduction")

            # Find the worst supply drop with the delay units idle and with both sinks discharging
            terminals = {net: device_nodes(supply_text, net) for net in SUPPLIES}
            trim_code = int(jobs["iref", "RC"].result()[0]["code"])
            idle = pool.submit(run_ir, supply_netlist, terminals, False, trim_code, runs / "ir_idle")
            sinks = pool.submit(run_ir, supply_netlist, terminals, True, trim_code, runs / "ir_sinks")
            results = {}
            for (bench, label), job in jobs.items():
                results[bench, label] = job.result()
                progress(f"{bench} on {label} in {results[bench, label][1]:.0f} s")
            drops = {"idle": idle.result(), "both sinks on": sinks.result()}
    except (CheckError, calibrate.CalError, ngspice.NgspiceError, OSError) as error:
        print(f"rcx: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the counts, the comparison and the drops
    for kind, title in (("signal", "Signal networks, VDD and VSS lumped"),
                        ("supply", f"Supply networks, without {', '.join(SUPPLY_SKIP)}")):
        print(f"\n{title}\n")
        print(count_table(*counts[kind]))
    rows = []
    for bench, names in (("iref", IREF_FIGURES), ("vcdu", VCDU_FIGURES), ("cal", CAL_FIGURES)):
        for name in names:
            rows.append((f"{bench}.{name}", results[bench, "C only"][0][name], results[bench, "RC"][0][name]))
    print(f"\nBenches at {CORNER}, cal on mismatch seed {SEED}\n")
    print(table(rows))
    print(f"\nWorst DC drop from the port to a device terminal at {CORNER}, trim code {trim_code}\n")
    print("| state | supply current | VDD | VSS |")
    print("|---|---|---|---|")
    for state, (worst, current, _) in drops.items():
        cells = [f"{worst[net][0] * 1e6:+.3f} uV at {worst[net][1]}" for net in SUPPLIES]
        print(f"| {state} | {current * 1e6:.3f} uA | {' | '.join(cells)} |")
    print(f"\nrcx: finished in {time.time() - began:.0f} s, {children_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
