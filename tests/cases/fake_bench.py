"""Stand-in bench of the sampled characterisation tests"""

import re
import sys
import time

from salve.benches import core
from salve.spice import SpiceError

# Lines of the netlist that make a run misbehave, as '* fake_bench ACTION SEED' (SEED 0 for every run)
ACTION = re.compile(r"(?m)^\*\s*fake_bench\s+(\w+)\s+(\d+)\s*$")


def read_header(path):
    """(seed, mismatch switch, temperature, supply) of a model header."""
    text = path.read_text()
    found = [re.search(pattern, text) for pattern in (r"(?m)^\.option seed=(\d+)", r"(?mi)^\.param mc_mm_switch=(\d)",
                                                      r"(?m)^\.temp (\S+)", r"(?m)^\.param vdd=(\S+)")]
    if not all(found):
        raise SpiceError(f"{path} lacks the seed, the mismatch switch, .temp or vdd")
    return int(found[0][1]), int(found[1][1]), float(found[2][1]), float(found[3][1])


def actions(netlist, seed):
    return {action for action, when in ACTION.findall(netlist.read_text()) if int(when) in (0, seed)}


def measure(setup):
    seed, switch, temp, vdd = read_header(setup.header)
    asked = actions(setup.netlist, seed if switch else -1)
    if "crash" in asked:
        raise RuntimeError("the stand-in bench was made to crash")
    if "sleep" in asked:
        time.sleep(120)

    # Draw figures that move with the seed only when mismatch is on
    drawn = 0 if "still" in asked else switch * ((seed * 37) % 11 - 5) / 10
    figures = [("header_seed", seed), ("header_switch", switch), ("header_temp", temp), ("header_vdd", vdd),
               ("path_mismatch_pct", 0.1 * drawn),
               ("sample_a_mv", -31 * (1 + drawn / 20)),
               ("sample_b_mv", -31.0),
               ("current_ma", 1.1 + 0.01 * drawn),
               ("cmfb_margin_deg", 60 + drawn),
               ("cm_error_mv", 5 * drawn),
               ("cm_error_mv", -4 * drawn)]
    if "drop" in asked:
        figures = [(name, value) for name, value in figures if name != "current_ma"]
    if "still" in asked:
        figures = [(name, value) for name, value in figures if not name.startswith("header_")]
    return figures


def main():
    code = core.main("fake_bench", measure)
    if code == 0:
        setup = core.Setup.from_environment()
        seed, switch, _, _ = read_header(setup.header)
        if "garble" in actions(setup.netlist, seed if switch else -1):
            print("current: 1.1 mA")
    return code


if __name__ == "__main__":
    sys.exit(main())
