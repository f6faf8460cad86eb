"""Common-mode bench of the LNTA"""

import sys

from salve.benches import core, lnta

BENCH = "lnta_cm"


def measure(setup):
    ports = lnta.block_ports(setup.netlist)
    array = lnta.read_array()
    free_values = lnta.free(setup, ports, array)
    return lnta.common_mode_figures(free_values, lnta.loops(setup, ports, array))


if __name__ == "__main__":
    sys.exit(core.main(BENCH, measure))
