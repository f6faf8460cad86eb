"""Gain bench of cs_filter"""

import sys

from salve.benches import core
from salve.waveform import BLOCK, PATHS


def plan(waveform=None, load=core.LOAD):
    waveform = waveform or BLOCK
    runs = core.two_phase_runs(waveform, [core.CARRIER], current_at=core.CARRIER)
    return core.Plan(runs, waveform, gm=True, load=load)


def figures(values, bench_plan, capacitor_paths):
    waveform = bench_plan.waveform
    c0 = core.c0_of_paths(values, capacitor_paths)
    gm = core.transconductance(values, c0["a"])
    out = [("gm_ms", gm * 1e3)]
    for path in PATHS:
        magnitude = core.two_phase_magnitude(*core.two_phase_samples(values, "tone0", path), core.AMPLITUDE)
        out += [("c0_pf", c0[path] * 1e12),
                ("gain_db", core.decibels(magnitude)),
                ("gain_error_db", core.gain_error_db(magnitude, gm, c0[path], waveform))]
    out.append(("supply_current_ma", -values["tone0_i_current"] * 1e3))
    out += [("bleeder_held_ua", current * 1e6) for current in core.held_bleeders(values, bench_plan.runs[0].name)]
    return out


def measure(setup, bench_plan=None):
    bench_plan = bench_plan or plan()
    names, owners = core.block_capacitors(setup.netlist)
    values = core.simulate("gain", setup, bench_plan, names)
    return figures(values, bench_plan, owners)


if __name__ == "__main__":
    sys.exit(core.main("gain", measure))
