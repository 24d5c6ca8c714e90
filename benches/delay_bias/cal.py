"""Pair-trim calibration on the extracted block"""

import os
import sys
from pathlib import Path

from dintrel import calibrate

# Share the input and port checks of the trim bench beside this one
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimreach  # noqa: E402

INPUTS = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        inputs = trimreach.signoff_inputs(environment, INPUTS)
        trimreach.check_ports(inputs["SIGNOFF_NETLIST"])
        seed = environment.get("SIGNOFF_SEED", "none")
        folder = Path(inputs["SIGNOFF_DIR"]).resolve() / "cal"
        calibrate.progress(f"corner {inputs['SIGNOFF_CORNER']}, seed {seed}, cell from {inputs['SIGNOFF_NETLIST']}, "
                           f"log in {folder}")
        found = calibrate.run_sample(inputs["SIGNOFF_HEADER"], inputs["SIGNOFF_NETLIST"], inputs["SIGNOFF_VDD"],
                                     folder)
    except (calibrate.CalError, trimreach.BenchError, OSError) as error:
        print(f"cal: error: {error}", file=sys.stderr, flush=True)
        return 1
    calibrate.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
