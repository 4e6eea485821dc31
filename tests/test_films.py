# Film table tests

import math
import re

import pytest

from toric import cli, kit
from toric.films import catalog
from toric.films.measure import Job, measure
from toric.films.table import (CAPACITANCE_FLOOR_F, DATA, ExtrapolationError, TableError, error_pct, film_strip,
                               load_tables, read_table, table_path, worst)
from toric.kit import ROOT
from toric.spice import runner
from toric.spice.header import write_header

# Figures of "Resistors, Capacitors and Varactors on a Chip", section "Sheet Resistance and Squares"
DOCUMENT_TEN_SQUARES_OHM = 3628.0
DOCUMENT_TWENTY_SQUARES_OHM = 6876.0
DOCUMENT_SHEET_OHM = 324.8
DOCUMENT_ENDS_OHM = 380.0

# Films whose model has no end resistance, and films with stray capacitance
FILMS_WITHOUT_ENDS = ("res_generic_po", "rnwell", "res_generic_l1", "res_generic_m1")
FILMS_WITH_STRAY = ("res_high_po", "res_xhigh_po")

# Element lines of each film, written here apart from the catalog
ELEMENTS = {
    "res_high_po": "x{key} {key}a {key}b 0 sky130_fd_pr__res_high_po w={width} l={length}",
    "res_generic_po": "x{key} {key}a {key}b sky130_fd_pr__res_generic_po w={width} l={length}",
    "res_xhigh_po": "x{key} {key}a {key}b 0 sky130_fd_pr__res_xhigh_po w={width} l={length}",
    "rnwell": "r{key} {key}a {key}b rnwell w={width} l={length}",
    "res_generic_l1": "r{key} {key}a {key}b sky130_fd_pr__res_generic_l1 w={width} l={length}",
    "res_generic_m1": "r{key} {key}a {key}b sky130_fd_pr__res_generic_m1 w={width} l={length}",
}
THIRD_SQUARES = 30
THIRD_TEMPERATURES = (-40.0, 61.5)
THIRD_LIMIT_PCT = 0.1

# Temperature coefficients of the rnwell card in the kit
RNWELL_TC1 = 1.483e-3
RNWELL_TC2 = 7.824e-6


# Documented p+ poly figures

@pytest.mark.ngspice
def test_documented_p_poly_figures(tmp_path):
    # Measure fresh 1 um strips
    job = Job("tt", "film", "res_high_po", 1.0)
    table = measure(job, [27.0], tmp_path / "run", tmp_path / "build")
    row = table.at(27.0)
    sheet, ends = row["rs_ohm_per_sq"], row["rend_ohm"]
    ten = sheet * 10 + ends
    twenty = sheet * 20 + ends

    # Print the exact figures
    print(f"\nR at 10 squares {ten!r} ohm (document {DOCUMENT_TEN_SQUARES_OHM:g})")
    print(f"R at 20 squares {twenty!r} ohm (document {DOCUMENT_TWENTY_SQUARES_OHM:g})")
    print(f"Rs {sheet!r} ohm per square (document {DOCUMENT_SHEET_OHM:g})")
    print(f"Rend {ends!r} ohm (document {DOCUMENT_ENDS_OHM:g})")

    # Compare with the document
    assert abs(ten / DOCUMENT_TEN_SQUARES_OHM - 1) < 1e-3
    assert abs(twenty / DOCUMENT_TWENTY_SQUARES_OHM - 1) < 1e-3
    assert abs(sheet - DOCUMENT_SHEET_OHM) < 0.5
    assert abs(ends - DOCUMENT_ENDS_OHM) < 5.0


# A third strip length against its direct run

@pytest.fixture(scope="module")
def thirty_squares(tmp_path_factory):
    """Resistance and capacitance of a 30-square strip of every film and width, by one hand-written deck."""
    folder = tmp_path_factory.mktemp("thirty")
    header = write_header("tt", folder / "headers")

    # Write the strips by hand
    lines = ["* thirty squares of every film", f".include {header}"]
    strips = []
    for film in catalog.FILMS:
        for width in film.widths:
            key = f"s{len(strips)}"
            strips.append((film.name, width, key))
            lines += [f"v{key}a {key}a 0 dc 1 ac 1", f"v{key}b {key}b 0 dc 0 ac 1",
                      ELEMENTS[film.name].format(key=key, width=f"{width:g}", length=f"{THIRD_SQUARES * width:g}")]

    # Add op and AC at each temperature
    lines += [".control", "set num_threads=1", "set numdgt=11"]
    expect, asked = [], []
    for index, temperature in enumerate(THIRD_TEMPERATURES):
        lines += [f"set temp = {temperature:g}", "op"]
        asked.append(temperature)
        for _, _, key in strips:
            lines += [f"let r_{key}_{index} = -1/i(v{key}a)", f"print r_{key}_{index}"]
            expect.append(f"r_{key}_{index}")
        lines += [f"set temp = {temperature:g}", "ac lin 1 1e6 1e6"]
        asked.append(temperature)
        for _, _, key in strips:
            lines += [f"let c_{key}_{index} = -imag(i(v{key}a)+i(v{key}b))/(2*pi*1e6)", f"print c_{key}_{index}"]
            expect.append(f"c_{key}_{index}")
    lines += [".endc", ".end"]

    # Run the deck once
    values = runner.run("\n".join(lines) + "\n", expect, asked, folder / "run", build=folder / "build")
    results = {}
    for name, width, key in strips:
        for index, temperature in enumerate(THIRD_TEMPERATURES):
            results[(name, width, temperature)] = (values[f"r_{key}_{index}"], values[f"c_{key}_{index}"] + 0.0)
    return results


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [film.name for film in catalog.FILMS])
def test_third_strip_length_is_predicted(thirty_squares, name):
    film = catalog.film(name)
    errors = []
    for width in film.widths:
        table = read_table(table_path("tt", "film", name, width))
        for temperature in THIRD_TEMPERATURES:
            # Predict from the table
            predicted_resistance, predicted_capacitance = film_strip(table.at(temperature), THIRD_SQUARES, width)
            resistance, capacitance = thirty_squares[(name, width, temperature)]

            # Judge resistance and capacitance
            resistance_error = error_pct(predicted_resistance, resistance)
            capacitance_error = error_pct(predicted_capacitance, capacitance, CAPACITANCE_FLOOR_F)
            print(f"\n{name} w {width:g} at {temperature:g} C: R {predicted_resistance:.6f} against "
                  f"{resistance:.6f} ohm, {resistance_error:.6f} %; C {predicted_capacitance:.6e} against "
                  f"{capacitance:.6e} F, {capacitance_error:.6f} %", end="")
            errors += [(resistance_error, f"R w {width:g} at {temperature:g} C"),
                       (capacitance_error, f"C w {width:g} at {temperature:g} C")]
    figure, where = worst(errors)
    print(f"\n{name}: worst {figure:.6f} % ({where})")
    assert figure < THIRD_LIMIT_PCT, where


# Terms that a model lacks (review finding R7)

def test_missing_terms_are_zero():
    smallest_kept, largest_dropped = math.inf, 0.0
    for film in catalog.FILMS:
        for width in film.widths:
            table = read_table(table_path("tt", "film", film.name, width))
            for index, temperature in enumerate(table.temps):
                sheet = table.values["rs_ohm_per_sq"][index]
                ends = table.values["rend_ohm"][index]
                stray = (table.values["cstray_f_per_um"][index], table.values["cstray_end_f"][index])
                share = abs(ends) / (sheet * 10 + ends)
                where = f"{film.name} w {width:g} at {temperature:g} C"

                # Check ends and stray C of each kind
                if film.name in FILMS_WITHOUT_ENDS:
                    largest_dropped = max(largest_dropped, share)
                    assert share <= 1e-6, where
                else:
                    smallest_kept = min(smallest_kept, share)
                    assert share > 1e-6, where
                if film.name in FILMS_WITH_STRAY:
                    assert stray[0] > CAPACITANCE_FLOOR_F and stray[1] > CAPACITANCE_FLOOR_F, where
                else:
                    assert stray == (0.0, 0.0), where
    print(f"\nlargest |Rend| / R10 of films without ends {largest_dropped:.3e}; "
          f"smallest of res_high_po and res_xhigh_po {smallest_kept:.3e}")


# Interpolation of a hand-made table

HAND_TABLE = """\
# Toric film table, written by hand for a test
# table: film
# process: tt
# device: sky130_fd_pr__res_high_po
# width_um: 1
# generated_by: tests/test_films.py
# name: hand
temp_c,rs_ohm_per_sq,rend_ohm,cstray_f_per_um,cstray_end_f
-10,100,50,1.0e-16,3.0e-16
0,110,47,1.2e-16,2.5e-16
25,135,41,1.5e-16,2.0e-16
70,180,32,2.4e-16,1.1e-16
"""


def test_interpolation_by_hand(tmp_path):
    path = tmp_path / "hand_w1.00.csv"
    path.write_text(HAND_TABLE)
    table = read_table(path)

    # Compare with hand computations
    cases = {
        -4.0: (106.0, 48.2, 1.12e-16, 2.7e-16),      # first interval, share 0.6
        12.0: (122.0, 44.12, 1.344e-16, 2.26e-16),   # middle interval, share 0.48
        61.0: (171.0, 33.8, 2.22e-16, 1.28e-16),     # last interval, share 0.8
    }
    for temperature, expected in cases.items():
        row = table.at(temperature)
        got = (row["rs_ohm_per_sq"], row["rend_ohm"], row["cstray_f_per_um"], row["cstray_end_f"])
        print(f"\nat {temperature:g} C: {got} against {expected}", end="")
        assert got == pytest.approx(expected, rel=1e-12)

    # Check grid points exactly
    for temperature, expected in ((25.0, (135.0, 41.0, 1.5e-16, 2.0e-16)), (-10.0, (100.0, 50.0, 1.0e-16, 3.0e-16)),
                                  (70.0, (180.0, 32.0, 2.4e-16, 1.1e-16))):
        row = table.at(temperature)
        assert (row["rs_ohm_per_sq"], row["rend_ohm"], row["cstray_f_per_um"], row["cstray_end_f"]) == expected

    # Refuse temperatures off the table
    for temperature in (-55.0, 150.0, -10.001, 70.001):
        with pytest.raises(ExtrapolationError):
            table.at(temperature)
    with pytest.raises(TableError, match="not a number"):
        table.at(float("nan"))
    print("\n-55, 150, -10.001 and 70.001 C raise ExtrapolationError; NaN raises TableError")


# Extrapolation by the command line

def parse_values(stdout):
    """Printed rows of toric films --temp, keyed by (width, temperature)."""
    rows = {}
    for line in stdout.splitlines():
        match = re.match(r"^tt rnwell w=(\S+)\s+(\S+) C\s+(.*?)\s+\(([^)]*)\)$", line)
        if match:
            width, temperature, cells, source = match.groups()
            values = {name: float(value) for name, value in re.findall(r"(\w+) (\S+)", cells)}
            rows[(float(width), float(temperature))] = (values, source)
    return rows


@pytest.mark.ngspice
def test_extrapolation_is_marked(tmp_path, capsys, monkeypatch):
    # Check the kit's rnwell coefficients
    models = (kit.combined_dir() / "continuous" / "models_resistors.spice").read_text()
    assert re.search(r"tc1rsnw\s*=\s*1\.483e-3\b", models) and re.search(r"tc2rsnw\s*=\s*7\.824e-6\b", models)

    # Run the command from the project root
    monkeypatch.chdir(ROOT)
    status = cli.main(["films", "--temp", "-55", "61.5", "150", "--process", "tt", "--only", "rnwell",
                       "--build", str(tmp_path / "build"), "--quiet"])
    output = capsys.readouterr()
    print(output.out)
    assert status == 0, output.err
    rows = parse_values(output.out)
    assert len(rows) == 6

    for width in catalog.film("rnwell").widths:
        table = read_table(table_path("tt", "film", "rnwell", width))
        sheet_27 = table.at(27.0)["rs_ohm_per_sq"]

        # Check the interpolated row
        values, source = rows[(width, 61.5)]
        assert source == "interpolated table"
        assert values["rs_ohm_per_sq"] == pytest.approx(table.at(61.5)["rs_ohm_per_sq"], rel=1e-6)

        for temperature, end_row in ((-55.0, 0), (150.0, -1)):
            values, source = rows[(width, temperature)]
            sheet = values["rs_ohm_per_sq"]
            end_sheet = table.values["rs_ohm_per_sq"][end_row]

            # Compute drift about 27 C, as ngspice ignores the card's tref = 30
            delta = temperature - 27.0
            hand = sheet_27 * (1 + RNWELL_TC1 * delta + RNWELL_TC2 * delta ** 2)
            print(f"w {width:g} at {temperature:g} C: Rs {sheet:.6e} direct, {hand:.6e} by hand, "
                  f"{end_sheet:.6e} at the table's end ({source})")

            # Check the mark and the values
            assert "EXTRAPOLATION" in source
            assert sheet == pytest.approx(hand, rel=2e-6)
            assert abs(sheet / end_sheet - 1) > 1e-3
            assert abs(values["rend_ohm"]) <= 1e-6 * sheet * 10
            assert values["cstray_f_per_um"] == 0.0 and values["cstray_end_f"] == 0.0


# The error figure

def test_error_figure():
    # Check a case either side of 0.5 %
    above, below = error_pct(100.51, 100.0), error_pct(100.49, 100.0)
    print(f"\n100.51 against 100: {above!r} %; 100.49 against 100: {below!r} %")
    assert above == pytest.approx(0.51, rel=1e-9) and above > 0.5
    assert below == pytest.approx(0.49, rel=1e-9) and below < 0.5
    assert error_pct(99.49, 100.0) == pytest.approx(0.51, rel=1e-9)

    # Pick the worst in either order
    errors = [(0.2, "small"), (0.7, "large"), (0.69, "middle")]
    assert worst(errors) == (0.7, "large")
    assert worst(reversed(errors)) == (0.7, "large")
    with pytest.raises(TableError):
        worst([])

    # Judge zero capacitance with the floor
    for simulated in (0.0, -0.0):
        figure = error_pct(0.0, simulated, CAPACITANCE_FLOOR_F)
        assert figure == 0.0 and not math.isnan(figure)
    large = error_pct(1e-16, 0.0, CAPACITANCE_FLOOR_F)
    print(f"table C 1e-16 against 0: {large!r} %")
    assert large == pytest.approx(1e-16 / CAPACITANCE_FLOOR_F * 100) and large > 0.5

    # Refuse zero resistance and non-numbers
    for table_value, simulated in ((100.0, 0.0), (0.0, 0.0), (math.nan, 100.0), (100.0, math.nan),
                                   (math.inf, 100.0), (None, 100.0)):
        with pytest.raises(TableError):
            error_pct(table_value, simulated)


# Missing or garbled tables

GOOD_TABLE = HAND_TABLE


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# generated_by: tests/test_films.py\n", ""), "header lacks generated_by"),
    (lambda text: text.replace("# table: film\n", ""), "header lacks table"),
    (lambda text: text.replace("rs_ohm_per_sq,rend_ohm", "rend_ohm,rs_ohm_per_sq"), "heading"),
    (lambda text: text.replace("0,110,47", "0,11O,47"), "unparsed"),
    (lambda text: text.replace("0,110,47", "0,nan,47"), "not finite"),
    (lambda text: text.replace("0,110,47", "0,inf,47"), "not finite"),
    (lambda text: text.replace("\n0,110,", "\n30,110,"), "not strictly increasing"),
    (lambda text: text.replace("\n0,110,", "\n25,110,"), "not strictly increasing"),
    (lambda text: text.replace("0,110,47,1.2e-16,2.5e-16", "0,110,47,1.2e-16"), "values where the heading has"),
    (lambda text: text.split("0,110")[0], "1 rows"),
], ids=["no generated_by", "no table", "wrong heading", "unparsed number", "nan", "inf",
        "unsorted", "repeated temperature", "too few values", "single row"])
def test_garbled_table_fails(tmp_path, change, message):
    # Read the good table first
    path = tmp_path / "table.csv"
    path.write_text(GOOD_TABLE)
    assert read_table(path).temps == [-10.0, 0.0, 25.0, 70.0]

    # Garble it
    path.write_text(change(GOOD_TABLE))
    with pytest.raises(TableError, match=message) as failure:
        read_table(path)
    print(f"\n{failure.value}")


def test_missing_tables_fail(tmp_path):
    # Read a missing file
    with pytest.raises(TableError, match="missing") as failure:
        read_table(tmp_path / "tt" / "rnwell_w1.00.csv")
    print(f"\n{failure.value}")

    # Load an empty folder
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="missing") as failure:
        load_tables("tt", tmp_path)
    print(failure.value)


# Refused arguments of the command line

@pytest.mark.parametrize("arguments, message", [
    (["--process", "nokit"], "unknown process 'nokit'"),
    (["--process", "tt", "--only", "nosuchfilm"], "nosuchfilm"),
], ids=["nokit", "nosuchfilm"])
def test_refused_arguments_fail(tmp_path, capsys, arguments, message):
    # Run the refused command
    status = cli.main(["films", *arguments, "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"),
                       "--quiet"])
    output = capsys.readouterr()
    print(f"\nexit status {status}, stderr {output.err.strip()!r}")

    # Check status, message and files
    assert status == 1
    assert output.err.startswith("toric: error: ") and message in output.err
    assert output.out == ""
    assert not (tmp_path / "out").exists()


# A rerun equals the committed tables

@pytest.mark.ngspice
def test_rerun_equals_committed_tables(tmp_path, capsys):
    # Rebuild the rnwell tables
    out = tmp_path / "out"
    status = cli.main(["films", "--process", "tt", "--only", "rnwell", "--out", str(out),
                       "--build", str(tmp_path / "build"), "--quiet"])
    print(capsys.readouterr().out)
    assert status == 0

    # Compare byte for byte
    committed = sorted(path.name for path in (DATA / "tt").glob("rnwell_w*.csv"))
    rebuilt = sorted(path.name for path in (out / "tt").glob("rnwell_w*.csv"))
    assert committed == rebuilt == ["rnwell_w1.00.csv", "rnwell_w2.00.csv"]
    for name in committed:
        text = (out / "tt" / name).read_bytes()
        print(f"{name}: {len(text)} bytes, equal {text == (DATA / 'tt' / name).read_bytes()}")
        assert text == (DATA / "tt" / name).read_bytes()
