"""cs_filter leak characterisation tests"""

import math
from pathlib import Path

import pytest

from salve import transfer
from salve.characterize import cs_filter, response
from salve.spice import SpiceError
from salve.waveform import Waveform

ROOT = Path(__file__).resolve().parent.parent
NODES = ROOT / "tests" / "cases" / "cs_filter_output_nodes.spice"
NS = 1e-9


def expected_admittance(frequency=cs_filter.FREQUENCY):
    """Differential-mode admittance per side of the hand netlist."""
    omega = 2 * math.pi * frequency
    plus = 1 / 200e3 + 1j * omega * 20e-15
    minus = 1 / 400e3 + 1j * omega * 35e-15
    return 2 * plus * minus / (plus + minus) + 2 / 1e6, plus, minus


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(response.ideal_header())
    return path


# Output nodes
def test_output_nodes_of_a_hand_netlist(header, tmp_path):
    nodes = cs_filter.output_nodes(header, NODES, tmp_path)
    expected, plus, minus = expected_admittance()
    omega = 2 * math.pi * cs_filter.FREQUENCY
    print(f"gout {nodes.gout * 1e6:.4f} uS, hand {expected.real * 1e6:.4f} uS; "
          f"Cp {nodes.cp * 1e15:.4f} fF, hand {expected.imag / omega * 1e15:.4f} fF")
    assert nodes.gout == pytest.approx(expected.real, rel=0.01)
    assert nodes.cp == pytest.approx(expected.imag / omega, rel=0.01)

    # Check that neither side alone gives the differential-mode value
    for side in (plus, minus, plus + 1e-6):
        assert abs(nodes.admittance - side) > 0.05 * abs(expected)


def test_deck_drives_every_control_input_low(tmp_path):
    deck = cs_filter.admittance_deck(tmp_path / "header.spice", NODES, cs_filter.check_nets(NODES))
    print(deck)
    for name in ("pha_p", "pha_n", "phb_p", "phb_n", "rsta", "rstb", "rda", "rdb"):
        assert f"v{name} {name} 0 0\n" in deck
    assert "iinjp 0 xdut.op dc 0 ac 1\n" in deck
    assert "iinjn xdut.on 0 dc 0 ac 1\n" in deck


def test_block_without_the_output_nets_fails(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(NODES.read_text().replace(" on ", " outm "))
    with pytest.raises(SpiceError, match="no net on"):
        cs_filter.check_nets(netlist)


# Leak time constant
def test_leak_time_of_made_up_values():
    tau = cs_filter.leak_time(5e-12, 20e-15, 4e-6, 5 * NS)
    print(f"tau {tau / NS:.3f} ns")
    assert tau == pytest.approx(5e-12 / (20e-15 / 2.5e-9 + 2e-6), rel=1e-12)
    assert tau == pytest.approx(500 * NS, rel=1e-12)


def test_negative_conductance_counts_as_zero():
    assert cs_filter.leak_time(5e-12, 20e-15, -3e-6, 5 * NS) == pytest.approx(625 * NS, rel=1e-12)
    assert cs_filter.leak_time(5e-12, 20e-15, 0.0, 5 * NS) == pytest.approx(625 * NS, rel=1e-12)


@pytest.mark.parametrize("c0, cp", [(0.0, 20e-15), (-5e-12, 20e-15), (5e-12, -1e-18)])
def test_leak_time_of_impossible_values_fails(c0, cp):
    with pytest.raises(SpiceError):
        cs_filter.leak_time(c0, cp, 4e-6, 5 * NS)


def test_model_row_follows_the_leak():
    nodes = cs_filter.Nodes(complex(4e-6, 2 * math.pi * cs_filter.FREQUENCY * 20e-15))
    rejections = {100e6: 40.0, 150e6: 36.0, 250e6: 41.0, 300e6: 50.0}
    row = cs_filter.compare("tt", "a", nodes, 1.4e-3, 5e-12, 10.0, rejections, Waveform(), Waveform())
    print(row)
    assert row.tau == pytest.approx(500 * NS, rel=1e-9)
    assert row.model_db == pytest.approx(20 * math.log10(1.4e-3 / 5e-12 * 2 / math.pi * 20 * NS), rel=1e-12)
    loss = 20 * math.log10(transfer.magnitude(Waveform(), 200e6) / transfer.magnitude(Waveform(), 200e6, 500 * NS))
    assert row.model_db - row.leaky_db == pytest.approx(loss, rel=1e-12)
    assert 0.1 < loss < 0.3
    assert min(row.leaky_rejections, key=row.leaky_rejections.get) == 150e6


# Bench figures
GAIN = [("gm_ms", 1.4), ("c0_pf", 5.0), ("gain_db", 10.5), ("gain_error_db", -0.4), ("c0_pf", 4.9),
        ("gain_db", 10.7), ("gain_error_db", -0.3), ("supply_current_ma", 0.85)]


def test_gain_figures_keep_the_order_of_the_paths():
    gm, c0, gain_db = cs_filter.gain_figures(GAIN)
    assert gm == pytest.approx(1.4e-3)
    assert c0 == pytest.approx({"a": 5.0e-12, "b": 4.9e-12})
    assert gain_db == {"a": 10.5, "b": 10.7}


@pytest.mark.parametrize("drop", ["gm_ms", "c0_pf", "gain_db"])
def test_missing_bench_figure_fails(drop):
    last = max(index for index, (name, _) in enumerate(GAIN) if name == drop)
    with pytest.raises(SpiceError, match=drop):
        cs_filter.gain_figures(GAIN[:last] + GAIN[last + 1:])


def test_rejection_figures_of_each_path():
    figures = []
    for frequency in sorted(cs_filter.rejection.OFFSETS):
        figures += [(cs_filter.rejection_name(frequency), frequency / 1e7), (cs_filter.rejection_name(frequency),
                                                                              frequency / 1e7 + 1)]
    found = cs_filter.rejection_figures(figures)
    assert found["a"][150e6] == 15 and found["b"][150e6] == 16
    with pytest.raises(SpiceError, match="rejection_300mhz_db"):
        cs_filter.rejection_figures(figures[:-1])


# Failures
@pytest.mark.parametrize("text", ["y_dm_re = 1.2e-06\ny_dm_im = 2.7e-05abc\n",
                                  "y_dm_re = 1.2e-06\n",
                                  "y_dm_re = nan\ny_dm_im = 2.7e-05\n",
                                  "Error: no such vector y_dm\n"])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(SpiceError):
        cs_filter.read_admittance(text, "test")


def test_ngspice_error_fails(header, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(NODES.read_text().replace("rbridge op on 1meg", "xbridge op on nokit_resistor"))
    with pytest.raises(SpiceError, match="ngspice failed"):
        cs_filter.output_nodes(header, netlist, tmp_path / "run")


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "none.spice"
    code = cs_filter.main(["--netlist", str(missing), "--out", str(tmp_path / "out"), "--corners", "tt"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert f"no netlist at {missing}" in error
    assert not (tmp_path / "out" / "cs_filter.md").exists()
