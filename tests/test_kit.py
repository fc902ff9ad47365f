import pytest

from levrik.kit import (KitError, card_tc, evaluate, file_parameters, high_po_card_tc, read_card, section,
                        section_parameter, xhigh_po_card_tc)
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "resistor_tc"
CARD = ".model resbody r tc1 = {-1.47e-3-5e-7*rs} tc2 = 2.7e-6 tnom = 25\n"


def test_card_read():
    card = read_card((CASES / "cards.spice").read_text(), "resbody")
    assert evaluate(card["tc1"], {"rs": 2000.0}) == pytest.approx(-2.47e-3)
    assert (card["tc2"], card["tnom"]) == ("2.7e-6", "25")


@pytest.mark.parametrize("text, message", [
    ("", r"expected one '\.model resbody r' line, found 0"),
    (".model reshead r tc1 = 1 tc2 = 2 tnom = 3\n", r"found 0"),
    (CARD + CARD, r"found 2"),
    (".model resbody r tc1 = -1e-3 tnom = 25\n", r"has no tc2"),
    (".model resbody r tc1 {-1e-3} tc2 = 2.7e-6 tnom = 25\n", r"has no tc1"),
], ids=["empty", "other model", "twice", "no tc2", "garbled tc1"])
def test_card_refused(text, message):
    with pytest.raises(KitError, match=message):
        read_card(text, "resbody")


@pytest.mark.parametrize("expression, message", [
    ("{-1.47e-3-5e-7*}", r"can't read"),
    ("{-1.47e-3-5e-7*rs}", r"rs in .* is not defined"),
    ("{exp(1)}", r"can't evaluate"),
], ids=["garbled", "undefined", "function"])
def test_expression_refused(expression, message):
    with pytest.raises(KitError, match=message):
        evaluate(expression, {})


def test_section_parameter():
    assert section_parameter(CASES / "all.lib", "tt", "rs") == pytest.approx(2300.0)
    with pytest.raises(KitError, match="no .param rs in section hh"):
        section_parameter(CASES / "all.lib", "hh", "rs")
    with pytest.raises(KitError, match="no section ff"):
        section_parameter(CASES / "all.lib", "ff", "rs")


def test_section_names_its_includes_beside_the_library():
    assert section(CASES / "all.lib", "tt") == [".param switch=0", ".param corner_factor=1",
                                                 f".include {CASES / 'res.spice'}"]
    assert section(CASES / "all.lib", "hh") == [".param corner_factor=2"]
    with pytest.raises(KitError, match="no section ff"):
        section(CASES / "all.lib", "ff")


def test_kit_card_at_typical():
    # The sheet resistance of 2000 ohm/sq at tt gives TC1 = -1.47e-3 - 5e-7 * 2000 by hand
    tc1, tc2, tnom = xhigh_po_card_tc("tt")
    assert (tc1, tc2, tnom) == (pytest.approx(-2.47e-3), pytest.approx(2.7e-6), 25)


@pytest.mark.parametrize("reader", [lambda: xhigh_po_card_tc("tt"), high_po_card_tc], ids=["xhigh_po", "high_po"])
def test_kit_needs_pdk_root(monkeypatch, reader):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        reader()


# res_high_po's body card
HIGH_PO = (CASES / "high_po.spice").read_text()


def test_file_parameters_skip_subcircuits():
    expressions = file_parameters(HIGH_PO)
    assert expressions == {"tc1pobody": "0.6e-3", "tc2pobody": "{1.5e-6}", "poly_dw": "-0.056u", "li_dw": "0.017u"}


def test_high_po_card_read():
    assert card_tc(HIGH_PO, "rbody_model") == (pytest.approx(0.6e-3), pytest.approx(1.5e-6), 30)


@pytest.mark.parametrize("text, message", [
    ((CASES / "high_po_local_param.spice").read_text(), r"tc2pobody in '\{tc2pobody\}' is not defined"),
    ((CASES / "high_po_garbled_param.spice").read_text(), r"can't read '\.param\s+tc2pobody \{1\.5e-6\}'"),
    (HIGH_PO + ".param tc1pobody = 0.5e-3\n", r"\.param tc1pobody is set twice"),
    (HIGH_PO.replace(".model rbody_model r", ".model rbody r"), r"found 0"),
    (HIGH_PO + ".model rbody_model r tc1 = 1 tc2 = 2 tnom = 3\n", r"found 2"),
], ids=["parameter in subcircuit", "garbled parameter", "parameter twice", "no card", "card twice"])
def test_high_po_card_refused(text, message):
    with pytest.raises(KitError, match=message):
        card_tc(text, "rbody_model")


def test_high_po_kit_card():
    assert high_po_card_tc() == (pytest.approx(0.514e-3), pytest.approx(0.122e-5), 30)
