"""H(f) model tests against hand values, a numerical transform and ngspice"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from salve import transfer
from salve.benches import core
from salve.characterize import response
from salve.waveform import PATHS, Waveform

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal_cs_filter.spice"
NS = 1e-9


def test_peak_at_the_working_point():
    value = transfer.magnitude(Waveform(), 200e6)
    hand = 2 / math.pi * 20 * NS
    print(f"|H(200 MHz)| = {value / NS:.6f} ns, hand {hand / NS:.6f} ns")
    assert value == pytest.approx(12.732e-9, abs=0.0005e-9)
    assert value == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("frequency", [100e6, 150e6, 250e6, 300e6])
def test_zeros_at_the_working_point(frequency):
    ratio = transfer.magnitude(Waveform(), frequency) / transfer.magnitude(Waveform(), 200e6)
    print(f"|H({frequency / 1e6:g} MHz)| / |H(200 MHz)| = {ratio:.3g}")
    assert ratio < 1e-6


def test_phase_follows_the_first_phase():
    # s starts on the plus phase and ends on the minus phase, so h starts at -1 and H(200 MHz) is +j|H|
    assert math.degrees(transfer.phase(Waveform(), 200e6)) == pytest.approx(90, abs=1e-9)
    assert transfer.sample_phase(Waveform(), 200e6, 0.0, 0.0) % (2 * math.pi) == pytest.approx(math.pi / 2)


@pytest.mark.parametrize("ti", [19 * NS, 19.7 * NS, 7.7 * NS])
def test_model_matches_a_numerical_transform(ti):
    waveform = Waveform(tc=5 * NS, ti=ti)
    frequencies = np.linspace(5e6, 400e6, 80)
    step = 1e-13
    times = np.arange(0, waveform.ti, step) + step / 2
    h = waveform.h(times)
    numerical = np.array([np.sum(h * np.exp(-2j * np.pi * f * times)) * step for f in frequencies])
    model = transfer.response(waveform, frequencies)
    peak = np.max(np.abs(model))
    worst = np.max(np.abs(numerical - model)) / peak
    count, remainder = waveform.half_periods
    print(f"Ti = {ti / NS:g} ns: D = {count}, remainder {remainder / NS:.3g} ns, worst difference {worst:.2e} of the peak")
    assert count % 2 == 1
    assert remainder > 0
    assert worst < 1e-4


def test_rational_form_is_not_used_near_zeros():
    # The summed pulses give an exact zero where the rational form of the geometric sum divides 0 by 0
    waveform = Waveform()
    assert transfer.magnitude(waveform, 400e6) < 1e-20
    assert np.isfinite(transfer.response(waveform, np.array([0.0, 200e6, 400e6]))).all()


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("response")
    (folder / "header.spice").write_text(response.ideal_header())

    def run(label):
        setup = core.Setup(folder / "header.spice", IDEAL, folder / label)
        return label, response.sweep(setup, response.WAVEFORMS[label], load=0.0)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, response.WAVEFORMS))


@pytest.mark.parametrize("label", list(response.WAVEFORMS))
def test_model_matches_ngspice(sweeps, label):
    measured, gm, c0 = sweeps[label]
    waveform = response.WAVEFORMS[label]
    frequencies = np.array(response.FREQUENCIES)
    model = transfer.response(waveform, frequencies)
    peak = np.max(transfer.magnitude(waveform, np.linspace(1e6, 400e6, 4000)))
    assert len(frequencies) >= 20 and frequencies.min() == 10e6 and frequencies.max() == 400e6
    print(f"{label}: Gm {gm * 1e3:.5f} mS, C0 {c0['a'] * 1e12:.4f} pF and {c0['b'] * 1e12:.4f} pF")
    compared = zeros = 0
    for path in PATHS:
        values = np.array(measured[path])
        for frequency, value, expected in zip(frequencies, values, model):
            if abs(expected) >= peak / 10:
                error_db = 20 * math.log10(abs(value) / abs(expected))
                error_deg = (math.degrees(np.angle(value / expected)) + 180) % 360 - 180
                print(f"  path {path.upper()} {frequency / 1e6:5.0f} MHz: {error_db:+.4f} dB, {error_deg:+.3f} deg")
                assert abs(error_db) < 0.05
                assert abs(error_deg) < 1.0
                compared += 1
            elif abs(expected) < 1e-6 * peak:
                below = 20 * math.log10(peak / abs(value))
                print(f"  path {path.upper()} {frequency / 1e6:5.0f} MHz: model zero, ngspice {below:.1f} dB below the peak")
                assert below > 60
                zeros += 1
    assert compared >= 10
    if label == "working":
        assert zeros == 2 * 7


# Leak of the charge on C0
OFFSETS = (100e6, 150e6, 250e6, 300e6)


def leaky_figures(tau):
    """(worst offset, its rejection in dB, gain loss at 200 MHz in dB) of the working point with a leak."""
    waveform = Waveform()
    carrier = transfer.magnitude(waveform, 200e6, tau)
    rejections = {frequency: 20 * math.log10(carrier / transfer.magnitude(waveform, frequency, tau))
                  for frequency in OFFSETS}
    worst = min(rejections, key=rejections.get)
    loss = 20 * math.log10(transfer.magnitude(waveform, 200e6) / carrier)
    return worst, rejections[worst], loss


@pytest.mark.parametrize("tau, rejection, loss", [(94 * NS, 27.4, 0.91), (250 * NS, 35.9, 0.35),
                                                  (400 * NS, 39.9, 0.22)])
def test_leak_hand_values(tau, rejection, loss):
    worst, found, lost = leaky_figures(tau)
    print(f"tau {tau / NS:g} ns: worst offset {worst / 1e6:g} MHz at {found:.3f} dB, gain loss {lost:.4f} dB")
    assert worst == 150e6
    assert round(found, 1) == rejection
    assert round(lost, 2) == loss


def test_leak_lowers_every_rejection_as_tau_falls():
    waveform = Waveform()
    rejections = []
    for tau in (1000 * NS, 400 * NS, 94 * NS):
        carrier = transfer.magnitude(waveform, 200e6, tau)
        rejections.append([carrier / transfer.magnitude(waveform, frequency, tau) for frequency in OFFSETS])
    print("rejection ratios:", [[f"{value:.1f}" for value in row] for row in rejections])
    for longer, shorter in zip(rejections, rejections[1:]):
        assert all(a > b for a, b in zip(longer, shorter))


def test_infinite_leak_gives_exactly_the_plain_response():
    waveform = Waveform.integrating(5 * NS, 19 * NS)
    frequencies = np.linspace(0, 400e6, 81)
    plain = transfer.response(waveform, frequencies)
    assert np.array_equal(transfer.response(waveform, frequencies, math.inf), plain)
    assert np.array_equal(transfer.response(waveform, frequencies, None), plain)


@pytest.mark.parametrize("tau", [1.0, 1e300])
def test_very_long_leak_tends_to_the_plain_response(tau):
    frequencies = np.linspace(0, 400e6, 81)
    for waveform in (Waveform(), Waveform.integrating(5 * NS, 19 * NS)):
        plain = transfer.response(waveform, frequencies)
        leaky = transfer.response(waveform, frequencies, tau)
        worst = np.max(np.abs(leaky - plain)) / np.max(np.abs(plain))
        print(f"Ti = {waveform.ti / NS:g} ns, tau = {tau:g} s: worst difference {worst:.2e} of the peak")
        assert np.isfinite(leaky).all()
        assert worst < 1e-7


@pytest.mark.parametrize("ti, tau", [(2.5 * NS, 20 * NS), (1.7 * NS, 5 * NS), (20 * NS, 94 * NS),
                                     (19.7 * NS, 30 * NS)])
def test_leaky_model_matches_a_numerical_transform(ti, tau):
    waveform = Waveform(ti=ti)
    frequencies = np.linspace(0, 400e6, 81)
    step = 1e-13
    times = np.arange(0, waveform.ti, step) + step / 2
    h = waveform.h(times) * np.exp(-times / tau)
    numerical = np.array([np.sum(h * np.exp(-2j * np.pi * f * times)) * step for f in frequencies])
    model = transfer.response(waveform, frequencies, tau)
    worst = np.max(np.abs(numerical - model)) / np.max(np.abs(model))
    print(f"Ti = {ti / NS:g} ns ({len(waveform.pulses())} pulses), tau = {tau / NS:g} ns: "
          f"worst difference {worst:.2e} of the peak")
    assert worst < 1e-4


@pytest.mark.parametrize("tau", [0.0, 0, -94 * NS, -math.inf, math.nan, "94e-9", True, [94 * NS]])
def test_leak_that_is_not_a_time_is_refused(tau):
    with pytest.raises(ValueError, match="leak time constant"):
        transfer.response(Waveform(), 200e6, tau)
