"""Junction areas of the simulated schematics"""

import glob
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from salve.benches import lnta
from salve.spice import SpiceError, corner_cards, number, read_corners, read_values, run_ngspice, subcircuits

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "build" / "spice"
TT = next(corner for corner in read_corners() if corner.name == "tt")
JUNCTIONS = ("ad", "as", "pd", "ps")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")

# Subcircuits that hold transistors in the netlist of each schematic-only cell
HOLDERS = {
    "lnta": ("lnta", "ccpair_p160", "mirror_nb", "mirror_ns"),
    "cs_filter": ("lnta", "ccpair_p160", "mirror_nb", "mirror_ns", "tgate_n2", "tgate_n25", "tgate_n5"),
}

# Bench that keeps a copy of the netlist that signoff hands it
PROBE = """include = "signoff/salve.toml"
{benches}"""
PROBE_BENCH = """
[[bench]]
name = "netlist_{cell}"
command = "cp \\"$SIGNOFF_NETLIST\\" \\"$SIGNOFF_DIR/simulated.spice\\" && echo 'copied = 1'"
cell = "{cell}"
"""

# Drain of the pair's side A
PAIR = "ccpair_p160"
DRAIN = "da"
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """{cell: the netlist that signoff hands a schematic bench of the cell as $SIGNOFF_NETLIST}.

    The lnta bench takes about 10 s and the block's benches 20 s to 40 s, while a bench that only copies its
    netlist takes about 2 s for both cells. The probe includes signoff/salve.toml whole, in a copy of the
    project, so signoff builds the netlist from the same configuration and files as for the real benches.
    """
    assert shutil.which("signoff"), "signoff is not on the PATH"
    copy = tmp_path_factory.mktemp("probe")

    # Copy the configuration and the views
    for source in (ROOT / "signoff" / "salve.toml", ROOT / "signoff" / "salve.limits.toml"):
        (copy / "signoff").mkdir(exist_ok=True)
        shutil.copy(source, copy / "signoff" / source.name)
    views = sorted(SPICE.glob("*.spice"))
    assert all((SPICE / f"{cell}.spice").is_file() for cell in HOLDERS), \
        f"no netlists of {', '.join(HOLDERS)} in {SPICE}: build the views first (make views)"
    (copy / "build" / "spice").mkdir(parents=True)
    for source in views:
        shutil.copy(source, copy / "build" / "spice" / source.name)

    # Run the probe bench of each cell on its schematic
    benches = "".join(PROBE_BENCH.format(cell=cell) for cell in HOLDERS)
    (copy / "signoff" / "probe.toml").write_text(PROBE.format(benches=benches))
    command = ["signoff", "sim", "signoff/probe.toml", *(f"netlist_{cell}" for cell in HOLDERS), "--schematic",
               "--corner", TT.name]
    print(f"run {' '.join(command)} in {copy}")
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, "signoff sim failed on the probe benches"

    found = {}
    for cell in HOLDERS:
        paths = glob.glob(str(copy / "build" / "signoff" / "*" / "spec" / f"netlist_{cell}" / TT.name
                              / "simulated.spice"))
        assert len(paths) == 1, f"signoff left {len(paths)} copies of the netlist of {cell}"
        found[cell] = Path(paths[0])
        print(f"{cell}: {found[cell]}")
    return found


def transistor_cards(path):
    """{subcircuit: [(card, nets, {key: value})]} of the kit transistors of every .subckt of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no netlist at {path}")
    cells = subcircuits(path.read_text(errors="replace"))
    if not cells:
        raise SpiceError(f"{path} defines no .subckt")
    found = {}
    for cell, definitions in cells.items():
        if len(definitions) != 1:
            raise SpiceError(f"{path} defines .subckt {cell} {len(definitions)} times")
        for words in definitions[0][1]:
            positional = [word for word in words if "=" not in word]
            if words[0].startswith("x") and TRANSISTOR.fullmatch(positional[-1]):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                found.setdefault(cell, []).append((words[0], positional[1:-1], values))
    return found


def junction_gaps(path):
    """({subcircuit: transistor count}, one line for every transistor card that lacks ad, as, pd or ps)."""
    counts, gaps = {}, []
    for cell, cards in transistor_cards(path).items():
        counts[cell] = len(cards)
        for card, _, values in cards:
            missing = [key for key in JUNCTIONS if key not in values]
            if missing:
                gaps.append(f"{cell}/{card}: no {', '.join(missing)}")
    return counts, gaps


@pytest.mark.parametrize("cell", HOLDERS)
def test_every_simulated_transistor_has_junctions(simulated, cell):
    counts, gaps = junction_gaps(simulated[cell])
    print(f"{cell}: transistors checked {counts}, without junctions {gaps}")
    assert sorted(counts) == sorted(HOLDERS[cell])
    assert gaps == []

    # Check that no .if reaches the kit's models
    assert not re.search(r"(?im)^\s*\.if\b", simulated[cell].read_text())


@pytest.mark.parametrize("cell", HOLDERS)
def test_signoff_passes_the_cards_on_unchanged(simulated, cell):
    # signoff joins continuation lines and writes keys in lower case, which subcircuits() does as well
    given = subcircuits(simulated[cell].read_text())
    built = subcircuits((SPICE / f"{cell}.spice").read_text())
    print(f"{cell}: {', '.join(sorted(given))} in the simulated netlist")
    assert given == built


def test_a_card_without_junctions_is_found(simulated, tmp_path):
    text = simulated["cs_filter"].read_text()
    changes = ((r"(?m)^(XM_a da ga s body .*?) ad='[^']*'", r"\1"),
               (r"(?m)^(XMcmd cmfb cmfb vss vss .*?) pd='[^']*' ps='[^']*'", r"\1"))
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"'{pattern}' is not one card of the netlist"
    planted = tmp_path / "cs_filter.spice"
    planted.write_text(text)
    _, gaps = junction_gaps(planted)
    print(f"planted: {gaps}")
    assert gaps == ["ccpair_p160/xm_a: no ad", "lnta/xmcmd: no pd, ps"]


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        junction_gaps(tmp_path / "lnta.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SpiceError, match="defines no .subckt"):
        junction_gaps(tmp_path / "empty.spice")


def test_loop_break_keeps_the_estimate():
    text = (SPICE / "lnta.spice").read_text()
    before = subcircuits(text)["lnta"][0][1]
    after = subcircuits(lnta.break_loop(text, "lnta.spice"))["lnta"][0][1]
    for name in lnta.CMFB_LOADS:
        old = next(words for words in before if words[0] == name.lower())
        new = next(words for words in after if words[0] == name.lower())
        print(f"{name}: {' '.join(new[:6])} ... {' '.join(new[-2:])}")
        assert new == [f"{lnta.CMFB}_load" if word == lnta.CMFB else word for word in old]
        assert all(key in dict(word.split("=", 1) for word in new if "=" in word) for key in JUNCTIONS)


# Drain area of the pair against its extraction

def estimated_drain_area(path):
    """(area in um2 by int((nf+1)/2) W/nf 0.29, W, nf) of the transistor of the pair whose drain is on da."""
    cards = transistor_cards(path).get(PAIR, [])
    with_drain = [values for _, nets, values in cards if nets[0] == DRAIN]
    if len(with_drain) != 1:
        raise SpiceError(f"{path}: {PAIR} has {len(with_drain)} transistors with their drain on {DRAIN}")
    values = with_drain[0]
    width, fingers = float(values["w"]), int(float(values["nf"]))
    return (fingers + 1) // 2 * width / fingers * 0.29, width, fingers


def ngspice_drain_area(folder, netlist):
    """The ad in um2 that ngspice gives the drain of the pair's side A in netlist, at tt."""
    device = "@m.xpair.xm_a.msky130_fd_pr__pfet_01v8[ad]"
    deck = [f"* {PAIR} drain area", *corner_cards(TT), f".temp {number(TT.temp)}", f'.include "{netlist}"',
            f"vs s 0 {number(TT.vdd)}", f"vg g 0 {number(TT.vdd / 2)}", "vd d 0 0",
            f"xpair d d g g s s {PAIR}", f".save {device}", ".control", "op", f"let area = {device}", "print area",
            ".endc", ".end", ""]
    printed = run_ngspice(folder, "\n".join(deck), f"{PAIR} drain area")
    return read_values(printed, {"area": "drain area"}, f"{PAIR} drain area")["area"] * 1e12


def extracted_drain_area(path):
    """(area in um2, width in um, device count) of the extracted transistors with their drain or source on da.

    Magic gives a shared column's area to its two fingers, or all of it to one of them, so the areas of the
    terminals on da are summed over every finger.
    """
    cards = transistor_cards(path).get(PAIR, [])
    area, width, count = 0.0, 0.0, 0
    for card, nets, values in cards:
        drain, _, source = (net.split("__", 1)[0] for net in nets[:3])
        if DRAIN not in (drain, source):
            continue
        try:
            area += sum(float(values[key]) for key, net in (("ad", drain), ("as", source)) if net == DRAIN)
            width += float(values["w"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: cannot read the area or width of {card}") from None
        count += 1
    if not count:
        raise SpiceError(f"{path}: no extracted transistor of {PAIR} has its drain or source on {DRAIN}")
    return area, width, count


def test_pair_drain_area_matches_the_extraction(simulated, extracted, tmp_path):
    estimate, width, fingers = estimated_drain_area(simulated["lnta"])
    evaluated = ngspice_drain_area(tmp_path, simulated["lnta"])
    print(f"estimate of {DRAIN}: W = {width:g} um, nf = {fingers}, {estimate:.3f} um2; ngspice {evaluated:.3f} um2")
    assert evaluated == pytest.approx(estimate, rel=1e-6)

    # Take the extracted lengths in um, which the summed width shows
    area, extracted_width, count = extracted_drain_area(extracted(PAIR) / f"{PAIR}.spice")
    print(f"extracted {DRAIN}: {count} fingers, {extracted_width:g} um, {area:.3f} um2; "
          f"as {fingers} single fingers the estimate would be {width * 0.29:.3f} um2")
    assert extracted_width == pytest.approx(width, rel=1e-6)
    assert count == fingers
    assert abs(estimate - area) <= TOLERANCE * area


def test_an_unreadable_extraction_is_refused(extracted, tmp_path):
    text = (extracted(PAIR) / f"{PAIR}.spice").read_text()
    cases = {"no ad": (r"(?m)^(X\S+ da__\S+ .*?) ad=\S+", r"\1"),
             "area not a number": (r"(?m)^(X\S+ da__\S+ .*? ad=)\S+", r"\g<1>0.7q"),
             "no device on da": (r"\bda__", "dx__")}
    for case, (pattern, replacement) in cases.items():
        changed, count = re.subn(pattern, replacement, text, count=1 if case != "no device on da" else 0)
        assert count, f"{case}: '{pattern}' is not in the extraction"
        path = tmp_path / f"{case.replace(' ', '_')}.spice"
        path.write_text(changed)
        with pytest.raises(SpiceError) as error:
            extracted_drain_area(path)
        print(f"{case}: {error.value}")
