# Film report and model card tests

import pytest

from toric.films.card import CardError, drift_pct, resistor_card
from toric.films.table import DATA, TableError, film_strip, read_table, table_path
from toric.report import films as report

XHIGH = "sky130_fd_pr__res_xhigh_po"

# ngspice's readings of an rnwell strip w=2 l=20 (10 squares), quoted to 0.1 ohm
NWELL_OHM = {27.0: 17000.0, -40.0: 15907.9, 125.0: 20748.1}


def model_file(tmp_path, text):
    path = tmp_path / "models.spice"
    path.write_text(text)
    return [path]


def test_rnwell_card():
    card = resistor_card("rnwell")
    print(card)
    assert card.tc1 == pytest.approx(1.483e-3, rel=1e-12)
    assert card.tc2 == pytest.approx(7.824e-6, rel=1e-12)
    assert card.tnom == 27.0 and not card.tnom_given
    assert card.tref == 30.0


def test_xhigh_body_expression():
    body = resistor_card("resbody", subcircuit=XHIGH)
    head = resistor_card("reshead", subcircuit=XHIGH)
    print(body)
    print(head)
    # Evaluate -1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs with the parameter at 2000+1*0.0
    assert body.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000.0, rel=1e-12)
    assert body.tc2 == pytest.approx(2.7e-6, rel=1e-12)
    assert (body.tnom, body.tnom_given, body.tref) == (25.0, True, None)
    assert (head.tc1, head.tc2, head.tnom) == (pytest.approx(-4.3e-4), pytest.approx(-1.3e-5), 25.0)


def test_missing_model_fails():
    for name, subcircuit, message in (("nosuch_model", None, "no model"),
                                      ("resbody", None, "inside subcircuit"),
                                      ("rnwell", XHIGH, "no model"),
                                      ("resbody", "nosuch_subcircuit", "no subcircuit")):
        with pytest.raises(CardError, match=message) as caught:
            resistor_card(name, subcircuit)
        print(caught.value)


def test_unknown_parameter_fails(tmp_path):
    files = model_file(tmp_path, ".param known = 1e-3\n.model rx r tc1 = {known+unknown_name} tc2 = 0\n")
    with pytest.raises(CardError, match="unknown parameter 'unknown_name'") as caught:
        resistor_card("rx", files=files)
    print(caught.value)


@pytest.mark.parametrize("text, message", [
    (".model rx r tc1 = {1e-3*(2\n", "unbalanced braces"),
    (".model rx r tc1 = {1e-3 +* }\n", "unparsed expression"),
    (".model rx r tc1 = {max(1e-3, 2e-3)}\n", "does not evaluate"),
    (".model rx r tc1 = 1e-3 what\n", "unparsed"),
    (".model rx r tc1 = {1/0}\n", "cannot be evaluated"),
    (".model rx r tc1 = 2uF\n", "unparsed expression"),
    (".param a = {b}\n.param b = {a}\n.model rx r tc1 = {a}\n", "depends on itself"),
    (".param p = {2+1} + 3*q\n.model rx r tc1 = {p}\n", "no Monte Carlo switch"),
    (".subckt box a b\n.model rx r tc1 = 1e-3\n", "has no .ends"),
    ("+ tc1 = 1e-3\n", "continuation line"),
    (".model rx c tc1 = 1e-3\n", "not r"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(CardError, match=message) as caught:
        resistor_card("rx", files=model_file(tmp_path, text))
    print(caught.value)


def test_continued_card_and_suffix(tmp_path):
    files = model_file(tmp_path, ".param\n+ base = 2m ; comment\n* note\n.model rx r\n+ tc1 = {base/2} tc2 = '1u*3'\n")
    card = resistor_card("rx", files=files)
    print(card)
    assert (card.tc1, card.tc2) == (pytest.approx(1e-3), pytest.approx(3e-6))


def test_drift_pct_by_hand():
    # Work 1e-3 and 1e-5 about 25 C: 1 + 0.1 + 0.1 at 125 C, 1 + 0.002 + 0.00004 at 27 C
    value = drift_pct(1e-3, 1e-5, 25.0, 125.0)
    print(f"drift {value:.6f} %")
    assert value == pytest.approx((1.2 / 1.00204 - 1) * 100, rel=1e-12)
    assert drift_pct(1e-3, 1e-5, 25.0, 27.0) == 0.0
    with pytest.raises(CardError):
        drift_pct(1e-3, float("nan"), 25.0, 125.0)


def test_nwell_strip_against_card():
    card = resistor_card("rnwell")
    table = read_table(table_path("tt", "film", "rnwell", 2.0))
    squares = 10
    for temperature, reading in NWELL_OHM.items():
        strip = film_strip(table.at(temperature), squares, 2.0)[0]
        # Work the card by hand about 27 C, then with the faults that the check must catch
        offset = temperature - 27.0
        hand = NWELL_OHM[27.0] * (1 + card.tc1 * offset + card.tc2 * offset ** 2)
        doubled = NWELL_OHM[27.0] * (1 + 2 * card.tc1 * offset + card.tc2 * offset ** 2)
        about_tref = NWELL_OHM[27.0] * ((1 + card.tc1 * (temperature - 30) + card.tc2 * (temperature - 30) ** 2)
                                        / (1 + card.tc1 * -3 + card.tc2 * 9))
        print(f"{temperature:g} C: table {strip:.3f}, hand {hand:.3f}, ngspice {reading}, "
              f"2 tc1 {doubled:.3f}, about tref {about_tref:.3f}")
        assert strip == pytest.approx(hand, rel=1e-6)
        assert strip == pytest.approx(reading, abs=0.05)
        if temperature != 27.0:
            assert abs(doubled - strip) > 1000 * 1e-6 * strip
            assert abs(about_tref - strip) > 1000 * 1e-6 * strip


@pytest.mark.ngspice
def test_report_writes_both_files(tmp_path):
    paths = dict(run_dir=tmp_path / "runs", build=tmp_path / "build")
    written, plot = report.write_report(DATA, tmp_path / "films.md", tmp_path / "drift.png", **paths)
    text = written.read_text()
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for entry in report.DOCUMENTED:
        assert f"| {entry.figure} |" in text or f"{entry.figure} and" in text or f"and {entry.figure} |" in text, entry
    for section in (report.SQUARES_SECTION, report.COEFFICIENTS_SECTION, report.CAPACITORS_SECTION):
        assert f"From *{report.SOURCE}*, section" in text and section in text
    statement = [line for line in text.splitlines() if line.startswith("**ngspice 45")]
    print("\n".join(line for line in text.splitlines() if "20-square strip |" in line or line.startswith("| 0.35")))
    print(statement)
    assert statement == ["**ngspice 45 does not apply the temperature coefficient of the body of res_xhigh_po "
                         "(card resbody), and applies that of its heads (card reshead), at both widths.**"]
    assert "-263.05" in text and "extrapolation of the models" in text
    assert text.splitlines()[2].startswith("This report was written by `toric films --report`")

    # Rerun from the cache for the same text
    again, _ = report.write_report(DATA, tmp_path / "again.md", tmp_path / "drift.png", **paths)
    assert again.read_text() == text


def test_undecided_rule_raises():
    implied = {-40.0: -2.6087, 125.0: -17.2245}
    print(report.decide({-40.0: -2.6087, 125.0: -17.2245}, implied, "heads"),
          report.decide({-40.0: 0.0, 125.0: 0.0003}, implied, "body"))
    with pytest.raises(report.ReportError, match="undecided") as caught:
        report.decide({-40.0: -1.3, 125.0: -8.6}, implied, "half")
    print(caught.value)
    with pytest.raises(report.ReportError, match="undecided") as caught:
        report.decide({-40.0: -2.6, 125.0: 0.0}, implied, "mixed")
    print(caught.value)
    with pytest.raises(report.ReportError, match="cannot decide"):
        report.decide({-40.0: 0.0, 125.0: 0.0}, {-40.0: 0.0, 125.0: 1.0}, "zero")


def test_missing_tables_folder_fails(tmp_path):
    for folder, message in ((tmp_path / "nothing", "is missing"), (tmp_path, "no tt tables")):
        with pytest.raises(TableError, match=message) as caught:
            report.write_report(folder, tmp_path / "films.md", tmp_path / "drift.png",
                                run_dir=tmp_path / "runs", build=tmp_path / "build")
        print(caught.value)
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="is missing; run toric films") as caught:
        report.write_report(tmp_path, tmp_path / "films.md", tmp_path / "drift.png",
                            run_dir=tmp_path / "runs", build=tmp_path / "build")
    print(caught.value)
    assert not (tmp_path / "films.md").exists() and not (tmp_path / "drift.png").exists()


def test_agreement_rule():
    cases = [("324.8", 324.827, True), ("-2.727", -2.8515, False), ("9.549", 9.548546, True), ("380", 379.4, False)]
    for figure, value, expected in cases:
        print(figure, value, report.agrees(figure, value))
        assert report.agrees(figure, value) is expected
