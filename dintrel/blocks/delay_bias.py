"""Calibrated bias for a pair of delay units"""

from pathlib import Path

from dintrel import hand, params
from dintrel.blocks import compose

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "IREF", "IBIAS", "PTRIM0", "PTRIM1", "PTRIM2",
         "PTRIM3", "VC1", "VC2", "SMP", "START1", "START2", "OUT1", "OUT2"]
TRIM = {f"TRIM{bit}": f"TRIM{bit}" for bit in range(5)}
PAIR_TRIM = {f"TRIM{bit}": f"PTRIM{bit}" for bit in range(4)}
CODE_8 = {"TRIM0": "VSS", "TRIM1": "VSS", "TRIM2": "VSS", "TRIM3": "VDD"}

# Operating-point guesses of the benches, in volts or in volts below the supply
# From zero, Newton's method fell back to gmin stepping, whose iterates can overflow the kit's poly body resistor
# (doc/design_review.rst, case OP-1).
NODESET_VOLTS = {"xdut.ng": 1.0, "xdut.sr": 0.085, "xdut.su": 0.01, "xdut.tn": 0.9, "xdut.vcn": 1.5, "ibias": 1.15,
                 "xdut.sm1": 0.45, "xdut.sm2": 0.45, "xdut.x1": 0.3, "xdut.x2": 0.3}
NODESET_BELOW_VDD = {"xdut.pg": 1.33, "xdut.vcasp": 1.7, "xdut.tp": 1.2, "xdut.da": 1.55, "xdut.ain": 1.23,
                     "xdut.aout": 1.47}


def nodeset(vdd):
    guesses = {**NODESET_VOLTS, **{net: vdd - below for net, below in NODESET_BELOW_VDD.items()}}
    return ".nodeset " + " ".join(f"v({net})={volts:.4g}" for net, volts in sorted(guesses.items()))


# NMOS and PMOS cells of one delay unit
def unit_wiring(n):
    x, sink, done, done_b = f"X{n}", f"SK{n}", f"DONE{n}", f"DONEB{n}"
    sample_b, start, start_b = f"SMPB{n}", f"START{n}", f"STARTB{n}"
    nmos = ({
        "sample_inv": (sample_b, "SMP", "VSS"),
        "start_inv": (start_b, start, "VSS"),
        "detector": (done, x, "VSS"),
        "done_inv": (done_b, done, "VSS"),
        "out_inv": (f"OUT{n}", done_b, "VSS"),
        "sink_cascode": (sink, "VCN", f"SM{n}"),
        "discharge": (sink, [start, done_b, sample_b], x),
        "idle_start": ("VDD", start_b, sink),
        "idle_done": ("VDD", done, sink),
        "idle_sample": ("VDD", "SMP", sink),
        "pulldown": (x, [sample_b, start, done], "VSS"),
    }, "VSS")
    pmos = ({
        "sample": (x, sample_b, f"VC{n}"),
        "sample_inv": (sample_b, "SMP", "VDD"),
        "start_inv": (start_b, start, "VDD"),
        "detector": (done, x, "VDD"),
        "done_inv": (done_b, done, "VDD"),
        "out_inv": (f"OUT{n}", done_b, "VDD"),
    }, "VDD")
    return {f"unit{n}_n": nmos, f"unit{n}_p": pmos}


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
    "distribution": ({
        "diode_a": ("NBM", "IBIAS", "VSS"),
        "diode_b": ("NBM", "IBIAS", "VSS"),
        "diode_cascode": ("IBIAS", "VCN", "NBM"),
        "trim_copy": ("TP", "IBIAS", "VSS"),
    }, "VSS"),
    "sink_pair": ({"DA": "SM1", "DB": "SM2", "GA": "IBIAS", "GB": "IBIAS", "S": "VSS", "VSS": "VSS"}, ""),
    "turnaround": ({"trim_diode": ("TP", "TP", "VDD"), "trim_mirror": ("TN", "TP", "VDD")}, "VDD"),
    "leg1": ({"IN": "TN", "OUT": "SM1", **CODE_8, "VSS": "VSS"}, ""),
    "leg2": ({"IN": "TN", "OUT": "SM2", **PAIR_TRIM, "VSS": "VSS"}, ""),
    "cap1": ({"TOP": "X1", "VSS": "VSS"}, ""),
    "cap2": ({"TOP": "X2", "VSS": "VSS"}, ""),
    **unit_wiring(1),
    **unit_wiring(2),
}

# Bands from the top down, each a row below its channel and a row above it. The delay units sit mirrored about the
# block's axis with their capacitors on it and the sink pair and pair trim between them, so that the two units'
# nets run alike. The trim array follows, and the core comes last, furthest from the switches.
# X, DONE and the sinks' drains SM keep an empty track on either side, and so does VCN, the cascode gate that both
# sinks share, which runs at the top of the channel away from them. A VC track beside SM put 13.7 fF between them,
# and a 1 V step of VC during the discharge then moved X by 11.6 mV through the sink's cascode.
Slot = compose.Slot
FLOORPLAN = [
    ([Slot("unit1_n"), Slot("leg1"), Slot("sink_pair", facing=("DB", "GB", "VSS")), Slot("leg2", True),
      Slot("unit2_n", True)],
     [Slot("unit1_p"), Slot("cap1"), Slot("cap2", True), Slot("unit2_p", True)]),
    ([Slot("trim")], []),
    ([Slot("core_nmos"), Slot("beta_resistor"), Slot("bias_n"), Slot("distribution")],
     [Slot("core_pmos"), Slot("level_shift"), Slot("output_cascode"), Slot("turnaround"), Slot("bias_p")]),
]
ISOLATED = ("X1", "X2", "DONE1", "DONE2", "SM1", "SM2", "VCN")
TOP = ("VCN",)
PAIRS = [(f"{stem}1", f"{stem}2") for stem in ("X", "DONE", "DONEB", "SMPB", "STARTB", "START", "OUT", "SM", "VC")]
EDGES = {"VC1": "left", "START1": "left", "OUT1": "left", "SMP": "left", "VC2": "right", "START2": "right",
         "OUT2": "right", **{f"PTRIM{bit}": "right" for bit in range(4)}}


def load(path=ROOT / "blocks" / "delay_bias.toml"):
    composite = params.load(path)
    if not isinstance(composite, params.Composite):
        raise params.ParamError(path, "-", "is not a composed block of named primitive instances")
    return composite


def instances(composite):
    return compose.wire(composite, WIRING, PORTS)


def netlist(composite):
    return compose.netlist(composite.name, PORTS, instances(composite))


def layout(composite, script):
    found = {instance.block.instance: instance for instance in instances(composite)}
    plan = [tuple([(found[slot.name], slot) for slot in row] for row in band) for band in FLOORPLAN]
    return compose.layout(script, plan, PORTS, ISOLATED, PAIRS, EDGES, TOP)


# Core pair and resistor for the hand relation: K, R in ohm, and M1's W and L in um, its units in parallel
def core_hand_inputs(path=ROOT / "blocks" / "delay_bias.toml"):
    composite = load(path)
    pair, resistor = composite["core_nmos"]["mirror"], composite["beta_resistor"]["resistor_array"]
    reference, core = pair["ratio"][:2]
    resistance = hand.resistor_section(resistor["width"], resistor["unit_l"], resistor["units"], "series")
    return core / reference, resistance, reference * pair["unit"]["w"], pair["unit"]["l"]


# Detector gates and switch junctions on X, beside the MiM capacitor, the architecture's estimate
X_DEVICE_FARADS = 50e-15


def size(device):
    return device["w"], device["l"] * device.get("stack", 1)


def aspect(device, count=1):
    width, length = size(device)
    return count * width / length


# Sink and pair-trim currents by hand from the drawn ratios: IBIAS into the distribution diode, a pair side, and the
# trim copy through the PMOS turnaround into the legs' input units, which both legs share
def named_devices(composite, instance):
    return {device["name"]: device for device in composite[instance]["devices"]["devices"]}


def pair_trim_currents(composite, iref):
    devices = named_devices(composite, "distribution")
    diode = aspect(devices["diode_a"]) + aspect(devices["diode_b"])
    pair = composite["sink_pair"]["pair"]
    side = iref * aspect(pair["unit"], pair["units"]) / diode
    turnaround = named_devices(composite, "turnaround")
    fed = iref * aspect(devices["trim_copy"]) / diode * aspect(turnaround["trim_mirror"]) / aspect(
        turnaround["trim_diode"])
    legs = [composite[name]["binary_array"] for name in ("leg1", "leg2")]
    lsb = fed / sum(leg["input_units"] for leg in legs)
    return side, lsb, side + 8 * lsb


# Detector threshold by hand, from the NMOS and PMOS detector devices of unit 1
def detector_threshold(composite, vdd, constants=None):
    constants = constants or hand.load_constants()
    nmos = named_devices(composite, "unit1_n")["detector"]
    pmos = named_devices(composite, "unit1_p")["detector"]
    return hand.inverter_threshold(constants["nmos"], constants["pmos"], size(nmos), size(pmos), vdd)
