"""Hand calculations"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dintrel import kit

ROOT = Path(__file__).resolve().parents[1]
KIT_CONSTANTS = ROOT / "views" / "kit_constants.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
DEVICES = ("nmos", "pmos")


class HandError(Exception):
    pass


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


UT = thermal_voltage()


# EKV charge-based relation between gm/Id and the inversion coefficient
def gm_over_id(ic, n, ut=UT):
    if ic <= 0:
        raise HandError(f"inversion coefficient {ic:g} is not positive")
    return 2.0 / (n * ut * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def inversion_coefficient(gm_id, n, ut=UT):
    weak_limit = 1.0 / (n * ut)
    if not 0 < gm_id < weak_limit:
        raise HandError(f"gm/Id of {gm_id:g} /V is outside (0, {weak_limit:g}), the weak-inversion limit 1/(n Ut)")
    root = 2.0 / (n * ut * gm_id) - 1.0
    return (root * root - 1.0) / 4.0


def specific_current(n, mu_cox, w, l, ut=UT):
    return 2.0 * n * mu_cox * ut * ut * w / l


def mirror_ratios(block):
    if "mirror" not in block.sections:
        raise HandError(f"{block.path}: holds no mirror section")
    reference, *outputs = block["mirror"]["ratio"]
    return [count / reference for count in outputs]


def ratio_errors(simulated, hand):
    if len(simulated) != len(hand):
        raise HandError(f"{len(simulated)} simulated ratios against {len(hand)} hand ratios")
    return [abs(measured / expected - 1.0) for measured, expected in zip(simulated, hand)]


@dataclass(frozen=True)
class DeviceConstants:
    model: str
    n: float
    mu_cox: float
    vt0: float
    w: float
    l: float
    id: float
    vgs: float
    gm_id: float


def load_constants(path=KIT_CONSTANTS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise HandError(f"{path}: cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"{path}: is not valid TOML ({error})") from None

    # Check every device table and value
    constants = {}
    for device in DEVICES:
        table = data.get(device)
        if not isinstance(table, dict):
            raise HandError(f"{path}: {device}: missing table")
        for name in table:
            if name not in DeviceConstants.__annotations__:
                raise HandError(f"{path}: {device}.{name}: unknown key")
        values = {}
        for name, kind in DeviceConstants.__annotations__.items():
            if name not in table:
                raise HandError(f"{path}: {device}.{name}: missing key")
            value = table[name]
            if kind is str:
                if not isinstance(value, str) or not value:
                    raise HandError(f"{path}: {device}.{name}: must be a non-empty string")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise HandError(f"{path}: {device}.{name}: must be a positive number, not {value!r}")
            values[name] = value if kind is str else float(value)
        constants[device] = DeviceConstants(**values)
    return constants


# Poly resistor arrays

# sky130_fd_pr__res_xhigh_po in the kit's continuous resistor models, nominal corner, lengths and widths in um
XHIGH_PO_SHEET = 2000.0
XHIGH_PO_HEAD = 188.2
XHIGH_PO_DL = 0.0592
XHIGH_PO_DW = 0.056
XHIGH_PO_CROWDING = 0.0672
XHIGH_PO_CROWDING_WIDTH = 0.69
XHIGH_PO_HEAD_WIDTH = 1.41


def resistor_width(name):
    if name not in kit.RESISTOR_WIDTHS:
        raise HandError(f"resistor width {name!r} is not one of {', '.join(kit.RESISTOR_WIDTHS)}")
    return float(name.replace("p", "."))


def resistor_unit(width, length):
    w = resistor_width(width)
    if length < kit.MIN_RESISTOR_L:
        raise HandError(f"body length {length:g} um is below the shortest body of {kit.MIN_RESISTOR_L:g} um")

    # The model narrows the body of a strip under 0.69 um for current crowding, and the heads with it
    w_eff = w - XHIGH_PO_DW - XHIGH_PO_CROWDING * max(XHIGH_PO_CROWDING_WIDTH - w, 0.0)
    body = XHIGH_PO_SHEET * (length - XHIGH_PO_DL) / w_eff
    head = XHIGH_PO_HEAD / (w_eff + XHIGH_PO_HEAD_WIDTH)
    return body + 2.0 * head


def resistor_section(width, length, units, connection):
    if units < 1:
        raise HandError(f"a section of {units} units holds no resistor")
    unit = resistor_unit(width, length)
    if connection == "series":
        return units * unit
    if connection == "parallel":
        return unit / units
    raise HandError(f"connection {connection!r} is neither series nor parallel")


def array_resistances(block):
    if "resistor_array" not in block.sections:
        raise HandError(f"{block.path}: holds no resistor_array section")
    section = block["resistor_array"]
    width, length, units = section["width"], section["unit_l"], section["units"]
    found = {"B": resistor_section(width, length, units, section["connection"])}
    for name, index in section["taps"].items():
        found[name] = resistor_section(width, length, index, "series")
    return found


# sky130_fd_pr__cap_mim_m3_1 in the kit's continuous capacitor models, nominal corner: F/um2 and um
MIM_AREA_CAP = 2.0e-15
MIM_DW = 0.15


def mim_capacitance(width, length):
    if not width > 0 or not length > 0:
        raise HandError(f"a MiM capacitor of {width:g} by {length:g} um has no area")
    return MIM_AREA_CAP * (width + MIM_DW) * (length + MIM_DW)


# Saturation current in the charge-based EKV form, source on its rail: (Vp - Vs) / Ut = 2 q + ln q, Vp = (Vgs - Vt0) / n
def saturation_current(device, w, l, gate_drive, ut=UT):
    pinch = (gate_drive - device.vt0) / device.n / ut
    low, high = -60.0, 60.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if 2.0 * math.exp(middle) + middle < pinch:
            low = middle
        else:
            high = middle
    charge = math.exp((low + high) / 2.0)
    return specific_current(device.n, device.mu_cox, w, l, ut) * (charge * charge + charge)


# Input voltage at which an inverter's NMOS and PMOS carry the same saturation current
def inverter_threshold(nmos, pmos, n_size, p_size, vdd, ut=UT):
    if not vdd > 0:
        raise HandError(f"a supply of {vdd:g} V leaves no threshold")
    low, high = 0.0, vdd
    for _ in range(100):
        middle = (low + high) / 2.0
        if saturation_current(nmos, *n_size, middle, ut) < saturation_current(pmos, *p_size, vdd - middle, ut):
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


# Pair-trim LSB in delay, from T = C (Vc - Vth) / I: dT = C (Vc - Vth) I_pLSB / I1^2
def pair_lsb(capacitance, vc, threshold, lsb_current, sink_current):
    if not vc > threshold or not sink_current > 0 or not lsb_current > 0 or not capacitance > 0:
        raise HandError(f"C {capacitance:g} F, Vc {vc:g} V, Vth {threshold:g} V, I_pLSB {lsb_current:g} A and "
                        f"I1 {sink_current:g} A give no delay")
    return capacitance * (vc - threshold) * lsb_current / sink_current ** 2


# Output current of a binary-weighted array, Iout = Iin / N_in x (N_base + units of the bits on)
def array_current(block, code, input_current):
    if "binary_array" not in block.sections:
        raise HandError(f"{block.path}: holds no binary_array section")
    section = block["binary_array"]
    bits = section["bits"]
    if not 0 <= code < 2 ** len(bits):
        raise HandError(f"code {code} is outside 0 to {2 ** len(bits) - 1}")
    units = section["base_units"] + sum(count for bit, count in enumerate(bits) if code >> bit & 1)
    return input_current / section["input_units"] * units


# Beta-multiplier core, all-region EKV: M1 of one unit as a diode on the rail, M2 of k units with R in its source.
# M2's body stays on the rail, so its source voltage I0 R enters the pinch-off relation as a source potential.
def pinch_off_drop(ic, ut=UT):
    return 2.0 * ut * math.log(math.expm1(math.sqrt(ic)))


def core_voltage(ic, k, ut=UT):
    return pinch_off_drop(ic, ut) - pinch_off_drop(ic / k, ut)


def solve_core(k, resistance, device, w, l, voltage, ut=UT):
    if not k > 1:
        raise HandError(f"a core needs more than one unit in M2, not {k:g}")
    if not resistance > 0:
        raise HandError(f"the core resistor of {resistance:g} ohm is not positive")
    spec = specific_current(device.n, device.mu_cox, w, l, ut)

    # Bisect on log(ic) for I0 R = voltage(ic); the left side grows as ic and the right as its root
    low, high = -20.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2.0
        ic = math.exp(middle)
        if ic * spec * resistance < voltage(ic, k, ut):
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2.0) * spec


def core_current(k, resistance, device, w, l, ut=UT):
    return solve_core(k, resistance, device, w, l, core_voltage, ut)


# Charge-based EKV, ic = q^2 + q and (Vp - Vs) / Ut = 2 q + ln q, the relation that the kit constants'
# gm/Id was read with. Its ln q term keeps the pair's source voltage about Ut ln(sqrt(K)) above the square
# law, so its current meets the strong-inversion form only slowly: 13 % apart at ic = 100, 0.4 % at 10^5.
def channel_charge(ic):
    return 2.0 * ic / (1.0 + math.sqrt(1.0 + 4.0 * ic))


def charge_drop(ic, ut=UT):
    charge = channel_charge(ic)
    return ut * (2.0 * charge + math.log(charge))


def core_voltage_charge(ic, k, ut=UT):
    return charge_drop(ic, ut) - charge_drop(ic / k, ut)


def core_current_charge(k, resistance, device, w, l, ut=UT):
    return solve_core(k, resistance, device, w, l, core_voltage_charge, ut)


def core_current_weak(k, resistance, ut=UT):
    return ut * math.log(k) / resistance


def core_current_strong(k, resistance, device, w, l):
    return 2.0 * (1.0 - 1.0 / math.sqrt(k)) ** 2 / (resistance ** 2 * device.n * device.mu_cox * w / l)


# Current trim window (architecture, Current trim): Iref = I0 (N_base + code) / M must reach the target from the
# lowest to the highest core current, so N_base I0,max / M <= target and (N_base + 31) I0,min / M >= target, with
# the corner extremes widened by 3 sigma at its 95 % upper bound
TRIM_TARGET = 2.0e-6
TRIM_CODES = 31
# Half an LSB at code 0 is 1 / (2 N_base) of Iref: 2.5 % at 20, against the +/-3 % of iref_trimmed
TRIM_MIN_BASE = 20
# The binary array fills its rows alike and keeps the odd LSB at the centre, so its odd total of units needs an
# odd number of rows
TRIM_ROWS = (3, 5, 7, 9)


def trim_extremes(i0_low, i0_high, sigma):
    if not 0 < i0_low <= i0_high or not 0 <= sigma < 1 / 3:
        raise HandError(f"corner currents {i0_low:g} to {i0_high:g} A with sigma {sigma:g} make no window")
    return i0_low * (1 - 3 * sigma), i0_high * (1 + 3 * sigma)


def trim_margins(base, inputs, i0_min, i0_max, target=TRIM_TARGET):
    """Relative margins of the low end (code 0 at I0,max) and the high end (code 31 at I0,min); both >= 0 hold"""
    return target / (base * i0_max / inputs) - 1, (base + TRIM_CODES) * i0_min / inputs / target - 1


def array_rows(total):
    """The fewest odd rows that a binary array of this many units fills alike, or None"""
    return next((rows for rows in TRIM_ROWS if total % rows == 0 and total > rows), None)


def trim_size(i0_min, i0_max, target=TRIM_TARGET, bases=range(TRIM_MIN_BASE, 41, 2), inputs=range(4, 65, 2)):
    """The even N_base and even input units M, in an array whose rows fill alike, whose smaller margin is largest"""
    sizes = [(base, count) for base in bases for count in inputs if array_rows(base + count + TRIM_CODES)]
    if not sizes:
        raise HandError("no size of the search fills the rows of a binary array")
    best = max(((min(trim_margins(base, count, i0_min, i0_max, target)), base, count) for base, count in sizes),
               key=lambda item: (item[0], -item[1], -item[2]))
    if best[0] < 0:
        raise HandError(f"no N_base in {bases.start} to {bases.stop - 1} and M in {inputs.start} to "
                        f"{inputs.stop - 1} reaches {target * 1e6:g} uA from {i0_min * 1e6:.4f} to "
                        f"{i0_max * 1e6:.4f} uA")
    return best[1], best[2], best[0]
