"""Control waveform tests"""

import re

import numpy as np
import pytest

from salve.waveform import BLOCK, GAP, Waveform, WaveformError, half_periods

NS = 1e-9
PS = 1e-12

# Ti = 10 ns with Ts = 20 ns, so path B's readout comes 10 ns after path A's
SHORT = {"ti": 10 * NS, "path_delay": 10 * NS, "readout_start": 11.25 * NS, "sample": 18 * NS,
         "reset_start": 25 * NS, "reset_end": 30 * NS}


def test_working_point_has_eight_half_periods():
    waveform = Waveform()
    print(f"D, remainder = {waveform.half_periods}")
    assert waveform.half_periods == (8, 0.0)
    assert [sign for _, _, sign in waveform.pulses()] == [1, -1] * 4
    assert waveform.period == pytest.approx(40 * NS)


@pytest.mark.parametrize("ti, count, remainder", [
    (20 * NS - 1 * PS, 7, 2.5 * NS - 1 * PS),
    (20 * NS, 8, 0.0),
    (20 * NS + 1 * PS, 8, 1 * PS),
    (19 * NS, 7, 1.5 * NS),
    (2.5 * NS - 1 * PS, 0, 2.5 * NS - 1 * PS),
    (2.5 * NS, 1, 0.0),
])
def test_half_periods_around_a_multiple(ti, count, remainder):
    found = half_periods(5 * NS, ti)
    print(f"Ti = {ti / NS:.4f} ns: D = {found[0]}, remainder {found[1] / NS:.4f} ns")
    assert found[0] == count
    assert found[1] == pytest.approx(remainder, abs=1e-6 * PS)


def test_odd_waveform_ends_on_its_remainder():
    waveform = Waveform.integrating(5 * NS, 19 * NS)
    pulses = waveform.pulses()
    print(pulses[-2:])
    assert waveform.half_periods[0] == 7
    assert pulses[-1] == pytest.approx((17.5 * NS, 19 * NS, -1))
    assert sum((end - begin) for begin, end, _ in pulses) == pytest.approx(19 * NS)
    assert waveform.readout_start - waveform.ti == pytest.approx(Waveform().readout_start - Waveform().ti)


def test_h_is_s_reversed_in_time():
    waveform = Waveform.integrating(5 * NS, 19 * NS)
    times = np.linspace(0.01 * NS, 18.99 * NS, 997)
    assert np.array_equal(waveform.h(times), waveform.s(waveform.ti - times))
    assert waveform.h(0.5 * NS) == -1
    assert waveform.s(0.5 * NS) == 1
    assert waveform.h(-1 * NS) == 0 and waveform.h(20 * NS) == 0


@pytest.mark.parametrize("changes, message", [
    ({"tc": 0.0}, "Tc = 0 ns must be positive"),
    ({"tc": -5 * NS}, "Tc = -5 ns must be positive"),
    ({"ti": 0.0}, "Ti = 0 ns must be positive"),
    ({"ti": 20 * NS + 1 * PS}, "Ti = 20.001 ns is longer than Ts = 20 ns"),
    ({"readout_start": 20 * NS}, "readout starts at 20 ns, inside the path's own integration"),
    ({"readout_start": 20.05 * NS - 1 * PS}, "readout starts at 20.049 ns, inside"),
    ({"reset_start": 19 * NS}, "reset starts at 19 ns, inside the path's own integration"),
    ({"reset_end": 40 * NS}, "reset ends at 40 ns, inside the path's next integration"),
    ({**SHORT, "readout_end": 21.25 * NS - 49 * PS}, "readouts of the two paths overlap"),
    ({"sample": 31.3 * NS}, "sample instant 31.3 ns is not inside the readout"),
    ({"path_delay": 19 * NS}, "path delay 19 ns makes the integrations of the two paths overlap"),
    ({"gap": -1 * PS}, "gap -0.001 ns must not be negative"),
    ({"gap": 2.5 * NS}, "shorter than one edge"),
    ({"edge": 0.0}, "edge time 0 ns must be positive"),
    ({"ti": 20 * NS + 10 * PS, "ts": 21 * NS, "path_delay": 21 * NS}, "remainder pulse of 0.01 ns is shorter"),
])
def test_refuses_a_waveform_that_cannot_sample(changes, message):
    with pytest.raises(WaveformError, match=re.escape(message)) as caught:
        Waveform(**changes)
    print(caught.value)


@pytest.mark.parametrize("changes", [
    {"ti": 20 * NS},
    {"readout_start": 20.05 * NS},
    {"reset_end": 39.95 * NS},
    {**SHORT, "readout_end": 21.25 * NS - 50 * PS},
    {"gap": 2.45 * NS},
    {"path_delay": 20 * NS},
])
def test_accepts_a_waveform_just_inside(changes):
    Waveform(**changes)


@pytest.mark.parametrize("value", ["5n", None, True, float("nan"), float("inf"), [5e-9]])
def test_refuses_a_garbled_time(value):
    with pytest.raises(WaveformError, match="tc = .* is not a time in seconds"):
        Waveform(tc=value)


def flat(pairs):
    return [time for pair in pairs for time in pair]


def pwl_points(text):
    words = re.fullmatch(r"pwl\((.*)\)", text)[1].split()
    return [(float(time), level) for time, level in zip(words[::2], words[1::2])]


def high_intervals(points, level_high="H"):
    """(begin, end) of the times when a PWL is above half way, from its 50% points."""
    values = [(time, 1.0 if level == level_high else 0.0) for time, level in points]
    intervals, begin = [], None
    if values[0][1] > 0.5:
        begin = 0.0
    for (t0, v0), (t1, v1) in zip(values, values[1:]):
        if v0 < 0.5 <= v1:
            begin = t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
        elif v0 >= 0.5 > v1:
            intervals.append((begin, t0 + (v0 - 0.5) / (v0 - v1) * (t1 - t0)))
    return intervals


@pytest.mark.parametrize("gap", [0.0, 0.1 * NS])
def test_phases_follow_the_timing_table(gap):
    waveform = Waveform(gap=gap)
    stop = 200 * NS
    highs = {name: high_intervals(pwl_points(waveform.pwl(name, stop, "H", "L")))
             for name in ("pha_p", "pha_n", "phb_p", "phb_n", "rda", "rsta", "rdb", "rstb")}

    # Window A(1) starts at t0 = 41 ns
    t0 = waveform.window_start("a", 1)
    assert t0 == pytest.approx(41 * NS)
    plus = [interval for interval in highs["pha_p"] if t0 - PS <= interval[0] < t0 + 20 * NS]
    minus = [interval for interval in highs["pha_n"] if t0 - PS <= interval[0] < t0 + 20 * NS]
    assert flat(plus) == pytest.approx(flat((t0 + 5 * k * NS + gap / 2, t0 + (5 * k + 2.5) * NS - gap / 2)
                                            for k in range(4)))
    assert flat(minus) == pytest.approx(flat((t0 + (5 * k + 2.5) * NS + gap / 2, t0 + 5 * (k + 1) * NS - gap / 2)
                                             for k in range(4)))
    assert [t0 + 21.25 * NS, t0 + 31.25 * NS] == pytest.approx(
        list(next(interval for interval in highs["rda"] if interval[0] > t0)))
    assert [t0 + 28.75 * NS, t0 + 38.75 * NS] == pytest.approx(
        list(next(interval for interval in highs["rsta"] if interval[0] > t0)))

    # Path B is path A delayed by 20 ns
    b_plus = [interval for interval in highs["phb_p"] if t0 + 20 * NS - PS <= interval[0] < t0 + 40 * NS]
    assert flat(b_plus) == pytest.approx(flat((begin + 20 * NS, end + 20 * NS) for begin, end in plus))

    # No two commutation phases are high together
    phases = sorted(interval for name in ("pha_p", "pha_n", "phb_p", "phb_n") for interval in highs[name])
    for (_, end), (begin, _) in zip(phases, phases[1:]):
        assert begin - end >= gap - 1e-18
    print(f"gap {gap / NS:g} ns: {len(phases)} phase pulses, none overlapping")


def test_windows_follow_a_full_reset():
    waveform = Waveform()
    assert not waveform.follows_full_reset("a", 0)
    assert waveform.follows_full_reset("a", 1)
    assert waveform.follows_full_reset("b", 0)
    assert waveform.first_window("a", 0.0) == 1
    assert waveform.first_window("b", 0.0) == 0
    assert waveform.first_window("b", 21 * NS) == 0
    assert waveform.first_window("b", 21 * NS + 1 * PS) == 1


def test_block_gap_is_centred_on_the_ideal_edges():
    # The model's waveform stays gap-free, the block's keeps each phase off for GAP around each edge
    assert Waveform().gap == 0
    assert BLOCK == Waveform(gap=GAP)
    assert 0 < GAP <= 100 * PS
    stop = 100 * NS
    phases = sorted((interval, name) for name in ("pha_p", "pha_n", "phb_p", "phb_n")
                    for interval in high_intervals(pwl_points(BLOCK.pwl(name, stop, "H", "L"))))
    ideal = sorted((begin, name) for name in ("pha_p", "pha_n", "phb_p", "phb_n")
                   for begin, _ in high_intervals(pwl_points(Waveform().pwl(name, stop, "H", "L"))))

    # Each gap between one phase pulse and the next is centred on the ideal edge between them
    centres = []
    for ((_, end), name), ((begin, _), next_name) in zip(phases, phases[1:]):
        assert begin - end == pytest.approx(GAP, abs=1e-6 * PS), (name, next_name)
        centres.append((begin + end) / 2)
    print(f"gap {GAP / PS:g} ps: {len(centres)} hand-overs, first centred at {centres[0] / NS:.4f} ns")
    assert len(centres) >= 30
    assert centres == pytest.approx([begin for begin, _ in ideal[1:]], abs=1e-6 * PS)
    assert [name for _, name in phases] == [name for _, name in ideal]
