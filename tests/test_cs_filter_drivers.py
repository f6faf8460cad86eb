"""Break before make of the block's commutators at every corner"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from salve.benches import core, drivers
from salve.characterize.response import corner_header
from salve.spice import read_corners

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "cs_filter.spice"


@pytest.fixture(scope="module")
def gaps(tmp_path_factory):
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: build the views first (make views)"
    folder = tmp_path_factory.mktemp("drivers")

    # Run the drivers bench on the schematic at each sign-off corner, two at a time
    def run(corner):
        header = folder / f"{corner.name}.spice"
        header.write_text(corner_header(corner))
        found = drivers.measure(core.Setup(header, NETLIST, folder / corner.name))
        print(f"{corner.name}: {found}")
        return corner.name, found

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, read_corners()))


def test_no_two_phases_overlap_at_the_gates(gaps):
    assert len(gaps) == 6
    for corner, found in gaps.items():
        names = [name for name, _ in found]
        assert names.count("gap_within_ps") == 2 and names.count("gap_between_ps") == 2, corner
        for name, value in found:
            if name != "input_gap_ps":
                assert value > 0, f"{corner}: {name} = {value:.2f} ps"
