"""Frequency response of cs_filter against the H(f) model"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from salve import transfer
from salve.benches import core
from salve.spice import SpiceError, corner_cards, read_corners
from salve.waveform import PATHS, Waveform, WaveformError

FREQUENCIES = tuple(value * 1e6 for value in (10, 25, 40, 50, 60, 75, 100, 125, 150, 175, 190, 200, 210, 225, 250,
                                              275, 300, 325, 350, 375, 400))
WAVEFORMS = {
    "working": Waveform(),
    "odd": Waveform.integrating(5e-9, 19e-9),
}


def ideal_header(vdd=1.8, temp=27):
    """A header with no kit models, for the ideal netlist."""
    return f"* no kit models\n.option seed=1\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def corner_header(corner):
    """A header with the kit's models at a corner, its resistor and capacitor corner included."""
    return "\n".join([f"* {corner}", *corner_cards(corner), ".option seed=1", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"


def plan(waveform, frequencies=FREQUENCIES, load=core.LOAD):
    return core.Plan(core.two_phase_runs(waveform, frequencies), waveform, gm=True, load=load)


def measured_response(values, sweep_plan, capacitor_paths):
    """{path: [H(f)]} in seconds from the two samples at each frequency, with Gm and C0 from the same deck."""
    waveform = sweep_plan.waveform
    c0 = core.c0_of_paths(values, capacitor_paths)
    core.held_bleeders(values, sweep_plan.runs[0].name)
    gm = core.transconductance(values, c0["a"])
    tones = [run for run in sweep_plan.runs if run.name.endswith("_i")]
    out = {}
    for path in PATHS:
        responses = []
        for run in tones:
            stem = run.name[:-2]
            _, index = run.samples[path]
            in_phase, quadrature = core.two_phase_samples(values, stem, path)
            omega = 2 * math.pi * run.tone.frequency
            angle = omega * (waveform.window_start(path, index) + waveform.ti - run.tone.start)
            scale = c0[path] / (gm * run.tone.amplitude)
            responses.append(scale * complex(-quadrature, in_phase) * complex(math.cos(angle), -math.sin(angle)))
        out[path] = responses
    return out, gm, c0


def sweep(setup, waveform, frequencies=FREQUENCIES, load=core.LOAD, name="response"):
    sweep_plan = plan(waveform, frequencies, load)
    names, owners = core.block_capacitors(setup.netlist)
    values = core.simulate(name, setup, sweep_plan, names)
    return measured_response(values, sweep_plan, owners)


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["waveform", "path", "frequency_mhz", "ngspice_db", "ngspice_deg", "model_db", "model_deg"])
        for label, (waveform, frequencies, measured) in results.items():
            model = transfer.response(waveform, np.array(frequencies))
            for path in PATHS:
                for frequency, value, expected in zip(frequencies, measured[path], model):
                    writer.writerow([label, path, f"{frequency / 1e6:g}", f"{20 * math.log10(abs(value) / 1e-9):.4f}",
                                     f"{math.degrees(np.angle(value)):.3f}",
                                     f"{20 * math.log10(abs(expected) / 1e-9):.4f}",
                                     f"{math.degrees(np.angle(expected)):.3f}"])


def plot(target, results, source):
    """|H(f)| and its phase, model lines against ngspice points, one column per waveform."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(results), figsize=(5.5 * len(results), 6.5), sharex=True, squeeze=False)
    dense = np.linspace(1e6, 400e6, 2000)
    for column, (label, (waveform, frequencies, measured)) in enumerate(results.items()):
        model = transfer.response(waveform, dense)
        peak = np.max(np.abs(model))
        floor = peak * 1e-6
        count, remainder = waveform.half_periods
        top, bottom = axes[0][column], axes[1][column]

        # Phase only where |H| is within 60 dB of its peak
        def degrees(values):
            values = np.asarray(values)
            return np.where(np.abs(values) > peak * 1e-3, np.degrees(np.angle(values)), np.nan)

        top.plot(dense / 1e6, 20 * np.log10(np.maximum(np.abs(model), floor) / 1e-9), color="black",
                 linewidth=1, label="model")
        bottom.plot(dense / 1e6, degrees(model), color="black", linewidth=1, label="model")
        for path, marker in zip(PATHS, ("o", "x")):
            values = np.array(measured[path])
            top.plot(np.array(frequencies) / 1e6, 20 * np.log10(np.maximum(np.abs(values), floor) / 1e-9),
                     marker, fillstyle="none", label=f"ngspice, path {path.upper()}")
            bottom.plot(np.array(frequencies) / 1e6, degrees(values), marker, fillstyle="none",
                        label=f"ngspice, path {path.upper()}")
        top.set_title(f"Tc = {waveform.tc * 1e9:g} ns, Ti = {waveform.ti * 1e9:g} ns "
                      f"(D = {count}, remainder {remainder * 1e9:g} ns)", fontsize=10)
        top.set_ylabel("|H| (dB re 1 ns)")
        top.set_ylim(20 * math.log10(floor / 1e-9) - 5, 20 * math.log10(peak / 1e-9) + 5)
        bottom.set_ylabel("phase of H (degrees)")
        bottom.set_xlabel("frequency (MHz)")
        bottom.set_yticks(range(-180, 181, 90))
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
        top.legend(fontsize=8, loc="lower center")
    figure.text(0.01, 0.005, f"made by {source}\n|H| is drawn at 120 dB below its peak where it is lower, "
                f"and the phase is left out where |H| is more than 60 dB below its peak", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(target, dpi=110, metadata={"Description": f"made by {source}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m salve.characterize.response",
                                     description="sweep |H(f)| of cs_filter in ngspice and plot it against the model")
    parser.add_argument("--netlist", required=True, help="netlist that holds .subckt cs_filter")
    parser.add_argument("--ideal", action="store_true", help="load no kit models (for the ideal netlist)")
    parser.add_argument("--corner", default="tt", help="sign-off corner whose models are loaded (default tt)")
    parser.add_argument("--waveforms", nargs="+", default=list(WAVEFORMS), choices=list(WAVEFORMS))
    parser.add_argument("--load", type=float, default=core.LOAD, help="output load per side in farads")
    parser.add_argument("--out", default="build/characterize/response")
    parser.add_argument("--figure", help="PNG to write (default: response.png in --out)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.ideal:
            header = ideal_header()
        else:
            corners = {corner.name: corner for corner in read_corners()}
            if args.corner not in corners:
                parser.error(f"unknown corner {args.corner} (choose from {', '.join(corners)})")
            header = corner_header(corners[args.corner])
        (out / "header.spice").write_text(header)
        results = {}
        for label in args.waveforms:
            setup = core.Setup(out / "header.spice", Path(args.netlist), out / label)
            measured, gm, c0 = sweep(setup, WAVEFORMS[label], load=args.load)
            print(f"{label}: Gm {gm * 1e3:.4f} mS, C0 {c0['a'] * 1e12:.4f} pF and {c0['b'] * 1e12:.4f} pF",
                  file=sys.stderr)
            results[label] = (WAVEFORMS[label], FREQUENCIES, measured)
    except (SpiceError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_csv(out / "response.csv", results)
    figure = Path(args.figure) if args.figure else out / "response.png"
    command = "python -m salve.characterize.response " + " ".join(argv if argv is not None else sys.argv[1:])
    plot(figure, results, command)
    print(f"wrote {out / 'response.csv'} and {figure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
