"""Junction areas of the simulated schematics"""

import ast
import glob
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from netlists import spread_estimate

from salve.benches import lnta
from salve.spice import SpiceError, corner_cards, number, read_corners, read_values, run_ngspice, subcircuits

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "build" / "spice"
XSCHEM = ROOT / "xschem"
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

# Kit transistor instances of a hand-drawn or written schematic
SCHEMATIC_FET = re.compile(r"^C \{sky130_fd_pr/([np]fet_01v8\w*)\.sym\} [^{]*\{(.*?)\}$", re.M | re.S)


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
               (r"(?m)^(XMcmd cmfb cmfb vss vss .*?) as='[^']*' pd='[^']*'", r"\1"))
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"'{pattern}' is not one card of the netlist"
    planted = tmp_path / "cs_filter.spice"
    planted.write_text(text)
    _, gaps = junction_gaps(planted)
    print(f"planted: {gaps}")
    assert gaps == ["ccpair_p160/xm_a: no ad", "lnta/xmcmd: no as, pd"]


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


# Estimate of each row of fingers

def evaluated(expression, values, where):
    """The value of a junction expression of a card, with w and nf taken from the card."""
    names = {}
    for key in ("w", "nf"):
        try:
            names[key] = float(values[key])
        except (KeyError, ValueError):
            raise SpiceError(f"{where}: no number for {key}") from None
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b}

    def value(item):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.Name) and item.id in names:
            return names[item.id]
        if isinstance(item, ast.BinOp) and type(item.op) in operators:
            return operators[type(item.op)](value(item.left), value(item.right))
        if isinstance(item, ast.Call) and getattr(item.func, "id", None) == "int" and len(item.args) == 1:
            return float(int(value(item.args[0])))
        raise SpiceError(f"{where}: cannot evaluate '{ast.unparse(item)}'")

    try:
        tree = ast.parse(expression.strip("'"), mode="eval")
    except SyntaxError:
        raise SpiceError(f"{where}: cannot read the expression {expression}") from None
    return value(tree.body)


def card_totals(card, values, where):
    """(fingers, {ad, as, pd, ps: the card's value times its m}) in um and um2."""
    where = f"{where}, {card}"
    try:
        fingers = float(values.get("m", "1"))
    except ValueError:
        raise SpiceError(f"{where}: m={values['m']} is not a number") from None
    if values.get("mult", values.get("m")) != values.get("m"):
        raise SpiceError(f"{where}: mult={values['mult']} differs from m={values.get('m')}")
    missing = [key for key in JUNCTIONS if key not in values]
    if missing:
        raise SpiceError(f"{where}: no {', '.join(missing)}")
    return fingers, {key: evaluated(values[key], values, f"{where} {key}") * fingers for key in JUNCTIONS}


def row_estimate(width, fingers):
    """The kit symbol's estimate for one device of fingers fingers of width each, summed over the row."""
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drains * width * 0.29, "as": sources * width * 0.29,
            "pd": 2 * drains * (width + 0.29), "ps": 2 * sources * (width + 0.29)}


def estimate_gaps(path):
    """(count of cards with more than one finger, one line for every card whose estimate is not its row's)."""
    rows, gaps = 0, []
    for cell, cards in transistor_cards(path).items():
        for card, _, values in cards:
            fingers, totals = card_totals(card, values, f"{path.name}, {cell}")
            if values.get("nf") not in ("1", "1.0"):
                gaps.append(f"{cell}/{card}: nf={values.get('nf')}, where every card must be one finger")
                continue
            if fingers != int(fingers) or fingers < 1:
                gaps.append(f"{cell}/{card}: m={number(fingers)} is not a whole number of fingers")
                continue
            rows += fingers > 1
            wanted = row_estimate(float(values["w"]), int(fingers))
            for key in JUNCTIONS:
                if totals[key] != pytest.approx(wanted[key], rel=1e-9):
                    gaps.append(f"{cell}/{card}: {key} {totals[key]:.6g} over {int(fingers)} fingers, "
                                f"{totals[key] / wanted[key]:.3f} times the row's {wanted[key]:.6g}")
    return rows, gaps


@pytest.mark.parametrize("cell", HOLDERS)
def test_every_row_of_fingers_carries_its_estimate(simulated, cell):
    rows, gaps = estimate_gaps(simulated[cell])
    print(f"{cell}: {rows} cards of several fingers, {len(gaps)} unlike the kit's estimate for their row: {gaps}")
    assert rows and gaps == []


@pytest.mark.parametrize("case", ["single-finger estimate", "fingers as nf", "garbled expression", "unknown name",
                                  "mult unlike m"])
def test_a_wrong_estimate_is_found(simulated, tmp_path, case):
    text = simulated["lnta"].read_text()
    pattern, replacement = {
        "single-finger estimate": (r" ad='[^']*'", " ad='int((nf+1)/2) * W/nf * 0.29'"),
        "fingers as nf": (r" w=1 nf=1 ", " w=4 nf=4 "),
        "garbled expression": (r" ad='[^']*'", " ad='int((3+1)/2) * W * 0.29 /'"),
        "unknown name": (r" ad='[^']*'", " ad='int((3+1)/2) * Wf * 0.29 / 3'"),
        "mult unlike m": (r" mult=3 m=3$", " mult=1 m=3"),
    }[case]
    text, count = re.subn(rf"(?m)^(XMcmp .*?){pattern}", rf"\g<1>{replacement}", text)
    assert count == 1, f"'{pattern}' is not in the card XMcmp of the netlist"
    planted = tmp_path / "lnta.spice"
    planted.write_text(text)
    if case in ("garbled expression", "unknown name", "mult unlike m"):
        with pytest.raises(SpiceError, match="xmcmp") as error:
            estimate_gaps(planted)
        print(f"{case}: {error.value}")
        return
    _, gaps = estimate_gaps(planted)
    print(f"{case}: {gaps}")
    if case == "single-finger estimate":
        assert gaps == ["lnta/xmcmp: ad 0.87 over 3 fingers, 1.500 times the row's 0.58"]
    else:
        assert gaps == ["lnta/xmcmp: nf=4, where every card must be one finger"]


def schematic_fets(path):
    """[(instance, {property: value})] of the kit transistors of an xschem schematic, quotes taken off."""
    out = []
    for match in SCHEMATIC_FET.finditer(Path(path).read_text()):
        props = {}
        for line in match[2].splitlines():
            key, equals, value = line.partition("=")
            if equals:
                props[key.strip()] = value.strip().removeprefix('"').removesuffix('"')
        missing = [key for key in ("name", "W", "nf", "mult") if key not in props]
        if missing or not props.get("mult", "").isdigit():
            raise SpiceError(f"{path}: a {match[1]} has no {', '.join(missing) or 'whole mult'}")
        out.append((props["name"], props))
    return out


def test_drawn_rows_carry_the_spread_estimate():
    checked, wrong = 0, []
    for path in sorted(XSCHEM.glob("*.sch")):
        for name, props in schematic_fets(path):
            fingers = int(props["mult"])
            given = {key: props[key].lower() for key in JUNCTIONS if key in props}
            wanted = {} if fingers == 1 else {key: spread_estimate(fingers)[key] for key in JUNCTIONS}
            checked += 1
            if props["nf"] != "1" or given != wanted:
                wrong.append(f"{path.name}/{name}: nf={props['nf']}, mult={fingers}, {given}")
    print(f"{checked} transistors of the schematics, {len(wrong)} without the estimate of their row: {wrong}")
    assert checked and wrong == []


def test_an_unreadable_schematic_instance_is_refused(tmp_path):
    text = (XSCHEM / "ccpair_p160.sch").read_text()
    for case, (old, new) in {"no mult": ("mult=32\n", ""), "mult not whole": ("mult=32\n", "mult=3.2\n")}.items():
        path = tmp_path / "ccpair_p160.sch"
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(SpiceError, match="has no") as error:
            schematic_fets(path)
        print(f"{case}: {error.value}")


# Drain area of the pair against its extraction

def estimated_side(path):
    """({ad, as, pd, ps} summed over its fingers, finger width in um, fingers) of the side of the pair whose drain
    is on da."""
    cards = transistor_cards(path).get(PAIR, [])
    with_drain = [(card, values) for card, nets, values in cards if nets[0] == DRAIN]
    if len(with_drain) != 1:
        raise SpiceError(f"{path}: {PAIR} has {len(with_drain)} transistors with their drain on {DRAIN}")
    card, values = with_drain[0]
    fingers, totals = card_totals(card, values, f"{path.name}, {PAIR}")
    return totals, float(values["w"]), int(fingers)


def ngspice_totals(folder, netlist):
    """{ad, as, pd, ps: value times m} in um and um2 that ngspice gives the pair's side A in netlist, at tt."""
    device = "@m.xpair.xm_a.msky130_fd_pr__pfet_01v8"
    keys = ("m", *JUNCTIONS)
    deck = [f"* {PAIR} junctions", *corner_cards(TT), f".temp {number(TT.temp)}", f'.include "{netlist}"',
            f"vs s 0 {number(TT.vdd)}", f"vg g 0 {number(TT.vdd / 2)}", "vd d 0 0",
            f"xpair d d g g s s {PAIR}", *(f".save {device}[{key}]" for key in keys), ".control", "op",
            *(f"let j_{key} = {device}[{key}]" for key in keys), f"print {' '.join(f'j_{key}' for key in keys)}",
            ".endc", ".end", ""]
    printed = run_ngspice(folder, "\n".join(deck), f"{PAIR} junctions")
    found = read_values(printed, {f"j_{key}": key for key in keys}, f"{PAIR} junctions")
    scale = {"ad": 1e12, "as": 1e12, "pd": 1e6, "ps": 1e6}
    return {key: found[f"j_{key}"] * found["j_m"] * scale[key] for key in JUNCTIONS}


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
    totals, finger_width, fingers = estimated_side(simulated["lnta"])
    estimate, width = totals["ad"], finger_width * fingers
    given = ngspice_totals(tmp_path, simulated["lnta"])
    print(f"estimate of {DRAIN}: {fingers} fingers of {finger_width:g} um, {estimate:.3f} um2; "
          f"ngspice over the fingers {given}")
    for key in JUNCTIONS:
        assert given[key] == pytest.approx(totals[key], rel=1e-6)
    assert estimate == pytest.approx(row_estimate(finger_width, fingers)["ad"], rel=1e-9)

    # Take the extracted lengths in um, which the summed width shows
    area, extracted_width, count = extracted_drain_area(extracted(PAIR) / f"{PAIR}.spice")
    print(f"extracted {DRAIN}: {count} fingers, {extracted_width:g} um, {area:.3f} um2; "
          f"with the single-finger estimate on every finger it would be {width * 0.29:.3f} um2")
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
