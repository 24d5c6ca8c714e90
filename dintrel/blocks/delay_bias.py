"""Calibrated bias for a pair of delay units"""

from pathlib import Path

from dintrel import hand, params
from dintrel.blocks import compose

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "IREF"]
TRIM = {f"TRIM{bit}": f"TRIM{bit}" for bit in range(5)}

# Instance ports to block nets, and the body of single devices
WIRING = {
    "core_pmos": ({"IN": "PG", "OUT1": "NG", "OUT2": "VCN", "VCAS": "VCASP", "VDD": "VDD"}, ""),
    "core_nmos": ({"IN": "NG", "OUT1": "PG", "OUT2": "AIN", "VCAS": "VCN", "SIN": "VSS", "SOUT1": "SR",
                   "SOUT2": "VSS", "VSS": "VSS"}, ""),
    "beta_resistor": ({"A": "SR", "B": "VSS", "VSS": "VSS"}, ""),
    "trim": ({"IN": "AIN", "OUT": "AOUT", **TRIM, "VDD": "VDD", "VSS": "VSS"}, ""),
    "bias_n": ({
        "sense": ("SU", "NG", "VSS"),
        "start_gate": ("PG", "SU", "VSS"),
        "start_cascode": ("VCASP", "SU", "VSS"),
        "cascode_copy": ("VCASP", "NG", "VSS"),
        "shift_copy": ("VCO", "NG", "VSS"),
        "cascode_diode": ("VCN", "VCN", "VSS"),
    }, "VSS"),
    "bias_p": ({
        "start": ("SU", "VSS", "VDD"),
        "cascode_diode": ("VCASP", "VCASP", "VDD"),
        "shift_diode": ("DA", "DA", "VDD"),
    }, "VDD"),
    "level_shift": ({"shift": ("VCO", "VCO", "DA")}, "DA"),
    "output_cascode": ({"cascode": ("IREF", "VCO", "AOUT")}, "AOUT"),
}

# Cells below the routing channel, then above it
FLOORPLAN = (["trim", "core_nmos", "beta_resistor", "bias_n"],
             ["bias_p", "core_pmos", "level_shift", "output_cascode"])


def load(path=ROOT / "blocks" / "delay_bias.toml"):
    composite = params.load(path)
    if not isinstance(composite, params.Composite):
        raise params.ParamError(path, "-", "is not a composed block of named primitive instances")
    return composite


def instances(composite):
    return compose.wire(composite, WIRING)


def netlist(composite):
    return compose.netlist(composite.name, PORTS, instances(composite))


def layout(composite, script, gds_folder):
    found = {instance.block.instance: instance for instance in instances(composite)}
    rows = tuple([found[name] for name in row] for row in FLOORPLAN)
    return compose.layout(script, rows, PORTS, script.source, gds_folder)


# Core pair and resistor for the hand relation: K, R in ohm, unit W and L in um
def core_hand_inputs(path=ROOT / "blocks" / "delay_bias.toml"):
    composite = load(path)
    pair, resistor = composite["core_nmos"]["mirror"], composite["beta_resistor"]["resistor_array"]
    reference, core = pair["ratio"][:2]
    resistance = hand.resistor_section(resistor["width"], resistor["unit_l"], resistor["units"], "series")
    return core / reference, resistance, pair["unit"]["w"], pair["unit"]["l"]
