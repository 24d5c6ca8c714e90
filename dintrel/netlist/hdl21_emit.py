"""Hdl21 netlist emitter"""

import contextlib
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from importlib.metadata import version

import hdl21 as h
from sky130_hdl21 import primitives

from dintrel.circuit import Circuit
from dintrel.netlist.spice import MOS_PARAMS, MOS_PINS, device_line

# Hdl21 prints floats in full, so 0.1 + 0.2 would reach the netlist as 0.30000000000000004.
DIGITS = 6
TOKEN = re.compile(r"(\w+)=('[^']*'|\S+)|(\S+)")


class EmitError(Exception):
    pass


# The kit's primitives by model name, with the name that sky130-hdl21 gives each
def kit_primitives():
    found, names = {}, {}
    for name, value in vars(primitives).items():
        if isinstance(value, h.ExternalModule) and value.name not in found:
            found[value.name] = value
            names[value.name] = name
    return found, names


# Device pins in the kit's order, the ports that sky130-hdl21 gives them, the parameters passed from the device, the
# multipliers that Hdl21 adds and that must stay at 1, and the one that follows the device's m
@dataclass(frozen=True)
class Family:
    pins: tuple
    ports: tuple
    params: tuple
    unity: tuple
    copies: str = None


# The kit's 5 V MOS subcircuits use mult only to scale their mismatch, as 1 / sqrt(l w mult), so mult = m gives an
# instance of m units the spread of m units in parallel, where m alone would give it the spread of one unit. Netgen
# drops mult before it compares.
FAMILIES = {
    "MosParams": Family(MOS_PINS, MOS_PINS, MOS_PARAMS, (), "mult"),
    "Sky130PrecResParams": Family(("r0", "r1", "b"), ("p", "n", "b"), ("l",), ("mult", "m")),
    "Sky130MimParams": Family(("c0", "c1"), ("p", "n"), ("w", "l"), ("mf",)),
}


def family(primitive):
    return FAMILIES.get(primitive.paramtype.__name__)


def refusal(device, primitive):
    if primitive is None:
        return f"sky130-hdl21 {version('sky130-hdl21')} has no primitive for this model"
    kind = family(primitive)
    if kind is None:
        return f"sky130-hdl21 gives it {primitive.paramtype.__name__}, which the emitter does not pass"
    ports = tuple(port.name for port in primitive.port_list)
    if ports != kind.ports:
        return f"sky130-hdl21 gives it ports {' '.join(ports)}, not {' '.join(kind.ports)}"
    if set(device.pins) != set(kind.pins):
        return f"pins {' '.join(device.pins)} do not match the kit pins {' '.join(kind.pins)}"
    extra = [name for name in device.params if name not in kind.params]
    if extra:
        return f"parameters {' '.join(extra)} are not passed through Hdl21"
    return None


def build(circuit, devices, kit):
    module = h.Module(name=circuit.name)
    nets = {port: module.add(h.Port(name=port)) for port in circuit.ports}
    for device in devices:
        for net in device.pins.values():
            if net not in nets:
                nets[net] = module.add(h.Signal(name=net))
        primitive = kit[device.model]
        kind = family(primitive)
        values = {name: round(value, DIGITS) for name, value in device.params.items()}
        if kind.copies:
            values[kind.copies] = values.get("m", 1)
        params = primitive.paramtype(**values)
        connections = {port: nets[device.pins[pin]] for pin, port in zip(kind.pins, kind.ports)}
        module.add(primitive(params)(**connections), name=device.name)
    return module


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text, name):
    ports, instances, inside = None, {}, False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional, params = [], {}
            for match in TOKEN.finditer(statement):
                if match.group(3):
                    positional.append(match.group(3))
                else:
                    params[match.group(1)] = match.group(2)
            instances[positional[0]] = (positional, params)
    if ports is None:
        raise EmitError(f"Hdl21 wrote no subckt {name}")
    return ports, instances


def value(text):
    try:
        return float(text.strip("'"))
    except ValueError:
        return None


def check(device, instance, kind):
    if instance is None:
        return None, f"Hdl21 wrote no instance x{device.name}"
    positional, params = instance
    expected = [f"x{device.name}", *(device.pins[pin] for pin in kind.pins), device.model]
    if positional != expected:
        return None, f"Hdl21 wrote '{' '.join(positional)}' instead of '{' '.join(expected)}'"
    for name in kind.params:
        if name not in device.params:
            continue
        wanted = round(device.params[name], DIGITS)
        written = value(params.get(name, "none"))
        if written is None or not math.isclose(written, wanted, rel_tol=1e-9):
            return None, f"Hdl21 wrote {name}={params.get(name)} for {name}={wanted}"

    if kind.copies:
        # Hdl21 leaves out a multiplier at its default of 1
        copies = value(params.get(kind.copies, "1"))
        if copies != device.params.get("m", 1):
            return None, f"Hdl21 wrote {kind.copies}={params.get(kind.copies)} for m={device.params.get('m', 1)}"

    # Leave out the multipliers that must stay at 1. No device sets them, and mf on the MiM would vanish at any value,
    # because ngspice ignores a parameter that the kit's subckt does not declare.
    for name in kind.unity:
        if name in params and value(params[name]) != 1:
            return None, f"Hdl21 wrote {name}={params[name]}"
    words = positional + [f"{name}={text}" for name, text in params.items() if name not in kind.unity]
    return " ".join(words), None


def emit(circuit):
    kit, names = kit_primitives()
    reasons = {}
    for device in circuit.devices:
        reason = refusal(device, kit.get(device.model))
        if reason:
            reasons[device.name] = reason
    accepted = [device for device in circuit.devices if device.name not in reasons]

    # Netlist through Hdl21, keeping any chatter off stdout
    buffer = io.StringIO()
    with contextlib.redirect_stdout(sys.stderr):
        h.netlist(build(circuit, accepted, kit), buffer, fmt="spice")
    ports, instances = parse(buffer.getvalue(), circuit.name)
    if ports != circuit.ports:
        raise EmitError(f"Hdl21 wrote ports {' '.join(ports)} instead of {' '.join(circuit.ports)}")

    # Assemble the subckt in device order
    lines = [
        f".subckt {circuit.name} {' '.join(circuit.ports)}".rstrip(),
        f"* netlisted by Hdl21 {version('hdl21')} with sky130-hdl21 {version('sky130-hdl21')}",
    ]
    for device in circuit.devices:
        line = None
        if device.name not in reasons:
            line, reason = check(device, instances.get(f"x{device.name}"), family(kit[device.model]))
            if reason:
                reasons[device.name] = reason
        lines.append(line or device_line(device))
    lines.append(".ends")

    fallbacks = [
        {"device": device.name, "model": device.model, "reason": reasons[device.name]}
        for device in circuit.devices
        if device.name in reasons
    ]
    through = {device.model: names[device.model] for device in circuit.devices if device.name not in reasons}
    return "\n".join(lines) + "\n", fallbacks, through


# Netlist one circuit, or a list of them in one process, because importing Hdl21 takes most of the time
def main():
    data = json.loads(sys.stdin.read())
    circuits = [Circuit.from_json(json.dumps(item)) for item in (data if isinstance(data, list) else [data])]
    answers = []
    for circuit in circuits:
        print(f"hdl21_emit: {circuit.name}: netlisting {len(circuit.devices)} devices", file=sys.stderr)
        spice, fallbacks, through = emit(circuit)
        print(f"hdl21_emit: {circuit.name}: {len(fallbacks)} fell back to plain SPICE", file=sys.stderr)
        answers.append({"spice": spice, "fallbacks": fallbacks, "primitives": through})
    json.dump(answers if isinstance(data, list) else answers[0], sys.stdout, indent=1)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main()
