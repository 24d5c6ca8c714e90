"""Core current against the hand relation"""

import os
import sys
from pathlib import Path

from dintrel import hand, ngspice

# Share the seeding and the netlist checks of the trim bench beside this one
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimreach  # noqa: E402
from trimreach import CELL, BenchError, check_core  # noqa: E402

INPUTS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# IREF and IBIAS held apart, as in the trim search
IREF_VOLTS = 1.1
CODE = 16

# Probe chain, a copy of the block's core resistor (12 units of 1p41 x 5 um in series, bodies on VSS)
CHAIN_MODEL = "sky130_fd_pr__res_xhigh_po_1p41"
CHAIN_WIDTH = "1p41"
CHAIN_LENGTH = 5.0
CHAIN_UNITS = 12
CHAIN_MATCH = 1e-6


def progress(text):
    print(f"hand: {text}", flush=True)


def block_inputs():
    try:
        from dintrel.blocks.delay_bias import core_hand_inputs
    except ImportError as error:
        raise BenchError(f"the block's hand inputs cannot be read ({error})") from None
    return core_hand_inputs()


def chain_resistance():
    return hand.resistor_section(CHAIN_WIDTH, CHAIN_LENGTH, CHAIN_UNITS, "series")


def deck(header, netlist, sources, control, nodesets=(), cshunt=trimreach.POWER_UPS[0][0]):
    trims = [f"btrim{bit} trim{bit} 0 v = v(vdd) * {CODE >> bit & 1}" for bit in range(5)]
    nodes = [f"chain{index}" for index in range(CHAIN_UNITS)] + ["0"]
    chain = [f"xchain{index} {nodes[index]} {nodes[index + 1]} 0 {CHAIN_MODEL} l={CHAIN_LENGTH:g}"
             for index in range(CHAIN_UNITS)]
    return "\n".join([
        "* delay_bias core current for the hand comparison",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {sources[0]}",
        f"viref iref 0 {sources[1]}",
        f"vibias ibias 0 {sources[1]}",
        *trims,
        f"xdut vdd 0 trim0 trim1 trim2 trim3 trim4 iref ibias 0 0 0 0 0 0 0 0 0 out1 out2 {CELL}",
        "",
        "* Copy of the core resistor at V(SR), so that no device name of the cell is needed",
        "ecopy copy 0 xdut.sr 0 1",
        "vsense copy chain0 0",
        *chain,
        f".option cshunt={cshunt:g} reltol={trimreach.RELTOL:g}",
        *(f".nodeset v({name})={value:.9g}" for name, value in nodesets),
        "",
        ".control",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
        "",
    ])


def measure(header, netlist, vdd, folder):
    def build(sources, control, cshunt):
        return deck(header, netlist, sources, control, cshunt=cshunt)

    def operating_point(nodesets, run):
        control = [trimreach.DC_METHODS, "op", "let core_mv = 1000 * v(xdut.sr)", "let i_sim = i(vsense)",
                   "print core_mv i_sim"]
        values = ngspice.run(deck(header, netlist, [f"{vdd:g}", f"{IREF_VOLTS:g}"], control, nodesets), run,
                             expect=["core_mv", "i_sim"])
        check_core(values["core_mv"], "at the operating point")
        return values

    # Solve the operating point from a running core
    progress(f"powering up and solving the operating point in {folder}")
    seeds = trimreach.power_ups(build, (vdd, IREF_VOLTS), folder, progress)
    values, _ = trimreach.first_solution(seeds, operating_point, folder, progress)
    if not values["i_sim"] > 0:
        raise BenchError(f"the probe chain carries {values['i_sim']:g} A at V(SR) of {values['core_mv']:.3f} mV")
    return values["core_mv"], values["i_sim"]


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        inputs = trimreach.signoff_inputs(environment, INPUTS)
        progress(f"corner {inputs['SIGNOFF_CORNER']}, cell from {inputs['SIGNOFF_NETLIST']}")
        trimreach.check_ports(inputs["SIGNOFF_NETLIST"])

        # Read the block and check the probe chain against it
        k, resistance, w, l = block_inputs()
        chain = chain_resistance()
        if abs(chain / resistance - 1) > CHAIN_MATCH:
            raise BenchError(f"the block's core resistor is {resistance:.1f} ohm, but the probe chain of "
                             f"{CHAIN_UNITS} {CHAIN_WIDTH} units of {CHAIN_LENGTH:g} um is {chain:.1f} ohm")
        progress(f"K {k:g}, R {resistance / 1e3:.3f} kohm, M1 {w:g}/{l:g} um")

        # Simulate the cell
        folder = Path(inputs["SIGNOFF_DIR"]).resolve() / "hand"
        core_mv, simulated = measure(inputs["SIGNOFF_HEADER"], inputs["SIGNOFF_NETLIST"], inputs["SIGNOFF_VDD"],
                                     folder)

        # Compare with both hand relations
        ut = hand.thermal_voltage(inputs["SIGNOFF_TEMP"])
        nmos = hand.load_constants()["nmos"]
        found = hand.core_current(k, resistance, nmos, w, l, ut)
        charge = hand.core_current_charge(k, resistance, nmos, w, l, ut)
    except (BenchError, hand.HandError, ngspice.NgspiceError, OSError) as error:
        print(f"hand: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Figures
    progress(f"core at {core_mv:.2f} mV carries {simulated * 1e6:.4f} uA, the charge-based hand form gives "
             f"{charge * 1e6:.4f} uA and the interpolated one {found * 1e6:.4f} uA")
    print(f"beta_err_pct = {100 * abs(charge / simulated - 1):.4f}")
    print(f"i_hand_ua = {charge * 1e6:.5f}")
    print(f"i_sim_ua = {simulated * 1e6:.5f}")
    print(f"core_mv = {core_mv:.4f}")
    print(f"i_interp_ua = {found * 1e6:.5f}")
    print(f"interp_err_pct = {100 * abs(found / simulated - 1):.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
