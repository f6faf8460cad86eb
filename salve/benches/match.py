"""Path match bench of cs_filter"""

import sys

from salve.benches import core
from salve.waveform import BLOCK, PATHS


def plan(waveform=None, load=core.LOAD):
    waveform = waveform or BLOCK

    # Windows with no input first, then the tone at the phase of the largest sample
    quiet = {path: waveform.first_window(path, 0.0) for path in PATHS}
    earliest = max(waveform.window_start(path, index) + waveform.ti for path, index in quiet.items())
    tone, windows = core.largest_sample_tone(waveform, core.CARRIER, earliest)
    samples = {f"offset_{path}": (path, index) for path, index in quiet.items()}
    samples |= {path: (path, index) for path, index in windows.items()}
    return core.Plan([core.Run("tone", tone, samples)], waveform, load=load)


def figures(values, bench_plan):
    sample = {path: values[f"tone_{path}"] - values[f"tone_offset_{path}"] for path in PATHS}
    return [("path_mismatch_pct", core.mismatch_pct(sample["a"], sample["b"])),
            ("sample_a_mv", sample["a"] * 1e3),
            ("sample_b_mv", sample["b"] * 1e3)]


def measure(setup, bench_plan=None):
    bench_plan = bench_plan or plan()
    return figures(core.simulate("match", setup, bench_plan), bench_plan)


if __name__ == "__main__":
    sys.exit(core.main("match", measure))
