"""Mirror ratio and pair offset tests"""

import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from salve.characterize import matched
from salve.characterize.mimarray import GLOBALS
from salve.spice import SpiceError, pdk_root, read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = next(corner for corner in read_corners() if corner.name == "tt")
EXTRACTED_SAMPLES = 24


def kit_constant(name):
    text = (pdk_root() / GLOBALS).read_text()
    return float(re.search(rf"^\+ {name} = ([0-9.e+-]+) ;", text, re.M)[1])


def per_finger(case, folder):
    """Write the schematic stand-in case as an extracted netlist would give it, and return its path.

    Each device of m fingers becomes m device lines, with drain and source
    exchanged on every other finger, and every terminal on a piece of its
    net (NET__fK) joined to the net by a resistor.
    """
    text = (CASES / case).read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    body, finger = [], 0
    for words in (line.split() for line in text.splitlines() if line.startswith("XM")):
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=") for word in words[6:])
        for _ in range(int(values["m"])):
            pieces = [f"{net}__f{finger}" for net in (drain, gate, source)]
            if finger % 2:
                pieces.reverse()
            body.append(f"X{finger} {' '.join(pieces)} {bulk} {model} ad=0.58 pd=4.58 as=0.58 ps=4.58 "
                        f"w={values['W']} l={values['L']}")
            body += [f"Rw{3 * finger + index} {net} {net}__f{finger} {value}"
                     for index, (net, value) in enumerate(((drain, 0.5), (gate, 2), (source, 0.5)))]
            body.append(f"C{finger} {gate}__f{finger} {bulk} 1e-15")
            finger += 1
    path = Path(folder) / case.replace("standin_", "standin_fingers_")
    path.write_text("\n".join([f"* {case} one line a finger, written by per_finger in tests/test_matched.py",
                                header, *body, ".ends"]) + "\n")
    return path


def stand_in(tmp_path, case, cell):
    """A netlist folder holding the stand-in case as cell.spice."""
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / case, folder / f"{cell}.spice")
    return folder


# Formula of the kit's threshold mismatch
def test_kit_law_against_the_constants():
    nfet = kit_constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    pfet = kit_constant("sw_mm_vth0_sky130_fd_pr__pfet_01v8")
    print(f"sw_mm_vth0: nfet {nfet:g}, pfet {pfet:g}")

    # The nfet scales swx_vth, and with it the draw, by its l and w factors; the pfet adds the draw unscaled
    scale = (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 2 + 0.999)
    assert matched.kit_vth_law(matched.NFET)(1.0, 2.0) == pytest.approx(nfet * scale / math.sqrt(2), rel=1e-9)
    assert matched.kit_vth_law(matched.PFET)(0.5, 5.0) == pytest.approx(pfet / math.sqrt(2.5), rel=1e-9)
    assert matched.kit_vth_law(matched.PFET)(0.5, 5.0, 4) == pytest.approx(pfet / math.sqrt(10), rel=1e-9)


def test_mirror_formula_over_fingers(tmp_path):
    nfet = kit_constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    finger = nfet * (0.064 + 0.992) * (0.1225 + 0.965) * (0.028 + 0.999) / math.sqrt(2)
    expected = 12.0 * math.sqrt(finger ** 2 / 4 + finger ** 2 / 8)

    roles, _, _ = matched.read_devices(per_finger("standin_mirror_n2.spice", tmp_path), "mirror_n2")
    sigmas = matched.device_sigmas(roles, matched.kit_laws([matched.NFET]), roles)
    hand = matched.hand_ratio_sigma(12.0, sigmas["ref"], sigmas["out1"])
    print(f"mirror_n2, one line a finger: sigma_vth {sigmas}, formula {100 * hand:.4f}% at gm/Id = 12")
    assert hand == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("split, fingers_drawn", [(True, 32), (False, 1)])
def test_pair_formula_over_fingers(tmp_path, split, fingers_drawn):
    # m=32 on one line is one draw for all 32 copies, as ngspice expands it
    pfet = kit_constant("sw_mm_vth0_sky130_fd_pr__pfet_01v8")
    expected = math.sqrt(2) * pfet / math.sqrt(0.5 * 5) / math.sqrt(fingers_drawn)

    path = per_finger("standin_ccpair_p160.spice", tmp_path) if split else CASES / "standin_ccpair_p160.spice"
    roles, _, _ = matched.read_devices(path, "ccpair_p160")
    sigmas = matched.device_sigmas(roles, matched.kit_laws([matched.PFET]), roles)
    hand = matched.hand_offset_sigma(sigmas["M_a"], sigmas["M_b"])
    print(f"{path.name}: sigma_vth {sigmas}, Vos formula {1e3 * hand:.4f} mV")
    assert hand == pytest.approx(expected, rel=1e-9)


def test_pair_formula_of_the_simulated_schematic():
    # The simulation form gives each side mult=32 on fingers of 5 um, so the kit draws as for 32 extracted fingers
    pfet = kit_constant("sw_mm_vth0_sky130_fd_pr__pfet_01v8")
    expected = math.sqrt(2) * pfet / math.sqrt(0.5 * 5 * 32)

    path = ROOT / "build" / "spice" / "lnta.spice"
    assert path.is_file(), f"no {path.relative_to(ROOT)}: build the views first (make views)"
    roles, _, _ = matched.read_devices(path, "ccpair_p160")
    sigmas = matched.device_sigmas(roles, matched.kit_laws([matched.PFET]), roles)
    hand = matched.hand_offset_sigma(sigmas["M_a"], sigmas["M_b"])
    print(f"ccpair_p160 in {path.name}: {[(item.w, item.m, item.mult) for item in roles['M_a']]}, "
          f"sigma_vth {sigmas}, Vos formula {1e3 * hand:.4f} mV")
    assert [(item.w, item.m, item.mult) for item in roles["M_a"]] == [(5.0, 32.0, 32.0)]
    assert hand == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n", "no sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-0x3 ;  Nmos VT\n", "read '3.356e-0x3'"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {3.356e-03*f} ;  Nmos VT\n", "no sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
])
def test_unreadable_kit_constant_is_refused(tmp_path, text, message):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(message)):
        matched.kit_vth_law(matched.NFET, globals_path=path)
    with pytest.raises(SpiceError, match="cannot read the transistor matching constants"):
        matched.kit_vth_law(matched.NFET, globals_path=tmp_path / "missing.spice")


def test_kit_model_without_the_device_is_refused(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.ends\n")
    with pytest.raises(SpiceError, match="expected one .subckt sky130_fd_pr__nfet_01v8, found 0"):
        matched.kit_vth_law(matched.NFET, fets=path)


# Limits and the least margin
@pytest.mark.parametrize("margins, expected", [
    ({"x1": 0.20, "x2": 0.10}, ("x2", 0.10)),
    ({"x2": 0.10, "x1": 0.20}, ("x2", 0.10)),
    ({"x1": 0.10, "x2": 0.20}, ("x1", 0.10)),
])
def test_least_margin_in_either_order(margins, expected):
    assert matched.least_margin(margins) == expected


@pytest.mark.parametrize("margin, ok", [(0.0501, True), (0.0499, False), (-0.2, False)])
def test_saturation_margin_limit(margin, ok):
    margins = {"xvin.x1 (ref)": 0.3, "xvin.x7 (out1 cascode)": margin}
    if ok:
        assert matched.check_saturation(margins, "mirror_pcas at tt") == ("xvin.x7 (out1 cascode)", margin)
    else:
        with pytest.raises(SpiceError, match=r"mirror_pcas at tt: xvin.x7 \(out1 cascode\) is out of saturation"):
            matched.check_saturation(margins, "mirror_pcas at tt")


@pytest.mark.parametrize("ratio, ok", [
    (2.0398, True), (1.9602, True), (2.0402, False), (1.9598, False), (0.5, False), (4.0, False), (math.nan, False),
])
def test_ratio_limit(ratio, ok):
    if ok:
        matched.check_ratio(ratio, 2, "mirror_n2 at tt, out1")
    else:
        with pytest.raises(SpiceError, match="mirror_n2 at tt, out1: the ratio is .* more than 2% from 2"):
            matched.check_ratio(ratio, 2, "mirror_n2 at tt, out1")


# Netlist refusals
def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="mirror_n2 .*no netlist at"):
        matched.read_devices(tmp_path / "mirror_n2.spice", "mirror_n2")


def test_netlist_without_the_cell_is_refused():
    with pytest.raises(SpiceError, match=r"has no \.subckt mirror_pcas \(subcircuits found: mirror_n2\)"):
        matched.read_devices(CASES / "standin_mirror_n2.spice", "mirror_pcas")


@pytest.mark.parametrize("old, new, message", [
    (".subckt mirror_n2 in out1 out2 rail", ".subckt mirror_n2 in out2 out1 rail",
     "has ports 'in out2 out1 rail', expected 'in out1 out2 rail'"),
    ("XM_out2 out2 in", "XM_out2 out1 in", "has no out2 device"),
    ("XM_out2 out2 in rail", "XM_out2 out2 rail in", r"xm_out2 \(.* d=out2 g=rail s=in b=rail\) is no device"),
    ("L=1 W=2 nf=1 m=4", "L=1 W=2 nf=1 m=5", "ref: 10 um of gate width in 1 devices, expected 4 x 2 um"),
    ("L=1 W=2 nf=1 m=4", "L=0.5 W=2 nf=1 m=4", "ref: xm_ref has l = 0.5 um, expected 1 um"),
    ("L=1 W=2 nf=1 m=4", "L=1 W=2u nf=1 m=4", "cannot read w=2u"),
    ("sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4", "unit_ref", "must be flat"),
])
def test_netlist_that_differs_from_the_design_is_refused(tmp_path, old, new, message):
    text = (CASES / "standin_mirror_n2.spice").read_text()
    assert old in text
    path = tmp_path / "mirror_n2.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpiceError, match=message):
        matched.load(tmp_path, "mirror_n2")


def test_dummies_and_split_nets_are_read(tmp_path):
    roles, nets, dummies = matched.read_devices(per_finger("standin_mirror_n2.spice", tmp_path), "mirror_n2")
    print({role: [instance.name for instance in instances] for role, instances in roles.items()})
    assert [len(roles[role]) for role in ("ref", "out1", "out2")] == [4, 8, 8]
    assert not dummies
    assert matched.node(nets, "in", "mirror_n2") == "in"
    assert matched.node(nets - {"in"}, "in", "mirror_n2") == "in__f0"
    with pytest.raises(SpiceError, match="mirror_n2: the netlist has no net nin"):
        matched.node(nets, "nin", "mirror_n2")


def test_garbled_ngspice_value_is_refused(tmp_path, monkeypatch):
    printed = ["ratio_xvin_out1 = 2.0", "ratio_xvin_out2 = #garbled"]
    monkeypatch.setattr(matched, "run_ngspice", lambda *args, **kwargs: "\n".join(printed) + "\n")
    roles, nets, _ = matched.read_devices(CASES / "standin_mirror_n2.spice", "mirror_n2")
    with pytest.raises(SpiceError, match=r"mirror_n2 at tt, out2 over in, outputs at v\(in\): "
                                         r"ratio_xvin_out2 = '#garbled' is not a number"):
        matched.mirror_ratio("mirror_n2", CASES / "standin_mirror_n2.spice", roles, nets, TT, tmp_path)
    printed[1] = "ratio_xvin_out2 = nan"
    with pytest.raises(SpiceError, match="ratio_xvin_out2 = 'nan' is not a number"):
        matched.mirror_ratio("mirror_n2", CASES / "standin_mirror_n2.spice", roles, nets, TT, tmp_path)


# Sign of the offset
def test_offset_sign_follows_the_wider_side(tmp_path):
    offsets = {}
    for case in ("standin_ccpair_wide_a.spice", "standin_ccpair_wide_b.spice"):
        roles, _, _ = matched.read_devices(CASES / case, "ccpair_p160")
        figures = matched.pair_offset("ccpair_p160", CASES / case, roles, TT, tmp_path / case)
        offsets[case] = figures["vos"]
        print(f"{case}: Vos {1e3 * figures['vos']:+.4f} mV, gm {figures['gm M_a']:.4g} S and {figures['gm M_b']:.4g} S")

    # A wider M_a carries more current, so ga must rise to bring |Ia| down to |Ib|
    assert offsets["standin_ccpair_wide_a.spice"] > 0.2e-3
    assert offsets["standin_ccpair_wide_b.spice"] < -0.2e-3
    assert offsets["standin_ccpair_wide_a.spice"] == pytest.approx(-offsets["standin_ccpair_wide_b.spice"], rel=0.05)


def test_schematic_pair_mismatch_is_one_draw_a_line(tmp_path):
    roles, _, _ = matched.read_devices(CASES / "standin_ccpair_p160.spice", "ccpair_p160")
    bias = matched.pair_offset("ccpair_p160", CASES / "standin_ccpair_p160.spice", roles, TT, tmp_path / "tt")
    offsets = matched.pair_mismatch("ccpair_p160", CASES / "standin_ccpair_p160.spice", TT, bias["vbias"],
                                    matched.SAMPLES, tmp_path / "mismatch")
    sigmas = matched.device_sigmas(roles, matched.kit_laws([matched.PFET]), roles)
    mean, sigma = matched.spread(offsets, "ccpair_p160")
    hand = matched.hand_offset_sigma(sigmas["M_a"], sigmas["M_b"])
    print(f"schematic ccpair_p160: Vos mean {1e3 * mean:+.3f} mV, sigma {1e3 * sigma:.3f} mV, "
          f"formula {1e3 * hand:.3f} mV")
    assert sigma == pytest.approx(hand, rel=0.35)


# Command
def test_command_writes_the_report(tmp_path):
    folder = stand_in(tmp_path, "standin_mirror_n2.spice", "mirror_n2")
    stand_in(tmp_path, "standin_ccpair_p160.spice", "ccpair_p160")
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "salve.characterize.matched", "--cells", "mirror_n2", "ccpair_p160",
                           "--corners", "tt", "--netlist-dir", str(folder), "--out", str(out), "--commit", "abc1234"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    report = (out / "matched.md").read_text()
    assert report == done.stdout
    assert "at commit abc1234" in report and "--corners tt" in report
    assert re.search(r"\| mirror_n2 \| tt \| 2\.0000 \| 2\.0000 \| 2\.0\d+ \| 2\.0\d+ \| 2 \|", report)
    assert "s of CPU" in done.stderr
    with open(out / "matched.csv", newline="") as handle:
        rows = {(row["cell"], row["corner"], row["figure"]): row for row in csv.DictReader(handle)}
    assert float(rows[("mirror_n2", "tt_mm", "mismatch_sigma_out1")]["formula"]) > 0
    assert float(rows[("ccpair_p160", "tt_mm", "vos_sigma")]["formula"]) > 0


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "salve.characterize.matched", "--cells", "mirror_pcas",
                           "--corners", "tt", "--netlist-dir", str(tmp_path / "none"), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "mirror_pcas" in done.stderr and "no netlist" in done.stderr
    assert not (tmp_path / "out" / "matched.md").exists()


# Extracted cells
@pytest.fixture(scope="module")
def netlists(extracted):
    return extracted("mirror_n2", "mirror_nb", "mirror_ns", "mirror_pcas", "ccpair_p160")


@pytest.mark.parametrize("cell", ["mirror_n2", "mirror_nb", "mirror_ns", "mirror_pcas"])
def test_extracted_mirror_ratio_at_tt(tmp_path, netlists, cell):
    path, roles, nets = matched.load(netlists, cell)
    figures = matched.mirror_ratio(cell, path, roles, nets, TT, tmp_path)
    ratio = matched.MIRRORS[cell].ratio
    print(f"{cell} at tt: out1 {figures['out1_vin']:.4f}, out2 {figures['out2_vin']:.4f} with the outputs at v(in), "
          f"least margin {figures['margin_vin']}")
    for port in matched.OUTPUTS:
        assert figures[f"{port}_vin"] == pytest.approx(ratio, rel=matched.RATIO_LIMIT)


@pytest.fixture(scope="module")
def pair_at_tt(netlists, tmp_path_factory):
    path, roles, _ = matched.load(netlists, "ccpair_p160")
    figures = matched.pair_offset("ccpair_p160", path, roles, TT, tmp_path_factory.mktemp("pair") / "tt")
    sigmas = matched.device_sigmas(roles, matched.kit_laws([matched.PFET]), roles)
    print(f"ccpair_p160 at tt: gates at {figures['vbias']:.4f} V, Vos {1e6 * figures['vos']:+.3f} uV, "
          f"{1e3 * figures['current']:.4f} mA a side")
    return path, figures, matched.hand_offset_sigma(sigmas["M_a"], sigmas["M_b"])


def test_extracted_pair_offset_is_small(pair_at_tt):
    _, figures, hand = pair_at_tt

    # Take the wiring's offset as small when it is below a tenth of the random one
    assert abs(figures["vos"]) < 0.1 * hand
    assert figures["current"] == pytest.approx(matched.PAIR_CURRENT, rel=0.002)


def test_extracted_pair_mismatch(tmp_path, pair_at_tt):
    path, figures, hand = pair_at_tt
    offsets = matched.pair_mismatch("ccpair_p160", path, TT, figures["vbias"], EXTRACTED_SAMPLES, tmp_path)
    mean, sigma = matched.spread(offsets, "ccpair_p160")
    print(f"ccpair_p160 over {len(offsets)} samples: Vos mean {1e3 * mean:+.4f} mV, sigma {1e3 * sigma:.4f} mV, "
          f"formula {1e3 * hand:.4f} mV")
    assert sigma == pytest.approx(hand, rel=0.35)
    assert abs(mean) < 3 * hand / math.sqrt(len(offsets))
