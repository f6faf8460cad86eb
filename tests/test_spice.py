"""Shared ngspice runner tests"""

from pathlib import Path

import pytest

from salve import spice
from salve.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = (CASES / "switch_tgate_n5_tt.out").read_text()
LABELS = {"i_low": "Ron at 0.5 V", "i_mid": "Ron at vdd/2", "tau_rc": "Ron at 0.5 V from the RC time constant"}


def test_parser_reads_a_real_log():
    values = spice.read_values(LOG, LABELS, "tgate_n5 at tt")
    print(f"parsed {values}")
    assert values["i_low"] == pytest.approx(3.729419e-05)
    assert values["tau_rc"] == pytest.approx(2.676279e-10)


@pytest.mark.parametrize("printed", ["3.72#9419e-05", "nan", "failed", "", "3.7e-05x"])
def test_parser_refuses_a_garbled_value(printed):
    text = LOG.replace("i_low = 3.729419e-05", f"i_low = {printed}")
    assert text != LOG
    with pytest.raises(SpiceError, match="tgate_n5 at tt, Ron at 0.5 V: .*not a number"):
        spice.read_values(text, LABELS, "tgate_n5 at tt")


def test_parser_refuses_a_cut_log():
    text = LOG[: LOG.index("i_low")] + "\x00\x1b[?\x7f garbage"
    with pytest.raises(SpiceError, match="tgate_n5 at tt, Ron at 0.5 V: ngspice printed no value for i_low"):
        spice.read_values(text, LABELS, "tgate_n5 at tt")


def test_parser_refuses_a_missing_measurement():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("tau_rc"))
    with pytest.raises(SpiceError, match="from the RC time constant: ngspice printed no value for tau_rc"):
        spice.read_values(text, LABELS, "tgate_n5 at tt")


@pytest.mark.parametrize("deck", [
    "* unknown subcircuit\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n",
    "* measure that never triggers\nv1 a 0 pulse(0 1 1n 1n 1n 1n 10n)\nr1 a 0 1k\n"
    ".meas tran late when v(a)=2 rise=1\n.control\ntran 0.1n 5n\nquit\n.endc\n.end\n",
    "* probe of a missing net\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
    "wrdata edges.txt v(a) v(x1.gp)\nquit\n.endc\n.end\n",
], ids=["unknown_subckt", "failed_measure", "missing_net"])
def test_ngspice_error_is_refused(tmp_path, deck):
    with pytest.raises(SpiceError, match="tgate_n5 at tt, every figure: ngspice failed") as caught:
        spice.run_ngspice(tmp_path / "run", deck, "tgate_n5 at tt")
    print(caught.value)


def test_card_words_keep_an_expression_whole():
    card = ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W = 4 nf=1 ad='int((2+1)/2) * W * 0.29 / 2' "
            "nrd={0.29 / W} mult=2 m=2")
    words = spice.card_words(card)
    print(words)
    assert words == ["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "L=0.5", "W=4", "nf=1",
                     "ad='int((2+1)/2) * W * 0.29 / 2'", "nrd={0.29 / W}", "mult=2", "m=2"]


def test_card_words_leave_an_open_quote_in_pieces():
    words = spice.card_words("XM1 d g s b sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2) * W")
    print(words)
    assert words[-3:] == ["ad='int((nf+1)/2)", "*", "W"]


def test_subcircuits_join_a_continued_card():
    text = (".subckt cell d g\nXM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=4 ad='int((2+1)/2) * W * 0.29 / 2'\n"
            "+ ps='2 * int((2+2)/2) * (W + 0.29) / 2' mult=2 m=2\n.ends\n")
    cards = spice.subcircuits(text)["cell"][0][1]
    assert cards == [["xm1", "d", "g", "0", "0", "sky130_fd_pr__nfet_01v8", "w=4", "ad='int((2+1)/2) * w * 0.29 / 2'",
                      "ps='2 * int((2+2)/2) * (w + 0.29) / 2'", "mult=2", "m=2"]]
