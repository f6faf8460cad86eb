"""CMOS switch layout tests"""

import pytest

from salve import devices, tgate
from salve.cells import CELLS
from test_devices import labelled_terminals

N, P = "nfet_01v8", "pfet_01v8"

# (kind, w per finger, fingers) of each cell, as its schematic gives them
EXPECTED = {
    "tgate_n2": [(N, 1.0, 2), (N, 0.42, 1), (P, 0.84, 1), (N, 0.5, 1), (P, 1.0, 1)],
    "tgate_n5": [(N, 2.5, 2), (N, 0.42, 1), (P, 0.84, 1), (N, 1.0, 1), (P, 2.0, 1)],
    "tgate_n25": [(N, 2.5, 10), (N, 0.42, 1), (P, 0.84, 1), (N, 1.0, 3), (P, 2.0, 3)],
    "tgate_np": [(N, 2.5, 2), (P, 2.5, 4), (N, 0.84, 1), (P, 1.68, 1), (N, 0.65, 1), (P, 0.84, 2),
                 (N, 0.42, 1), (P, 0.84, 1), (N, 1.0, 1), (P, 2.0, 1), (N, 1.0, 2), (P, 2.0, 2)],
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_switch_cell(probe, name):
    print(f"draw {name}")
    layout, cell = probe.layout_of(CELLS[name](), name)
    want = sorted((kind, w, 0.15) for kind, w, fingers in EXPECTED[name] for _ in range(fingers))
    assert probe.gates(layout, cell) == want
    assert probe.off_grid_points(layout, cell) == []
    assert set(labelled_terminals(probe, layout, cell)) == {"a", "b", "en", "vdd", "vss"}


def test_rings_enclose_their_devices(probe):
    layout, cell = probe.layout_of(CELLS["tgate_np"](), "tgate_np")
    well = probe.region(layout, cell, "nwell")
    diff = probe.region(layout, cell, "diff")
    pdiff = diff & well
    ndiff = diff - well
    assert pdiff.count() == 6 and ndiff.count() == 6
    taps = probe.region(layout, cell, "tap").merged()
    assert taps.count() == 2
    holes = sorted(((polygon.bbox(), polygon.holes()) for polygon in taps.each()), key=lambda p: p[0].bottom)
    assert all(count == 1 for _, count in holes)
    assert holes[0][0].contains(ndiff.bbox().p1) and holes[0][0].contains(ndiff.bbox().p2)
    assert holes[1][0].contains(pdiff.bbox().p1) and holes[1][0].contains(pdiff.bbox().p2)


@pytest.mark.parametrize("kwargs, error", [
    ({"switch_n": (0.4, 2)}, devices.DeviceError),
    ({"switch_n": (1.0, 0)}, devices.DeviceError),
    ({"switch_n": (1.0, 2), "switch_p": (1.0, "2")}, devices.DeviceError),
    ({"switch_n": 2.5}, tgate.SwitchError),
    ({"switch_n": (1.0, 2), "drive_n": (1.0, 1)}, tgate.SwitchError),
    ({"switch_n": (1.0, 2), "l": 0.145}, devices.DeviceError),
])
def test_switch_refuses(kwargs, error):
    print(f"tgate {kwargs}")
    with pytest.raises(error):
        tgate.tgate(**kwargs)
