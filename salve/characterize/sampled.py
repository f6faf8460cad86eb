"""Bench figures over mismatch samples"""

import argparse
import contextlib
import csv
import dataclasses
import datetime
import math
import os
import re
import shlex
import signal
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from salve.benches import core
from salve.characterize.mimarray import cpu_seconds
from salve.spice import LIMITS, ROOT, Corner, SpiceError, corner_cards, read_corners

NAME = "sampled"
CONFIG = ROOT / "signoff" / "salve.toml"
OUT = Path("build/characterize/sampled")
SAMPLES = 40
JOBS = 2

# signoff allows a bench command 30 minutes unless its [[bench]] says otherwise
MINUTES = 30

SWITCH_OFF = re.compile(r"(?i)^\.param\s+mc_mm_switch\s*=\s*0\s*$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Point:
    """A bench at a sign-off corner, or at that corner's process and passives with another temperature and supply."""

    bench: str
    corner: str
    temp: float | None = None
    vdd: float | None = None
    netlist: Path | None = None


# Points of make characterize
POINTS = (
    Point("match", "ss_1v62_m40c", netlist=Path("build/spice/cs_filter.spice")),
    Point("match", "fs_1v62_m40c", netlist=Path("build/spice/cs_filter.spice")),
    Point("lnta", "ff_1v98_m40c", temp=125, vdd=1.98, netlist=Path("build/spice/lnta.spice")),
)

# The match bench prints each path's sample of its differential tone at the phase of the largest sample, so
# the path's gain is that sample over the tone's amplitude
GAINS = {"match": {"gain_a_db": "sample_a_mv", "gain_b_db": "sample_b_mv"}}
TONE_MV = core.AMPLITUDE * 1e3
GAIN_DROP = 1.0

# Picks listed beside the limits
LEAST = "least"
LARGEST = "largest magnitude"
EXTREMES = {"lnta": (("cmfb_margin_deg", LEAST), ("cm_error_mv", LARGEST))}

# Statistics of a [[spec]] row over samples, as signoff takes them
STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


@dataclass(frozen=True)
class Bench:
    name: str
    module: str
    netlist: Path | None


@dataclass(frozen=True)
class Site:
    point: Point
    bench: Bench
    corner: Corner
    netlist: Path

    @property
    def label(self):
        return f"{self.bench.name} at {self.corner.name}"

    @property
    def title(self):
        """The corner as the header names it, with the sign-off corner that an off-grid point is taken from."""
        if self.corner.name == self.point.corner:
            return self.corner.name
        return f"{self.corner.name} ({self.point.corner} at {self.corner.temp:g} C, {self.corner.vdd:g} V)"


@dataclass
class Run:
    site: Site
    seed: int | None
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def label(self):
        return "nominal" if self.seed is None else f"sample {self.seed}"

    @property
    def folder_name(self):
        return "nominal" if self.seed is None else f"sample_{self.seed}"


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    statistic: str = "worst"
    unit: str = ""

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def outside(self, values):
        return sum(not self.holds(value) for value in values)

    def judged(self, values):
        """The numbers held to the limit: every value, or the row's statistic of them (none below 2 values)."""
        values = list(values)
        if self.statistic == "worst":
            return values
        if len(values) < 2:
            return []
        return STATISTICS[self.statistic](statistics.fmean(values), statistics.stdev(values))

    @property
    def bounds(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:.6g}{unit}"
        return f"at most {self.high:.6g}{unit}"


@dataclass(frozen=True)
class Verdict:
    limit: Limit
    judged: tuple
    outside: int
    count: int
    failed: int

    @property
    def result(self):
        if not self.judged:
            return "not judged"
        if any(not self.limit.holds(value) for value in self.judged):
            return "miss"
        if self.failed:
            return "incomplete"
        return "pass"


@dataclass
class Result:
    site: Site
    nominal: Run
    samples: list
    names: list = field(default_factory=list)
    verdicts: list = field(default_factory=list)
    picks: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def good(self):
        return [run for run in self.samples if not run.error]

    @property
    def failed(self):
        return [run for run in [self.nominal, *self.samples] if run.error]

    @property
    def ok(self):
        return not self.failed and not self.errors and all(verdict.result != "not judged"
                                                           for verdict in self.verdicts)


def say(text):
    print(text, file=sys.stderr, flush=True)


# Configuration

def read_toml(path, what):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read {what} from {path}: {error}") from None


def read_bench(name, config=CONFIG):
    """The module and the default netlist of a [[bench]] of the sign-off configuration."""
    tables = read_toml(config, "the benches")
    entries = {entry.get("name"): entry for entry in tables.get("bench", [])}
    if name not in entries:
        raise SpiceError(f"{config} has no [[bench]] {name} (benches: {', '.join(map(str, entries)) or 'none'})")
    command = entries[name].get("command", "")
    words = shlex.split(command)
    if "-m" not in words or words.index("-m") != len(words) - 2:
        raise SpiceError(f"bench {name} runs '{command}', which is not 'python -m MODULE' with no arguments")
    cell = entries[name].get("cell", "")
    pattern = tables.get("library", {}).get("schematic", "")
    netlist = Path(pattern.format(cell=cell)) if pattern and isinstance(cell, str) and cell else None
    return Bench(name, words[-1], netlist)


def spec_limits(bench, paths=(CONFIG, LIMITS)):
    """A Limit of every [[spec]] row with a bound that names a figure of bench, read from each file of paths."""
    limits = {}
    for path in paths:
        for row in read_toml(path, "the [[spec]] rows").get("spec", []):
            source, _, quantity = str(row.get("figure", "")).rpartition(".")
            if source != bench or ("min" not in row and "max" not in row):
                continue
            statistic = row.get("statistic", "worst")
            if statistic != "worst" and statistic not in STATISTICS:
                raise SpiceError(f"{path}: row {row.get('name')} takes the statistic {statistic}, which is not read "
                                 f"here (choose from worst, {', '.join(STATISTICS)})")
            limits[row.get("name")] = Limit(row.get("name"), quantity.lower(), row.get("min"), row.get("max"),
                                            statistic, row.get("unit", ""))
    return list(limits.values())


# Points

def off_grid_name(process, vdd, temp):
    """A name in the form of the sign-off corners, such as ff_1v98_125c."""
    supply = f"{vdd:g}"
    supply = supply.replace(".", "v") if "." in supply else f"{supply}v"
    heat = f"{abs(temp):g}".replace(".", "p")
    return f"{process}_{supply}_{'m' if temp < 0 else ''}{heat}c"


def point_corner(point, corners):
    """The Corner of a point: a sign-off corner, or its process and passives at the point's temperature and supply."""
    known = {corner.name: corner for corner in corners}
    if point.corner not in known:
        raise SpiceError(f"unknown corner {point.corner} (choose from {', '.join(known)})")
    base = known[point.corner]
    if point.temp is None and point.vdd is None:
        return base
    if point.temp is None or point.vdd is None:
        raise SpiceError(f"a point off the grid at {point.corner} takes both a temperature and a supply")
    temp, vdd = float(point.temp), float(point.vdd)
    if not math.isfinite(temp) or not math.isfinite(vdd) or vdd <= 0:
        raise SpiceError(f"a point at {point.corner} with {temp:g} C and {vdd:g} V is not a point to simulate")
    return dataclasses.replace(base, name=off_grid_name(base.process, vdd, temp), vdd=vdd, temp=temp)


def resolve(point, corners, config=CONFIG):
    """The Site of a point, its netlist left unchecked."""
    bench = read_bench(point.bench, config)
    netlist = point.netlist or bench.netlist
    if netlist is None:
        raise SpiceError(f"bench {point.bench} names no cell whose netlist it runs; give the netlist")
    return Site(point, bench, point_corner(point, corners), Path(netlist))


def header(site, seed, cards):
    """The model header of one run as signoff writes it; seed None gives the nominal run without mismatch."""
    switches = [index for index, card in enumerate(cards) if SWITCH_OFF.match(card)]
    if len(switches) != 1:
        raise SpiceError(f"{site.corner}: the kit's cards set MC_MM_SWITCH=0 {len(switches)} times, not once, so "
                         f"the mismatch of a sample cannot be switched on")
    cards = list(cards)
    if seed is not None:
        cards[switches[0]] = ".param MC_MM_SWITCH=1"
    title = f"* {site.title}" + (f" sample {seed}" if seed is not None else "")
    lines = [title, *cards, f".option seed={seed or 1}", f".temp {site.corner.temp:g}",
             f".param vdd={site.corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# Runs

def read_figures(text):
    """{figure: value} of the 'name = number' lines of a bench; a name printed again gives name[2], name[3]."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise SpiceError(f"line {number} of what it printed, {line.strip()!r}, is not 'name = number'")
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"it printed {name} = {match[2]!r}, which is not a finite number")
        column, repeat = name, 1
        while column in figures:
            repeat += 1
            column = f"{name}[{repeat}]"
        figures[column] = value
    if not figures:
        raise SpiceError("it printed no figure")
    return figures


def gains(bench, figures):
    """The gain in dB of each path of a bench that prints its samples of the tone."""
    found = {}
    for name, source in GAINS.get(bench, {}).items():
        if source not in figures:
            raise SpiceError(f"it printed no {source}, from which {name} is taken")
        if figures[source] == 0:
            raise SpiceError(f"it printed {source} = 0, so {name} has no value")
        found[name] = core.decibels(abs(figures[source]) / TONE_MV)
    return found


def needed(bench, limits):
    """Figures that every run of bench must print, for its limits and picks."""
    names = [limit.figure for limit in limits] + [figure for figure, _ in EXTREMES.get(bench, ())]
    return list(dict.fromkeys(names + list(GAINS.get(bench, {}).values())))


def failure(stderr):
    """The bench's own error line, else its last line."""
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("error:") or re.match(r"\w+(Error|Exception)\b", line)]
    return (errors or lines or ["no message"])[-1]


def run_bench(module, header_path, netlist, folder, minutes=MINUTES):
    """Run a bench module once with the variables that signoff sets, and return what it printed."""
    environment = dict(os.environ, SIGNOFF_HEADER=str(Path(header_path).resolve()),
                       SIGNOFF_NETLIST=str(Path(netlist).resolve()), SIGNOFF_DIR=str(Path(folder).resolve()),
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    process = subprocess.Popen([sys.executable, "-m", module], cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace",
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=minutes * 60)
        late = False
    except subprocess.TimeoutExpired:
        # Stop the bench's own process group, so that its ngspice run stops with it
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        late = True
    (folder / "bench.log").write_text(stdout)
    (folder / "bench.err").write_text(stderr)
    if late:
        raise SpiceError(f"it ran out of its {minutes:g} minutes; see {folder / 'bench.err'}")
    if process.returncode != 0:
        raise SpiceError(f"it exited with code {process.returncode} ({failure(stderr)}); see {folder / 'bench.err'}")
    return stdout


def measure(run, cards, folder, required, minutes=MINUTES):
    """Fill in the figures of one run, or its error."""
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        path = folder / "header.spice"
        path.write_text(header(run.site, run.seed, cards))
        run.figures = read_figures(run_bench(run.site.bench.module, path, run.site.netlist, folder, minutes))
        run.figures |= gains(run.site.bench.name, run.figures)
        missing = [name for name in required if name not in run.figures]
        if missing:
            raise SpiceError(f"it printed no {', '.join(missing)}")
    except (SpiceError, OSError) as error:
        run.error = str(error)
    run.seconds = time.monotonic() - started
    return run


def simulate(runs, cards, out, required, jobs=JOBS, minutes=MINUTES):
    """Measure every run, at most jobs at a time."""
    def one(run):
        say(f"{run.site.label}, {run.label}: started")
        measure(run, cards[run.site], out / run.site.bench.name / run.site.corner.name / run.folder_name,
                required[run.site], minutes)
        state = f"failed: {run.error}" if run.error else "done"
        say(f"{run.site.label}, {run.label}: {state} ({run.seconds:.1f} s)")
        return run

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for future in as_completed([pool.submit(one, run) for run in runs]):
            future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# Statistics

def spread(values):
    """(count, least, greatest, mean, sigma); sigma is None below two values."""
    values = list(values)
    if not values:
        return 0, None, None, None, None
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return len(values), min(values), max(values), statistics.fmean(values), sigma


def pick(values, how):
    """Index of the least value, or of the value of largest magnitude; the first of equals."""
    values = list(values)
    if not values:
        raise SpiceError(f"no value to pick the {how} from")
    if how == LEAST:
        return min(range(len(values)), key=lambda index: values[index])
    if how == LARGEST:
        return max(range(len(values)), key=lambda index: abs(values[index]))
    raise SpiceError(f"no pick {how!r} (choose from {LEAST}, {LARGEST})")


def judge(limit, values, failed):
    values = list(values)
    return Verdict(limit, tuple(limit.judged(values)), limit.outside(values), len(values), failed)


def gain_limits(bench, nominal):
    """Each path's gain held to no more than GAIN_DROP under the nominal run's gain."""
    return [Limit(f"nominal gain - {GAIN_DROP:g} dB", name, low=nominal.figures[name] - GAIN_DROP, unit="dB")
            for name in GAINS.get(bench, {})]


def site_limits(result, rows):
    """The row limits, one a printed column of their figure, and the gain limits of the site."""
    limits = []
    for row in rows:
        columns = [name for name in result.names if name == row.figure or name.startswith(f"{row.figure}[")]
        if not columns:
            result.errors.append(f"row {row.name} holds {result.site.bench.name}.{row.figure}, which no run printed")
            continue
        if row.statistic != "worst":
            columns = columns[:1]
        limits += [dataclasses.replace(row, figure=column) for column in columns]
    if GAINS.get(result.site.bench.name):
        if result.nominal.error:
            result.errors.append("the nominal run failed, so no gain is held to the nominal gain")
        else:
            limits += gain_limits(result.site.bench.name, result.nominal)
    return limits


def summarize(site, nominal, samples, rows):
    """The Result of a site from its runs."""
    result = Result(site, nominal, samples)

    # Refuse a run that lacks a figure that the others print
    runs = [nominal, *samples]
    names = list(dict.fromkeys(name for run in runs if not run.error for name in run.figures))
    for run in runs:
        missing = [name for name in names if name not in run.figures]
        if not run.error and missing:
            run.error = f"it printed no {', '.join(missing)}, which the other runs print"
    result.names = names

    # Refuse samples that all agree, since their mismatch did not act
    good = result.good
    if len(good) > 1 and all(run.figures == good[0].figures for run in good):
        result.errors.append(f"all {len(good)} samples gave the same figures, so mismatch did not act")

    # Hold the samples to the limits and pick the extremes
    if good:
        for limit in site_limits(result, rows):
            result.verdicts.append(judge(limit, [run.figures[limit.figure] for run in good], len(samples) - len(good)))
        for figure, how in EXTREMES.get(site.bench.name, ()):
            values = [run.figures[figure] for run in good]
            chosen = good[pick(values, how)]
            result.picks.append((figure, how, chosen.figures[figure], chosen.label))
    else:
        result.errors.append("no sample ran, so nothing is judged")
    return result


# Report

def value(number, digits=5):
    return "" if number is None else f"{number + 0.0:.{digits}g}"


def corner_text(site):
    corner = site.corner
    passives = "" if (corner.res, corner.cap) == ("typ", "typ") else f", res {corner.res}, cap {corner.cap}"
    process = f"process {corner.process}{passives}"
    if corner.name == site.point.corner:
        return f"the sign-off corner {corner.name} ({process}, {corner.vdd:g} V, {corner.temp:g} C)"
    return (f"{corner.name}, the process and passive corners of {site.point.corner} ({process}) at "
            f"{corner.temp:g} C and {corner.vdd:g} V")


def point_section(result):
    site = result.site
    count = len(result.samples)
    lines = [f"## {site.label}", "",
             f"The bench `{site.bench.module}` was run on `{site.netlist}` at {corner_text(site)}, "
             f"once without mismatch and on {count} samples. {len(result.good)} of the {count} samples ran."]
    if result.nominal.error:
        lines[-1] += " The nominal run failed."
    lines += ["", "| figure | nominal | count | min | max | mean | sigma |", "|---|---:|---:|---:|---:|---:|---:|"]
    for name in result.names:
        count_, least, greatest, mean, sigma = spread(run.figures[name] for run in result.good)
        nominal = "failed" if result.nominal.error else value(result.nominal.figures.get(name))
        lines.append(f"| {name} | {nominal} | {count_} | {value(least)} | {value(greatest)} | {value(mean)} | "
                     f"{value(sigma, 3)} |")
    if result.verdicts:
        lines += ["", "| limit | figure | bounds | held on | value | outside | result |",
                  "|---|---|---|---|---|---:|---|"]
        for verdict in result.verdicts:
            limit = verdict.limit
            if limit.statistic == "worst":
                held, shown = "every sample", (f"{value(min(verdict.judged))} to {value(max(verdict.judged))}"
                                               if verdict.judged else "")
            else:
                held = "mean ± 3 sigma" if limit.statistic == "3sigma" else limit.statistic
                shown = ", ".join(value(number) for number in verdict.judged)
            lines.append(f"| {limit.name} | {limit.figure} | {limit.bounds} | {held} | {shown} | "
                         f"{verdict.outside} of {verdict.count} | {verdict.result} |")
    if result.picks:
        lines += ["", "| pick | figure | value | run |", "|---|---|---:|---|"]
        lines += [f"| {how} | {figure} | {value(number)} | {label} |" for figure, how, number, label in result.picks]
    if result.failed or result.errors:
        lines += ["", "These runs failed or could not be judged:", ""]
        lines += [f"- {run.label}: {run.error}" for run in result.failed]
        lines += [f"- {error}" for error in result.errors]
    return lines


def markdown(results, samples, commit, command, cpu, minutes):
    gain_names = " and ".join(f"`{name}`" for bench in GAINS.values() for name in bench)
    lines = ["# Bench figures over mismatch samples", "",
             "Each point runs one of the project's benches, the same module that `signoff run` runs, once without "
             f"mismatch (the nominal run) and on {samples} mismatch samples with the seeds 1 to {samples}. Every "
             "run is a process of its own in a folder of its own, with one ngspice thread and a model header "
             "written as signoff writes it: the corner's model cards, `MC_MM_SWITCH=1` for a sample and 0 for the "
             "nominal run, `.option seed`, `.temp` and `.param vdd`. A point off the sign-off grid takes the "
             "process and passive corners of a sign-off corner at another temperature and supply.", "",
             "Every `[[spec]]` row of the sign-off files that bounds a figure of the bench is applied to the "
             "samples, whatever corners the row names. A row without a statistic holds every sample. A row with "
             "one holds that statistic of the samples, with the sample sigma (n - 1) as signoff takes it, and "
             "path_mismatch holds mean - 3 sigma and mean + 3 sigma within its bounds. The outside column counts "
             f"the samples outside the bounds. The match bench prints no gain in dB, so {gain_names} are taken as "
             f"20 log10(|sample|/{TONE_MV:g} mV) from `sample_a_mv` and `sample_b_mv`, its samples of the "
             f"{TONE_MV:g} mV tone at the phase of the largest sample. Every sample's gain must lie no more than "
             f"{GAIN_DROP:g} dB under the nominal run's gain at the same point.", "",
             "A run that exits non-zero, lacks a figure, prints a line that is not `name = number` or takes more "
             f"than {minutes:g} minutes is listed as failed, and no statistic or limit counts it. A limit with a "
             "failed sample is incomplete rather than passed, and the command exits non-zero.", ""]
    for result in results:
        lines += point_section(result) + [""]
    netlists = ", ".join(dict.fromkeys(f"`{result.site.netlist}`" for result in results))
    lines += ["## Run", "",
              f"The figures were written by `{command}` at commit {commit} on {datetime.date.today().isoformat()}, "
              f"from the netlists {netlists}. The runs took {cpu:.1f} s of CPU, counted over this process and "
              f"the benches it waited for."]
    return "\n".join(lines) + "\n"


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "point", "corner", "temp", "vdd", "run", "seed", "figure", "value", "error"])
        for result in results:
            site = result.site
            head = [site.bench.name, site.corner.name, site.point.corner, f"{site.corner.temp:g}",
                    f"{site.corner.vdd:g}"]
            for run in [result.nominal, *result.samples]:
                where = head + [run.label, "" if run.seed is None else run.seed]
                if not run.figures:
                    writer.writerow(where + ["", "", run.error])
                for name, number in run.figures.items():
                    writer.writerow(where + [name, f"{number + 0.0:.6g}", run.error])


# Command

def run(points, out, samples=SAMPLES, jobs=JOBS, minutes=MINUTES, config=CONFIG, limits=LIMITS,
        commit="(not given)", command=""):
    """(results, markdown) of every point over samples."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in (f"{NAME}.md", f"{NAME}.csv"):
        (out / name).unlink(missing_ok=True)

    # Check every point, netlist and header before any run
    corners = read_corners(limits)
    sites = [resolve(point, corners, config) for point in points]
    labels = [site.label for site in sites]
    twice = sorted({label for label in labels if labels.count(label) > 1})
    if twice:
        raise SpiceError(f"the point {', '.join(twice)} is given more than once")
    cards, required, rows = {}, {}, {}
    for site in sites:
        if not site.netlist.is_file():
            raise SpiceError(f"{site.label}: no netlist at {site.netlist}; build it with make views")
        cards[site] = corner_cards(site.corner)
        header(site, 1, cards[site])
        rows[site] = spec_limits(site.bench.name, (config, limits))
        required[site] = needed(site.bench.name, rows[site])

    # Run the nominal runs first, then the samples
    nominals = {site: Run(site, None) for site in sites}
    sampled = {site: [Run(site, seed) for seed in range(1, samples + 1)] for site in sites}
    say(f"{NAME}: {len(sites)} points of {samples + 1} runs each, {jobs} at a time")
    started = cpu_seconds()
    simulate([*nominals.values(), *(run for runs in sampled.values() for run in runs)], cards, out, required, jobs,
             minutes)
    cpu = cpu_seconds() - started

    results = [summarize(site, nominals[site], sampled[site], rows[site]) for site in sites]
    for result in results:
        misses = [verdict.limit.figure for verdict in result.verdicts if verdict.result == "miss"]
        say(f"{result.site.label}: {len(result.good)} of {samples} samples ran"
            + (f", misses on {', '.join(misses)}" if misses else ""))
    report = markdown(results, samples, commit, command, cpu, minutes)
    (out / f"{NAME}.md").write_text(report)
    write_csv(out / f"{NAME}.csv", results)
    return results, report


def parse_point(parser, words, netlist):
    if len(words) not in (2, 4):
        parser.error(f"--point {' '.join(words)}: give BENCH CORNER, or BENCH CORNER TEMP VDD")
    if len(words) == 2:
        return Point(words[0], words[1], netlist=netlist)
    try:
        temp, vdd = float(words[2]), float(words[3])
    except ValueError:
        parser.error(f"--point {' '.join(words)}: TEMP and VDD are numbers")
    return Point(words[0], words[1], temp, vdd, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m salve.characterize.{NAME}",
                                     description="run a bench of the project on fixed-seed mismatch samples at "
                                                 "named points and report the spread of its figures")
    parser.add_argument("--point", action="append", nargs="+", metavar="WORD",
                        help="BENCH CORNER, or BENCH CORNER TEMP VDD for the corner's process and passives at "
                             "another temperature and supply (default: the points of make characterize)")
    parser.add_argument("--netlist", help="netlist of the --point benches (default: their cell in build/spice)")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                        help=f"runs at a time (at most {JOBS})")
    parser.add_argument("--minutes", type=float, default=MINUTES, help="time allowed for one run")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with the [[bench]] tables")
    parser.add_argument("--limits", default=str(LIMITS), help="file with the [[corner]] tables")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--commit", default="(not given)")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", f"salve.characterize.{NAME}", *(sys.argv[1:] if argv is None else argv)])
    if args.samples < 2:
        parser.error(f"--samples {args.samples} gives no spread (at least 2)")
    if args.minutes <= 0:
        parser.error("--minutes must be above 0")
    netlist = Path(args.netlist) if args.netlist else None
    points = [parse_point(parser, words, netlist) for words in args.point] if args.point else list(POINTS)
    try:
        results, report = run(points, args.out, args.samples, args.jobs, args.minutes, args.config, args.limits,
                              args.commit, command)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report, end="")
    print(f"wrote {Path(args.out) / f'{NAME}.md'} and {Path(args.out) / f'{NAME}.csv'}", file=sys.stderr)
    failed = [result.site.label for result in results if not result.ok]
    if failed:
        print(f"error: {', '.join(failed)}: some runs failed or some limits could not be judged; see the report",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
