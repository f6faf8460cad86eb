"""Sampled characterisation tests"""

import csv
import math
import re
from pathlib import Path

import pytest

from salve.characterize import sampled
from salve.spice import SpiceError, corner_cards, pdk_root, read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "sampled_signoff.toml"
BLOCK = CASES / "fake_block.spice"
SIGNOFF_HEADER = ROOT / "tests" / "fixtures" / "signoff_header_tt_sample_10.spice"
CORNERS = read_corners()
OFF_GRID = sampled.Point("lnta", "ff_1v98_m40c", temp=125, vdd=1.98, netlist=BLOCK)


def resolve(point, config=CONFIG):
    return sampled.resolve(point, CORNERS, config)


def stand_in(tmp_path, *actions):
    """The stand-in netlist with lines that make the stand-in bench misbehave."""
    path = tmp_path / "fake_block.spice"
    path.write_text(BLOCK.read_text() + "".join(f"* fake_bench {action}\n" for action in actions))
    return path


def sampled_run(tmp_path, points, samples=2, **options):
    results, report = sampled.run(points, tmp_path / "out", samples, config=CONFIG, **options)
    for result in results:
        print(f"{result.site.label}: {len(result.good)} of {samples} samples, failed "
              f"{[run.label for run in result.failed]}, errors {result.errors}, "
              f"results {[verdict.result for verdict in result.verdicts]}")
    return {result.site.label: result for result in results}, report


# Header
def test_header_of_a_sample_is_that_of_signoff():
    site = resolve(sampled.Point("match", "tt", netlist=BLOCK))
    written = sampled.header(site, 10, corner_cards(site.corner)).replace(str(pdk_root()), "/opt/pdk")
    expected = [line.rstrip() for line in SIGNOFF_HEADER.read_text().splitlines()]
    print(written)
    assert written.splitlines() == expected


def test_header_of_the_nominal_run():
    site = resolve(sampled.Point("match", "ss_1v62_m40c", netlist=BLOCK))
    cards = corner_cards(site.corner)
    lines = sampled.header(site, None, cards).splitlines()
    print("\n".join(lines))
    assert lines[0] == "* ss_1v62_m40c"
    assert lines[1:-3] == cards
    assert ".param MC_MM_SWITCH=0" in lines and not any("MC_MM_SWITCH=1" in line for line in lines)
    assert lines[-3:] == [".option seed=1", ".temp -40", ".param vdd=1.62"]
    assert any("parameters_res_high" in line for line in lines)


def test_header_of_a_point_off_the_grid():
    site = resolve(OFF_GRID)
    base = next(corner for corner in CORNERS if corner.name == "ff_1v98_m40c")
    corner = site.corner
    print(corner)
    assert (corner.name, corner.process, corner.res, corner.cap) == ("ff_1v98_125c", "ff", "low", "low")
    assert (corner.temp, corner.vdd) == (125, 1.98)
    lines = sampled.header(site, 3, corner_cards(site.corner)).splitlines()
    print("\n".join(lines))
    assert lines[0] == "* ff_1v98_125c (ff_1v98_m40c at 125 C, 1.98 V) sample 3"
    base_cards = corner_cards(base)
    assert lines[1:-3] == [".param MC_MM_SWITCH=1" if "MC_MM_SWITCH" in card else card for card in base_cards]
    assert lines[-3:] == [".option seed=3", ".temp 125", ".param vdd=1.98"]


@pytest.mark.parametrize("process, vdd, temp, name", [
    ("ff", 1.98, 125, "ff_1v98_125c"),
    ("ss", 1.62, -40, "ss_1v62_m40c"),
    ("tt", 2, 27.5, "tt_2v_27p5c"),
])
def test_off_grid_names(process, vdd, temp, name):
    assert sampled.off_grid_name(process, vdd, temp) == name


@pytest.mark.parametrize("point, message", [
    (sampled.Point("match", "nocorner", netlist=BLOCK), "unknown corner nocorner"),
    (sampled.Point("match", "tt", temp=125, netlist=BLOCK), "both a temperature and a supply"),
    (sampled.Point("match", "tt", temp=125, vdd=0, netlist=BLOCK), "not a point"),
    (sampled.Point("nobench", "tt", netlist=BLOCK), r"no \[\[bench\]\] nobench"),
    (sampled.Point("scripted", "tt", netlist=BLOCK), "not 'python -m MODULE'"),
])
def test_point_that_cannot_run_fails(point, message):
    with pytest.raises(SpiceError, match=message) as error:
        resolve(point)
    print(error.value)


@pytest.mark.parametrize("count", [0, 2])
def test_cards_without_one_mismatch_switch_fail(count):
    site = resolve(sampled.Point("match", "tt", netlist=BLOCK))
    cards = [card for card in corner_cards(site.corner) if "MC_MM_SWITCH" not in card]
    cards = [".param MC_MM_SWITCH=0"] * count + cards
    with pytest.raises(SpiceError, match=f"MC_MM_SWITCH=0 {count} times"):
        sampled.header(site, 1, cards)


def test_points_of_make_characterize():
    sites = [sampled.resolve(point, CORNERS) for point in sampled.POINTS]
    for site in sites:
        print(f"{site.label}: {site.bench.module} on {site.netlist}")
        assert site.netlist == site.bench.netlist
    assert [site.label for site in sites] == ["match at ss_1v62_m40c", "match at fs_1v62_m40c", "lnta at ff_1v98_125c"]
    assert [site.bench.module for site in sites] == ["salve.benches.match"] * 2 + ["salve.benches.lnta"]
    assert (sites[2].corner.temp, sites[2].corner.vdd, sites[2].corner.process) == (125, 1.98, "ff")


# Limits
def row(bench, figure):
    return next(limit for limit in sampled.spec_limits(bench) if limit.figure == figure)


@pytest.mark.parametrize("values, result, outside", [
    ([1.2, 1.1], "pass", 0),
    ([1.1, 1.2], "pass", 0),
    ([1.2001, 1.1], "miss", 1),
    ([1.1, 1.2001], "miss", 1),
])
def test_current_limit_of_each_sample(values, result, outside):
    limit = row("lnta", "current_ma")
    assert (limit.high, limit.statistic) == (1.2, "worst")
    verdict = sampled.judge(limit, values, 0)
    print(values, verdict.result, verdict.outside)
    assert (verdict.result, verdict.outside) == (result, outside)


@pytest.mark.parametrize("three_sigma, result", [(0.9999, "pass"), (1.0001, "miss")])
def test_path_mismatch_holds_three_sigma(three_sigma, result):
    limit = row("match", "path_mismatch_pct")
    assert (limit.name, limit.low, limit.high, limit.statistic) == ("path_mismatch", -1, 1, "3sigma")

    # Two samples at -a and +a have a sigma of a times root 2
    half = three_sigma / (3 * math.sqrt(2))
    verdict = sampled.judge(limit, [-half, half], 0)
    print(verdict.judged, verdict.result)
    assert verdict.judged == pytest.approx([-three_sigma, three_sigma], rel=1e-12)
    assert (verdict.result, verdict.outside) == (result, 0)


@pytest.mark.parametrize("drop, result", [(0.999, "pass"), (1.001, "miss")])
def test_gain_under_the_nominal_gain(drop, result):
    nominal = sampled.Run(None, None, {"sample_a_mv": -31.0, "sample_b_mv": -30.0})
    nominal.figures |= sampled.gains("match", nominal.figures)
    limits = sampled.gain_limits("match", nominal)
    assert [limit.figure for limit in limits] == ["gain_a_db", "gain_b_db"]
    sample = {"sample_a_mv": -31.0 * 10 ** (-drop / 20), "sample_b_mv": -30.0}
    gains = sampled.gains("match", sample)
    verdicts = [sampled.judge(limit, [gains[limit.figure]], 0) for limit in limits]
    print(nominal.figures, gains, [verdict.result for verdict in verdicts])
    assert [verdict.result for verdict in verdicts] == [result, "pass"]


def test_gain_exactly_at_the_limit_passes():
    nominal = sampled.Run(None, None, {"gain_a_db": 9.8, "gain_b_db": 9.8})
    limit = sampled.gain_limits("match", nominal)[0]
    assert limit.holds(9.8 - sampled.GAIN_DROP)
    assert not limit.holds(9.8 - 1.001)


def test_a_zero_sample_has_no_gain():
    with pytest.raises(SpiceError, match="sample_b_mv = 0"):
        sampled.gains("match", {"sample_a_mv": -31.0, "sample_b_mv": 0.0})


@pytest.mark.parametrize("failed, values, result", [
    (0, [0.5], "pass"),
    (1, [0.5], "incomplete"),
    (1, [1.5], "miss"),
    (0, [], "not judged"),
])
def test_verdict_of_a_limit(failed, values, result):
    limit = sampled.Limit("row", "figure", -1, 1)
    assert sampled.judge(limit, values, failed).result == result


def test_a_statistic_of_one_sample_is_not_judged():
    assert sampled.judge(row("match", "path_mismatch_pct"), [0.1], 0).result == "not judged"


# Picks
@pytest.mark.parametrize("values, how, index", [
    ([50.0, 40.0], sampled.LEAST, 1),
    ([40.0, 50.0], sampled.LEAST, 0),
    ([-12.0, 5.0], sampled.LARGEST, 0),
    ([5.0, -12.0], sampled.LARGEST, 1),
    ([-3.0, 2.5], sampled.LARGEST, 0),
    ([2.5, -3.0], sampled.LARGEST, 1),
    ([7.0, 7.0], sampled.LEAST, 0),
])
def test_picks_in_either_order(values, how, index):
    assert sampled.pick(values, how) == index


def test_pick_of_nothing_fails():
    with pytest.raises(SpiceError, match="no value"):
        sampled.pick([], sampled.LEAST)


# Figures
def test_figures_printed_again_are_numbered():
    figures = sampled.read_figures("cm_inject_mv = 3.5\n\ncm_inject_mv = -2\ncurrent_ma = 1.1\n")
    assert figures == {"cm_inject_mv": 3.5, "cm_inject_mv[2]": -2.0, "current_ma": 1.1}


@pytest.mark.parametrize("text, message", [
    ("current: 1.1 mA\n", "is not 'name = number'"),
    ("current_ma = 1.1 mA\n", "is not 'name = number'"),
    ("current_ma = 1.1e\n", "not a finite number"),
    ("current_ma = nan\n", "not a finite number"),
    ("current_ma =\n", "is not 'name = number'"),
    ("\n", "no figure"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(SpiceError, match=message) as error:
        sampled.read_figures(text)
    print(error.value)


# Runs of the stand-in bench
def test_samples_of_the_stand_in_bench(tmp_path):
    points = [sampled.Point("match", "tt", netlist=BLOCK), OFF_GRID]
    results, report = sampled_run(tmp_path, points, samples=3)
    match, lnta = results["match at tt"], results["lnta at ff_1v98_125c"]
    assert match.ok and lnta.ok

    # Check what each run read from its header
    for result, temp, vdd in ((match, 27, 1.8), (lnta, 125, 1.98)):
        nominal = result.nominal.figures
        assert (nominal["header_switch"], nominal["header_seed"]) == (0, 1)
        assert [(run.figures["header_switch"], run.figures["header_seed"]) for run in result.samples] == \
            [(1, 1), (1, 2), (1, 3)]
        assert {(run.figures["header_temp"], run.figures["header_vdd"]) for run in result.good} == {(temp, vdd)}

    # Check the limits and picks of each bench
    assert [(verdict.limit.name, verdict.limit.figure) for verdict in match.verdicts] == [
        ("path_mismatch", "path_mismatch_pct"), ("path_mismatch_nominal", "path_mismatch_pct"),
        ("nominal gain - 1 dB", "gain_a_db"), ("nominal gain - 1 dB", "gain_b_db")]
    assert [verdict.limit.figure for verdict in lnta.verdicts] == ["current_ma", "cm_error_mv", "cm_error_mv[2]"]
    assert all(verdict.result == "pass" for verdict in match.verdicts + lnta.verdicts)
    margins = [run.figures["cmfb_margin_deg"] for run in lnta.samples]
    errors = [run.figures["cm_error_mv"] for run in lnta.samples]
    assert lnta.picks == [("cmfb_margin_deg", sampled.LEAST, min(margins), f"sample {margins.index(min(margins)) + 1}"),
                          ("cm_error_mv", sampled.LARGEST, max(errors, key=abs),
                           f"sample {errors.index(max(errors, key=abs)) + 1}")]

    # Check the files
    out = tmp_path / "out"
    assert (out / "lnta" / "ff_1v98_125c" / "sample_2" / "header.spice").read_text().startswith(
        "* ff_1v98_125c (ff_1v98_m40c at 125 C, 1.98 V) sample 2\n")
    with open(out / "sampled.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 4 * (len(match.names) + len(lnta.names))
    assert not any(row["error"] for row in rows)
    assert report == (out / "sampled.md").read_text()
    assert "## lnta at ff_1v98_125c" in report and "| least | cmfb_margin_deg |" in report


@pytest.mark.parametrize("point, action, run, message", [
    (sampled.Point("match", "tt"), "crash 2", "sample 2", r"exited with code 1 \(RuntimeError: the stand-in"),
    (sampled.Point("match", "tt"), "garble 1", "sample 1", "'current: 1.1 mA', is not 'name = number'"),
    (sampled.Point("match", "tt"), "drop 2", "sample 2", "printed no current_ma, which the other runs print"),
    (OFF_GRID, "drop 2", "sample 2", "printed no current_ma$"),
])
def test_failed_sample_is_listed_and_never_passes(tmp_path, point, action, run, message):
    point = sampled.Point(point.bench, point.corner, point.temp, point.vdd, stand_in(tmp_path, action))
    results, report = sampled_run(tmp_path, [point])
    result = next(iter(results.values()))
    assert not result.ok
    assert [failed.label for failed in result.failed] == [run]
    assert any(re.search(message, failed.error) for failed in result.failed)
    assert "pass" not in {verdict.result for verdict in result.verdicts}
    assert f"- {run}: " in report


def test_run_out_of_time_fails(tmp_path):
    point = sampled.Point("match", "tt", netlist=stand_in(tmp_path, "sleep 1"))
    results, _ = sampled_run(tmp_path, [point], minutes=0.02)
    result = results["match at tt"]
    assert [run.label for run in result.failed] == ["sample 1"]
    assert "ran out of its 0.02 minutes" in result.failed[0].error


def test_samples_that_all_agree_fail(tmp_path):
    point = sampled.Point("match", "tt", netlist=stand_in(tmp_path, "still 0"))
    results, _ = sampled_run(tmp_path, [point])
    assert not results["match at tt"].ok
    assert results["match at tt"].errors == ["all 2 samples gave the same figures, so mismatch did not act"]


def test_missing_netlist_fails_before_any_run(tmp_path):
    point = sampled.Point("match", "tt", netlist=tmp_path / "nonetlist.spice")
    with pytest.raises(SpiceError, match="no netlist at .*nonetlist.spice"):
        sampled_run(tmp_path, [point])
    assert not (tmp_path / "out" / "match").exists()


def test_command_exits_non_zero_on_a_failed_sample(tmp_path, capsys):
    netlist = stand_in(tmp_path, "crash 1")
    code = sampled.main(["--config", str(CONFIG), "--point", "match", "tt", "--netlist", str(netlist),
                         "--samples", "2", "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert "error: match at tt: some runs failed" in captured.err
    assert (tmp_path / "out" / "sampled.md").is_file()


def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    code = sampled.main(["--config", str(CONFIG), "--point", "match", "nocorner", "--netlist", str(BLOCK),
                         "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert "error: unknown corner nocorner" in captured.err


def test_command_of_a_passing_run(tmp_path, capsys):
    code = sampled.main(["--config", str(CONFIG), "--point", "lnta", "ff_1v98_m40c", "125", "1.98", "--netlist",
                         str(BLOCK), "--samples", "2", "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code == 0
    assert "## lnta at ff_1v98_125c" in captured.out
