"""Pair-trim calibration"""

import argparse
import ctypes
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dintrel import ngspice
from dintrel.blocks import delay_bias

ROOT = Path(__file__).resolve().parents[1]
CELL = "delay_bias"
LIBRARY = "libngspice.so.0"

# Reference search at 3.30 V, as the iref bench does
TARGET_AMPS = 2.0e-6
SEARCH_VDD = 3.3
TRIM_CODES = 32
CORE_OFF_MV = 20.0
CORE_CEILING_MV = 500.0

# Walk
VC_VOLTS = 2.5
START_PCODE = 8
PCODES = 16
MAX_STEPS = 16

# Calibration cycle in seconds
# Only Vc = 2.5 V is converted, so the cycle is shorter than the block's 4 us. X tracks for 0.4 us, START holds for
# 1.2 us, past the slowest edge at the corners, and PTRIM changes 0.08 us before the next SMP.
PERIOD = 1.8e-6
SMP_RISE = 0.05e-6
SMP_WIDTH = 0.4e-6
START_RISE = 0.55e-6
START_WIDTH = 1.2e-6
EDGE = 1e-9
HALT = 1.77e-6
MAX_STEP = 10e-9

# Integration settings, Gear as in every transient bench
# On the schematic, two cycles at one code gave t2 - t1 up to 3.1 ns apart (0.9 LSB) at the default trtol of 7, and
# within 0.05 ns at trtol = 1, for 1.4 times the CPU time. On the extracted block, whose wiring slows the detector
# nodes, the default repeated within 0.17 ns and came within 0.2 ns of trtol = 1 in 0.7 of the CPU time.
EXTRACTED_OPTIONS = "method=gear"
SCHEMATIC_OPTIONS = "method=gear trtol=1"

ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class CalError(Exception):
    pass


# A walk that the trim itself stops: a step the wrong way, or an end code without a sign change
class WalkFailure(CalError):
    def __init__(self, message, history):
        super().__init__(message)
        self.history = history


def progress(text):
    print(f"cal: {text}", flush=True)


# The up/down walk of the pair trim

@dataclass
class Walk:
    code: int
    steps: int
    history: list


def walk(measure, start=START_PCODE, codes=PCODES, max_steps=MAX_STEPS):
    code = start
    difference = measure(code)
    history = [(code, difference)]
    if difference == 0:
        return Walk(code, 0, history)

    # Step toward the late unit: up when unit 2 is late
    direction = 1 if difference > 0 else -1
    for step in range(1, max_steps + 1):
        following = code + direction
        if not 0 <= following < codes:
            raise WalkFailure(f"the walk reached pcode {code} with t2 - t1 = {difference * 1e9:+.3f} ns and no sign "
                              f"change", history)
        new = measure(following)
        history.append((following, new))
        if direction * (difference - new) <= 0:
            raise WalkFailure(f"pcode {code} to {following} moved t2 - t1 the wrong way, from "
                              f"{difference * 1e9:+.3f} to {new * 1e9:+.3f} ns", history)

        # Keep the better of the last two codes, the later one on a tie
        if new == 0 or (new > 0) != (difference > 0):
            return Walk(better_of_last_two(history)[0], step, history)
        code, difference = following, new
    raise WalkFailure(f"no sign change after {max_steps} steps", history)


def better_of_last_two(history):
    last = history[-2:]
    return last[-1] if abs(last[-1][1]) <= abs(last[0][1]) else last[0]


# LSB = (t2(0) - t2(15)) / 15, each t2 taken against t1
# Unit 1 holds code 8, so t1 is constant but for the common shift that a large PTRIM change leaves in both units for
# the next cycle (3 ns after a change from 0 to 15 on the extracted block); the difference removes it.
def lsb_seconds(offset_low, offset_high, codes=PCODES):
    lsb = (offset_low - offset_high) / (codes - 1)
    if not lsb > 0:
        raise CalError(f"t2 - t1 at pcode 0 ({offset_low * 1e9:+.3f} ns) is not above that at pcode {codes - 1} "
                       f"({offset_high * 1e9:+.3f} ns), so the pair trim does not speed unit 2 up")
    return lsb


def figures(result, lsb, converged=True):
    kept = dict(result.history)[result.code]
    return {"residual_lsb": abs(kept) / lsb, "offset_untrimmed_lsb": result.history[0][1] / lsb,
            "code": result.code, "steps": result.steps, "walk_ok": int(converged)}


# Edges

def rising_edge(times, values, threshold, begin, end):
    inside = [index for index, moment in enumerate(times) if begin <= moment <= end]
    if not inside:
        raise CalError(f"the run holds no point between {begin * 1e6:.4f} and {end * 1e6:.4f} us")
    if values[inside[0]] >= threshold:
        raise CalError(f"OUT is high ({values[inside[0]]:.3f} V) at {times[inside[0]] * 1e6:.4f} us, when START "
                       f"rises")
    for index in inside[1:]:
        if values[index] >= threshold:
            before = index - 1
            share = (threshold - values[before]) / (values[index] - values[before])
            return times[before] + share * (times[index] - times[before])
    raise CalError(f"OUT does not rise through {threshold:.3f} V between {begin * 1e6:.4f} and {end * 1e6:.4f} us")


def cycle_window(cycle):
    begin = cycle * PERIOD + START_RISE
    return begin, begin + START_WIDTH


# Deck

def bits(code, count):
    return [code >> bit & 1 for bit in range(count)]


# Guess the operating point at the supply where the transient starts, which may differ from the one of the search
def deck(header, netlist, vdd, trim_code=0, pcode=START_PCODE, guess_vdd=None):
    trims = []
    for bit, level in enumerate(bits(trim_code, 5)):
        trims += [f"vcount{bit} count{bit} 0 {level}", f"btrim{bit} trim{bit} 0 v = v(vdd) * v(count{bit})"]
    ptrims = []
    for bit, level in enumerate(bits(pcode, 4)):
        ptrims += [f"vpcount{bit} pcount{bit} 0 {level}", f"bptrim{bit} ptrim{bit} 0 v = v(vdd) * v(pcount{bit})"]
    return [
        "* delay_bias pair-trim calibration",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd:g}",
        "vss vss 0 0",
        "vref iref ibias 0",
        *trims,
        *ptrims,
        f"vvc vc 0 {VC_VOLTS:g}",
        f"vsmpl smpl 0 pulse(0 1 {SMP_RISE:g} {EDGE:g} {EDGE:g} {SMP_WIDTH:g} {PERIOD:g})",
        "bsmp smp 0 v = v(vdd) * v(smpl)",
        f"vstartl startl 0 pulse(0 1 {START_RISE:g} {EDGE:g} {EDGE:g} {START_WIDTH:g} {PERIOD:g})",
        "bstart start 0 v = v(vdd) * v(startl)",
        f"xdut vdd vss trim0 trim1 trim2 trim3 trim4 iref ibias ptrim0 ptrim1 ptrim2 ptrim3 vc vc smp start start "
        f"out1 out2 {CELL}",
        delay_bias.nodeset(vdd if guess_vdd is None else guess_vdd),
    ]


def measure_deck(header, netlist, vdd, trim_code, pcode, options=EXTRACTED_OPTIONS):
    threshold = vdd / 2
    begin, end = cycle_window(0)
    lines = deck(header, netlist, vdd, trim_code, pcode) + [
        ".control",
        "set num_threads=1",
        f"option {options}",
        f"tran {MAX_STEP:g} {PERIOD:g} 0 {MAX_STEP:g}",
        f"meas tran t1 when v(out1)={threshold:g} rise=1 from={begin:g} to={end:g}",
        f"meas tran t2 when v(out2)={threshold:g} rise=1 from={begin:g} to={end:g}",
        "let difference_ns = (t2 - t1) * 1e9",
        "print difference_ns",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def schematic_header(folder, seed, process="tt", vdd=SEARCH_VDD, celsius=27.0):
    lines = [f"* {process}, {vdd:g} V, {celsius:g} C, mismatch seed {seed}"]
    lines += [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in ngspice.split_models(process)]
    lines += [f".option seed={seed}", f".temp {celsius:g}", f".param vdd={vdd:g}", ""]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines))
    return path


# ngspice as a shared library, one instance for each process

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Simulator:
    def __init__(self, log, library=LIBRARY):
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise CalError(f"cannot load {library}: {error}") from None
        self.log = open(log, "w")
        self.lines = []
        self.exited = None

        # Keep the callbacks alive as long as the library can call them
        self.callbacks = (PRINT(self.on_print), STATUS(lambda text, ident, user: 0), EXIT(self.on_exit),
                          RUNNING(lambda running, ident, user: 0))
        self.library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, ctypes.c_void_p, ctypes.c_void_p, RUNNING,
                                              ctypes.c_void_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        status = self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                           self.callbacks[3], None)
        if status != 0:
            raise CalError(f"ngSpice_Init returned {status}")
        self.command("set num_threads=1")

    def on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def check(self, what, start):
        self.log.flush()
        if self.exited is not None:
            raise CalError(f"ngspice exited with status {self.exited} during {what}")
        errors = [line for line in self.lines[start:] if ERROR.search(line)]
        if errors:
            raise CalError(f"ngspice: {errors[0]} (during {what})")

    def circuit(self, lines):
        start = len(self.lines)
        text = [line.encode() for line in lines] + [b".end"]
        array = (ctypes.c_char_p * (len(text) + 1))(*text, None)
        if self.library.ngSpice_Circ(array) != 0:
            raise CalError("ngspice did not accept the deck")
        self.check("loading the deck", start)

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise CalError(f"ngspice refused '{text}'")
        self.check(f"'{text}'", start)

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise CalError(f"ngspice holds no vector {name}")
        info = pointer.contents
        if not info.real or info.length < 1:
            raise CalError(f"the vector {name} holds no real values")
        return [info.real[index] for index in range(info.length)]

    def last(self, name):
        return self.vector(name)[-1]


# One sample

def set_bits(simulator, prefix, code, count):
    for bit, level in enumerate(bits(code, count)):
        simulator.command(f"alter {prefix}{bit} dc = {level}")


def check_core(core_volts, where):
    core_mv = 1000 * core_volts
    if not CORE_OFF_MV <= core_mv <= CORE_CEILING_MV:
        raise CalError(f"V(SR) is {core_mv:.3f} mV {where}, outside {CORE_OFF_MV:g} to {CORE_CEILING_MV:g} mV, "
                       f"so the core is off or in a false state")


def search_trim(simulator):
    currents = {}

    def read(code):
        set_bits(simulator, "vcount", code, 5)
        simulator.command("op")
        check_core(simulator.last("xdut.sr"), f"at trim code {code}")
        currents[code] = simulator.last("vref#branch")
        return currents[code]

    # Read both ends, then the four codes around the line's estimate
    low, high = read(0), read(TRIM_CODES - 1)
    if not high > low:
        raise CalError(f"Iref does not rise with the trim code ({low * 1e6:.4f} uA at 0, {high * 1e6:.4f} uA at 31)")
    estimate = math.floor((TRIM_CODES - 1) * (TARGET_AMPS - low) / (high - low))
    first = min(max(estimate - 1, 0), TRIM_CODES - 4)
    for code in range(first, first + 4):
        read(code)
    code = min(currents, key=lambda item: (abs(currents[item] - TARGET_AMPS), item))
    return code, currents


def run_sample(header, netlist, vdd, folder, options=EXTRACTED_OPTIONS, report=progress):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.process_time()
    # Guess the operating point at the corner's supply: from the guess at 3.30 V the transient's first operating
    # point at 2.97 V fell back to gmin stepping, whose iterates overflowed the kit's poly body resistor (case OP-1),
    # while the search at 3.30 V converges from either guess
    simulator = Simulator(folder / "ngspice.log")
    simulator.circuit(deck(header, netlist, SEARCH_VDD, guess_vdd=vdd))
    report(f"deck loaded in {time.process_time() - began:.1f} s of CPU")

    # Search the reference at 3.30 V
    trim_code, currents = search_trim(simulator)
    report(f"trim code {trim_code}, Iref {currents[trim_code] * 1e6:.4f} uA at {SEARCH_VDD:g} V "
           f"({len(currents)} operating points)")
    set_bits(simulator, "vcount", trim_code, 5)

    # Run one transient at the corner's supply, halted at the end of each cycle
    simulator.command(f"alter vsup dc = {vdd:g}")
    simulator.command("save out1 out2 xdut.sr")
    threshold = vdd / 2
    cycles = []

    def measure(pcode):
        cycle = len(cycles)
        clock = time.process_time()
        set_bits(simulator, "vpcount", pcode, 4)
        simulator.command("delete all")
        simulator.command(f"stop when time > {cycle * PERIOD + HALT:.9g}")
        if cycle == 0:
            simulator.command(f"tran {MAX_STEP:g} {(MAX_STEPS + 3) * PERIOD:.9g} 0 {MAX_STEP:g}")
        else:
            simulator.command("resume")
        times = simulator.vector("time")
        if times[-1] < cycle * PERIOD + HALT:
            raise CalError(f"the transient ended at {times[-1] * 1e6:.4f} us, before cycle {cycle} was done")
        begin, end = cycle_window(cycle)
        t1 = rising_edge(times, simulator.vector("out1"), threshold, begin, end)
        t2 = rising_edge(times, simulator.vector("out2"), threshold, begin, end)
        check_core(min(simulator.vector("xdut.sr")), "in the transient")
        cycles.append((pcode, t1 - begin, t2 - begin))
        report(f"cycle {cycle}: pcode {pcode:2d}, t1 {(t1 - begin) * 1e9:.3f} ns, t2 {(t2 - begin) * 1e9:.3f} ns, "
               f"t2 - t1 {(t2 - t1) * 1e9:+.3f} ns, {time.process_time() - clock:.1f} s of CPU")
        return t2 - t1

    # Stop where the trim stops the walk, and still measure what it left
    simulator.command(f"option {options}")
    converged = True
    try:
        result = walk(measure)
    except WalkFailure as failure:
        report(f"the walk failed: {failure}")
        result = Walk(better_of_last_two(failure.history)[0], len(failure.history) - 1, failure.history)
        converged = False

    # Measure the LSB apart from the walk
    lsb = lsb_seconds(measure(0), measure(PCODES - 1))
    found = figures(result, lsb, converged)
    found["lsb_ns"] = lsb * 1e9
    found["cpu_s"] = time.process_time() - began
    report(f"kept pcode {result.code} after {result.steps} steps, LSB {lsb * 1e9:.3f} ns, "
           f"{found['cpu_s']:.1f} s of CPU")
    return found


# Schematic samples for make calibrate, one process each

def schematic_sample(seed, runs, netlist):
    folder = Path(runs) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = schematic_header(folder, seed)
    command = [sys.executable, "-m", "dintrel.calibrate", "sample", "--header", str(header), "--netlist",
               str(netlist), "--vdd", str(SEARCH_VDD), "--folder", str(folder), "--options", SCHEMATIC_OPTIONS]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "sample.log").write_text(result.stdout + result.stderr)
    values = ngspice.parse(result.stdout)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise CalError(f"seed {seed}: {tail[0]} (see {folder / 'sample.log'})")
    return values


def print_figures(found):
    for name in ("residual_lsb", "offset_untrimmed_lsb", "code", "steps", "walk_ok", "lsb_ns", "cpu_s"):
        value = found[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def summary(results):
    offsets = [values["offset_untrimmed_lsb"] for values in results.values()]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) if len(offsets) > 1 else 0.0
    worst = max(results, key=lambda seed: (results[seed]["residual_lsb"], -seed))
    return {"worst_residual_lsb": results[worst]["residual_lsb"], "worst_seed": worst,
            "offset_mean_lsb": mean, "offset_sigma_lsb": sigma,
            "steps_max": max(values["steps"] for values in results.values()),
            "walks_failed": sum(values["walk_ok"] == 0 for values in results.values()),
            "cpu_s_mean": sum(values["cpu_s"] for values in results.values()) / len(results)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m dintrel.calibrate", description="Pair-trim calibration")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sample", help="one sample in this process")
    one.add_argument("--header", required=True)
    one.add_argument("--netlist", required=True)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--folder", required=True)
    one.add_argument("--options", default=EXTRACTED_OPTIONS)
    many = commands.add_parser("schematic", help="samples on the schematic at tt_3v30")
    many.add_argument("--samples", type=int, default=40)
    many.add_argument("--jobs", type=int, default=2)
    many.add_argument("--netlist", default=str(ROOT / "views" / CELL / f"{CELL}.spice"))
    many.add_argument("--runs", default=str(ngspice.RUNS / "calibrate"))
    given = parser.parse_args(arguments)

    try:
        if given.command == "sample":
            print_figures(run_sample(Path(given.header).resolve(), Path(given.netlist).resolve(), given.vdd,
                                     given.folder, given.options))
            return 0

        # Run the seeds, one process each
        seeds = range(1, given.samples + 1)
        netlist = Path(given.netlist).resolve()
        progress(f"{given.samples} samples of {netlist} at tt_3v30, {given.jobs} at a time")
        results = {}
        with ThreadPoolExecutor(max_workers=given.jobs) as pool:
            futures = {seed: pool.submit(schematic_sample, seed, given.runs, netlist) for seed in seeds}
            for seed, future in futures.items():
                values = future.result()
                results[seed] = values
                failed = "" if values["walk_ok"] else ", the walk failed"
                progress(f"seed {seed}: residual {values['residual_lsb']:.3f} LSB, untrimmed "
                         f"{values['offset_untrimmed_lsb']:+.3f} LSB, pcode {values['code']:g} after "
                         f"{values['steps']:g} steps{failed}, {values['cpu_s']:.1f} s of CPU")
        for name, value in summary(results).items():
            print(f"{name} = {value:.6g}", flush=True)
    except (CalError, ngspice.NgspiceError, OSError) as error:
        print(f"cal: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
