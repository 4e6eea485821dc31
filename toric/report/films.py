# Film report

from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from toric.films import catalog
from toric.films.card import drift_pct, resistor_card
from toric.films.measure import Probe, session_deck, strip_probe
from toric.films.table import TableError, film_strip, load_tables, mim_plate
from toric.kit import ROOT
from toric.spice import runner
from toric.spice.header import write_header


class ReportError(TableError):
    pass


# Documented figures, the only numbers typed by hand, each as printed and with its section
SOURCE = "Resistors, Capacitors and Varactors on a Chip"
SQUARES_SECTION = "Sheet Resistance and Squares"
COEFFICIENTS_SECTION = "Temperature and Voltage Coefficients"
CAPACITORS_SECTION = "MIM, MOM and MOS Capacitors"


@dataclass(frozen=True)
class Documented:
    quantity: str        # strip, rs, ends, drift, plate or plate_per_area
    film: str
    figure: str          # as printed, so its last digit sets the agreement rule
    section: str
    width: float = None  # None where the document does not state it
    squares: int = None
    temperature: float = None
    length: float = None


DOCUMENTED = (
    Documented("strip", "res_high_po", "3628", SQUARES_SECTION, width=1.0, squares=10),
    Documented("strip", "res_high_po", "6876", SQUARES_SECTION, width=1.0, squares=20),
    Documented("rs", "res_high_po", "324.8", SQUARES_SECTION, width=1.0),
    Documented("ends", "res_high_po", "380", SQUARES_SECTION, width=1.0),
    Documented("rs", "res_generic_po", "51.1", SQUARES_SECTION),
    Documented("rs", "rnwell", "1700", SQUARES_SECTION),
    Documented("drift", "res_high_po", "-2.7", SQUARES_SECTION, temperature=-40.0),
    Documented("drift", "res_high_po", "5.9", SQUARES_SECTION, temperature=125.0),
    Documented("drift", "res_generic_po", "-5.6", SQUARES_SECTION, temperature=-40.0),
    Documented("drift", "res_generic_po", "9.5", SQUARES_SECTION, temperature=125.0),
    Documented("drift", "rnwell", "-6.4", SQUARES_SECTION, temperature=-40.0),
    Documented("drift", "rnwell", "22.0", SQUARES_SECTION, temperature=125.0),
    Documented("drift", "res_high_po", "-2.727", COEFFICIENTS_SECTION, temperature=-40.0),
    Documented("drift", "res_generic_po", "-5.595", COEFFICIENTS_SECTION, temperature=-40.0),
    Documented("drift", "rnwell", "-6.424", COEFFICIENTS_SECTION, temperature=-40.0),
    Documented("drift", "res_high_po", "5.879", COEFFICIENTS_SECTION, temperature=125.0),
    Documented("drift", "res_generic_po", "9.549", COEFFICIENTS_SECTION, temperature=125.0),
    Documented("drift", "rnwell", "22.05", COEFFICIENTS_SECTION, temperature=125.0),
    Documented("plate", catalog.MIM_DEVICE, "206.0", CAPACITORS_SECTION, width=10.0, length=10.0),
    Documented("plate_per_area", catalog.MIM_DEVICE, "2.06", CAPACITORS_SECTION, width=10.0, length=10.0),
)
DOCUMENTED_NAMES = {"res_high_po": "p+ poly", "res_generic_po": "gate poly", "rnwell": "n-well"}
DOCUMENTED_NOTE = "Each value comes from two lengths, so the ends cancel. Changes are against 27 °C."

# Rule for a model card's coefficient: applied within 10 % of its change, not applied below 10 % of it
APPLIED_SHARE = 0.10

# A strip at 1 mV, where the voltage coefficient of res_xhigh_po has almost no effect
LOW_BIAS_V = 1e-3
RUN_TEMPERATURES = (catalog.GRID_LOW, catalog.REFERENCE, catalog.GRID_HIGH)

# Model cards set beside ngspice's change: (card, subcircuit, film, part)
CARDS = (
    ("rnwell", None, "rnwell", "body"),
    ("sky130_fd_pr__res_generic_l1", None, "res_generic_l1", "body"),
    ("sky130_fd_pr__res_generic_m1", None, "res_generic_m1", "body"),
    ("rbody_model", "sky130_fd_pr__res_high_po", "res_high_po", "body"),
    ("resbody", "sky130_fd_pr__res_xhigh_po", "res_xhigh_po", "body"),
    ("reshead", "sky130_fd_pr__res_xhigh_po", "res_xhigh_po", "heads"),
)
XHIGH = "res_xhigh_po"


# Numbers and words

def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0.0 else text


def decimals(figure):
    return len(figure.split(".", 1)[1]) if "." in figure else 0


def agrees(figure, value):
    """True when value rounds to the documented figure, within half a unit of its last printed digit."""
    half = 0.5 * 10.0 ** -decimals(figure)
    return abs(value - float(figure)) <= half * (1.0 + 1e-9)


def yes(flag):
    return "yes" if flag else "no"


def listed(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def change_pct(value, reference, label):
    if reference == 0.0:
        raise ReportError(f"{label} is 0 at {catalog.REFERENCE:g} C, so its change cannot be given")
    return (value / reference - 1.0) * 100.0


def shown_path(path):
    path = Path(path)
    if path.is_absolute() and path.resolve().is_relative_to(ROOT):
        return str(path.resolve().relative_to(ROOT))
    return str(path)


def row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table_lines(heading, rows):
    return [row(heading), row(["---"] * len(heading))] + [row(cells) for cells in rows]


# Tables

def processes_in(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"tables folder {folder} is missing; run toric films")
    found = [process for process in catalog.PROCESSES if (folder / process).is_dir()]
    if "tt" not in found:
        raise ReportError(f"{folder} holds no tt tables; run toric films --process tt")
    return found


def load_all(folder, processes):
    tables = {}
    for process in processes:
        tables[process] = load_tables(process, folder)
    return tables


def film_widths():
    return [(film, width) for film in catalog.FILMS for width in film.widths]


def rs_change(table, temperature):
    return change_pct(table.at(temperature)["rs_ohm_per_sq"], table.at(catalog.REFERENCE)["rs_ohm_per_sq"],
                      f"Rs of {table.path}")


def strip_change(table, squares, width, temperature):
    resistance = film_strip(table.at(temperature), squares, width)[0]
    reference = film_strip(table.at(catalog.REFERENCE), squares, width)[0]
    return change_pct(resistance, reference, f"the {squares}-square strip of {table.path}")


def nearest_width(film, wanted=1.0):
    return min(film.widths, key=lambda width: (abs(width - wanted), -width))


# Model cards against ngspice

def decide(measured, implied, label):
    """'applied' or 'not applied' by the rule at every temperature; anything else is undecided and fails."""
    verdicts = set()
    for temperature in implied:
        got, card = measured[temperature], implied[temperature]
        if card == 0.0:
            raise ReportError(f"{label}: the card implies no change at {temperature:g} C, so the rule cannot decide")
        if abs(got - card) <= APPLIED_SHARE * abs(card):
            verdicts.add("applied")
        elif abs(got) < APPLIED_SHARE * abs(card):
            verdicts.add("not applied")
        else:
            raise ReportError(f"{label}: undecided at {temperature:g} C, ngspice changes by {got:.4f} % where "
                              f"the card implies {card:.4f} %")
    if len(verdicts) != 1:
        raise ReportError(f"{label}: undecided, the rule gives {listed(sorted(verdicts))} at different temperatures")
    return verdicts.pop()


def xhigh_parts(run_dir, build):
    """Heads and body of res_xhigh_po strips at 1 V and 1 mV, read apart at -40, 27 and 125 C at tt.

    Returns parts[width][bias][squares][name] as a list over the three temperatures, name being
    total, head_plus, body or head_minus.
    """
    film = catalog.film(XHIGH)
    temperatures = list(RUN_TEMPERATURES)
    biases = (catalog.BIAS_V, LOW_BIAS_V)
    probes, names = [], {}
    for width_index, width in enumerate(film.widths):
        for bias_index, bias in enumerate(biases):
            for squares in catalog.SQUARES:
                key = f"x{width_index}b{bias_index}n{squares}"
                strip = strip_probe(key, film, width, squares, bias)
                plus, minus, current = f"{key}a", f"{key}b", f"(-i(v{key}a))"
                # Read each head and the body from the subcircuit's inner nodes
                reads = (("total", strip.lines, strip.resistance),
                         ("head_plus", (), f"(v({plus})-v(x{key}.t1))/{current}"),
                         ("body", (), f"(v(x{key}.t1)-v(x{key}.t2))/{current}"),
                         ("head_minus", (), f"(v(x{key}.t2)-v({minus}))/{current}"))
                for suffix, (name, element_lines, expression) in enumerate(reads):
                    probes.append(Probe(f"{key}p{suffix}", element_lines, expression, None))
                    names[f"{key}p{suffix}"] = (width, bias, squares, name)
    header = write_header("tt", Path(build).resolve() / "headers")
    text, expect, asked = session_deck(f"toric films --report: {XHIGH} heads and body at 1 V and 1 mV",
                                       header, probes, temperatures)
    values = runner.run(text, expect, asked, Path(run_dir) / "xhigh", build=build)
    parts = {}
    for key, (width, bias, squares, name) in names.items():
        series = [values[f"r_{key}_{index}"] for index in range(len(temperatures))]
        parts.setdefault(width, {}).setdefault(bias, {}).setdefault(squares, {})[name] = series
    return parts


def intercept(parts, name, at):
    """The part's resistance extrapolated to zero squares, as Rend is, from the two strips."""
    (short, long) = catalog.SQUARES
    return (long * parts[short][name][at] - short * parts[long][name][at]) / (long - short)


def card_rows(tables, parts):
    """Each card with its implied and measured change at -40 and 125 C, and the rule's verdict."""
    rows = []
    ends = (catalog.GRID_LOW, catalog.GRID_HIGH)
    for name, subcircuit, film_name, part in CARDS:
        card = resistor_card(name, subcircuit)
        film = catalog.film(film_name)
        widths = film.widths if film_name == XHIGH else (nearest_width(film),)
        for width in widths:
            implied = {t: card.drift_pct(t, catalog.REFERENCE) for t in ends}
            if part == "body":
                measured = {t: rs_change(tables[("film", film_name, width)], t) for t in ends}
                source = "Rs in the tt table"
            else:
                heads = parts[width][catalog.BIAS_V][catalog.SQUARES[0]]
                both = [plus + minus for plus, minus in zip(heads["head_plus"], heads["head_minus"])]
                at = RUN_TEMPERATURES.index(catalog.REFERENCE)
                measured = {t: change_pct(both[RUN_TEMPERATURES.index(t)], both[at], "the heads") for t in ends}
                source = "heads in the direct run"
            verdict = decide(measured, implied, f"card {name} of {film_name} at {width:g} um")
            rows.append({"card": card, "film": film_name, "width": width, "part": part, "implied": implied,
                         "measured": measured, "source": source, "verdict": verdict})
    return rows


# Report sections

def summary_section(tables):
    tt = tables["tt"]
    lines = ["## Films, wires and the MIM capacitor at tt", "",
             "Rs and Rend are at 27 °C. Rend holds both ends together. A change is the percent change of Rs, "
             "or of R per µm for a wire, against 27 °C.", ""]
    rows = []
    for film, width in film_widths():
        table = tt[("film", film.name, width)]
        now = table.at(catalog.REFERENCE)
        rows.append([film.name, f"{width:g}", fixed(now["rs_ohm_per_sq"], 3), fixed(now["rend_ohm"], 3),
                     fixed(rs_change(table, catalog.GRID_LOW), 3), fixed(rs_change(table, catalog.GRID_HIGH), 3),
                     fixed(now["cstray_f_per_um"] * 1e18, 2), fixed(now["cstray_end_f"] * 1e18, 2)])
    lines += table_lines(["Film", "Width (µm)", "Rs (Ω per square)", "Rend (Ω)", "Change at -40 °C (%)",
                          "Change at 125 °C (%)", "Stray C (aF per µm)", "Stray C of ends (aF)"], rows)
    bare = [f"{film.name}" for film in catalog.FILMS
            if all(tt[("film", film.name, width)].at(catalog.REFERENCE)["cstray_f_per_um"] == 0.0
                   and tt[("film", film.name, width)].at(catalog.REFERENCE)["cstray_end_f"] == 0.0
                   for width in film.widths)]
    if bare:
        lines += ["", f"The models of {listed(bare)} carry no stray capacitance, so their columns read 0."]
    rows = []
    for wire in catalog.WIRES:
        for width in wire.widths:
            table = tt[("wire", wire.layer, width)]
            now = table.at(catalog.REFERENCE)
            changes = [change_pct(table.at(t)["r_ohm_per_um"], now["r_ohm_per_um"], f"R of {table.path}")
                       for t in (catalog.GRID_LOW, catalog.GRID_HIGH)]
            rows.append([wire.layer, f"{width:g}", fixed(now["r_ohm_per_um"], 4), fixed(now["rend_ohm"], 3),
                         fixed(changes[0], 3), fixed(changes[1], 3), fixed(now["c_f_per_um"] * 1e18, 2),
                         fixed(now["cend_f"] * 1e18, 2)])
    lines += [""] + table_lines(["Wire", "Width (µm)", "R (Ω per µm)", "Rend (Ω)", "Change at -40 °C (%)",
                                 "Change at 125 °C (%)", "C (aF per µm)", "C of ends (aF)"], rows)
    table = tt[("mim", catalog.MIM_DEVICE, None)]
    now = table.at(catalog.REFERENCE)
    rows = []
    for column, label in (("c_f_per_um2", "area term (fF per µm²)"), ("c_f_per_um_edge", "edge term (fF per µm)"),
                          ("c_const_f", "constant (fF)")):
        changes = [change_pct(table.at(t)[column], now[column], f"{column} of {table.path}")
                   for t in (catalog.GRID_LOW, catalog.GRID_HIGH)]
        rows.append([f"{catalog.MIM_DEVICE} {label}", fixed(now[column] * 1e15, 4), fixed(changes[0], 3),
                     fixed(changes[1], 3)])
    lines += ["", "The MIM table gives C = c_f_per_um2·w·l + c_f_per_um_edge·(w + l) + c_const_f.", ""]
    lines += table_lines(["MIM term", "At 27 °C", "Change at -40 °C (%)", "Change at 125 °C (%)"], rows)
    return lines


def corners_section(tables):
    others = [process for process in tables if process != "tt"]
    if not others:
        return []
    lines = [f"## {listed(others)}", "",
             "R is Rs in Ω per square for a film and R in Ω per µm for a wire, at 27 °C.", ""]
    heading = ["Table", "Width (µm)"]
    for process in others:
        heading += [f"R at {process}", f"Rend at {process} (Ω)", f"Change at -40 °C, {process} (%)",
                    f"Change at 125 °C, {process} (%)"]
    rows = []
    entries = [("film", film.name, width) for film, width in film_widths()]
    entries += [("wire", wire.layer, width) for wire in catalog.WIRES for width in wire.widths]
    for kind, name, width in entries:
        cells = [name if kind == "film" else f"{name} wire", f"{width:g}"]
        column = "rs_ohm_per_sq" if kind == "film" else "r_ohm_per_um"
        for process in others:
            table = tables[process][(kind, name, width)]
            now = table.at(catalog.REFERENCE)
            changes = [change_pct(table.at(t)[column], now[column], f"{column} of {table.path}")
                       for t in (catalog.GRID_LOW, catalog.GRID_HIGH)]
            cells += [fixed(now[column], 3 if kind == "film" else 4), fixed(now["rend_ohm"], 3),
                      fixed(changes[0], 3), fixed(changes[1], 3)]
        rows.append(cells)
    lines += table_lines(heading, rows)
    areas = [f"{fixed(tables[process][('mim', catalog.MIM_DEVICE, None)].at(catalog.REFERENCE)['c_f_per_um2'] * 1e15, 4)}"
             f" fF per µm² at {process}" for process in others]
    lines += ["", f"The MIM area term is {listed(areas)}."]
    return lines


def compare_row(label, figure, value):
    digits = decimals(figure) + 2
    return [label, figure, fixed(value, digits), fixed(value - float(figure), digits), yes(agrees(figure, value))]


def documented_section(tt):
    heading = ["Figure", "Documented", "Toric", "Toric minus documented", "Agrees"]
    lines = ["## Documented figures beside Toric's", "",
             f"The documented figures come from *{SOURCE}*, section by section as below. Toric's are at tt. "
             "A Toric figure agrees when it rounds to the documented one, that is when the two differ by at "
             "most half a unit in the last digit that the document prints.", ""]

    # Compare sheet resistance, ends and strips
    lines += [f"From *{SOURCE}*, section {SQUARES_SECTION}, at 27 °C.", ""]
    rows, width_notes = [], []
    for entry in DOCUMENTED:
        if entry.section != SQUARES_SECTION or entry.quantity == "drift":
            continue
        name = DOCUMENTED_NAMES[entry.film]
        film = catalog.film(entry.film)
        widths = [entry.width] if entry.width is not None else list(film.widths)
        for width in widths:
            now = tt[("film", entry.film, width)].at(catalog.REFERENCE)
            if entry.quantity == "strip":
                rows.append(compare_row(f"{name} strip {width:g} µm wide, {entry.squares} squares (Ω)",
                                        entry.figure, film_strip(now, entry.squares, width)[0]))
            elif entry.quantity == "rs":
                rows.append(compare_row(f"{name} Rs at {width:g} µm (Ω per square)", entry.figure,
                                        now["rs_ohm_per_sq"]))
            elif entry.quantity == "ends":
                rows.append(compare_row(f"{name} both ends at {width:g} µm (Ω)", entry.figure, now["rend_ohm"]))
            else:
                raise ReportError(f"unknown documented quantity {entry.quantity!r}")
        if entry.width is None:
            values = {width: tt[("film", entry.film, width)].at(catalog.REFERENCE)["rs_ohm_per_sq"] for width in widths}
            matching = [f"{width:g} µm" for width in widths if agrees(entry.figure, values[width])]
            spread = listed(f"{fixed(values[width], 2)} Ω per square at {width:g} µm" for width in widths)
            verdict = (f"only the value at {listed(matching)} agrees" if 0 < len(matching) < len(widths)
                       else "every width agrees" if matching else "no width agrees")
            width_notes.append(f"The document does not state the width of its {name} figure of {entry.figure} Ω "
                               f"per square. Toric's Rs is {spread}, and {verdict}.")
    for entry in DOCUMENTED:
        if entry.section != SQUARES_SECTION or entry.quantity != "drift":
            continue
        table = tt[("film", entry.film, strip_width())]
        rows.append(compare_row(f"{DOCUMENTED_NAMES[entry.film]} change of Rs at {entry.temperature:g} °C (%)",
                                entry.figure, rs_change(table, entry.temperature)))
    lines += table_lines(heading, rows) + [""] + [" ".join(width_notes)]

    # Compare the changes with Rs and with whole strips
    lines += ["", f"From *{SOURCE}*, sections {SQUARES_SECTION} and {COEFFICIENTS_SECTION}, against 27 °C. "
              f"The strips are {fixed(strip_width(), 2).rstrip('0').rstrip('.')} µm wide, ends included, "
              "as in the strip of the first section.", ""]
    rows, mismatches = [], []
    films = list(dict.fromkeys(entry.film for entry in DOCUMENTED if entry.quantity == "drift"))
    for film_name in films:
        table = tt[("film", film_name, strip_width())]
        for temperature in (catalog.GRID_LOW, catalog.GRID_HIGH):
            figures = [entry.figure for entry in DOCUMENTED if entry.quantity == "drift"
                       and entry.film == film_name and entry.temperature == temperature]
            candidates = {"Rs": rs_change(table, temperature)}
            for squares in catalog.SQUARES:
                candidates[f"{squares}-square strip"] = strip_change(table, squares, strip_width(), temperature)
            matching = [label for label, value in candidates.items() if all(agrees(f, value) for f in figures)]
            rows.append([DOCUMENTED_NAMES[film_name], f"{temperature:g}", " and ".join(figures)]
                        + [fixed(value, 4) for value in candidates.values()] + [listed(matching) or "none"])
            if "Rs" not in matching:
                mismatches.append((film_name, temperature, figures, candidates, matching))
    lines += table_lines(["Film", "At (°C)", "Documented (%)", "Toric Rs (%)"]
                         + [f"Toric {squares}-square strip (%)" for squares in catalog.SQUARES]
                         + ["Toric figures that agree with both"], rows)
    lines += [""] + drift_explanation(mismatches)

    # Compare the MIM plate
    lines += ["", f"From *{SOURCE}*, section {CAPACITORS_SECTION}, at 27 °C.", ""]
    row_now = tt[("mim", catalog.MIM_DEVICE, None)].at(catalog.REFERENCE)
    rows, mim_notes = [], []
    for entry in DOCUMENTED:
        if entry.section != CAPACITORS_SECTION:
            continue
        plate = mim_plate(row_now, entry.width, entry.length) * 1e15
        size = f"{entry.width:g} µm × {entry.length:g} µm"
        if entry.quantity == "plate":
            rows.append(compare_row(f"cap_mim_m3_1 plate {size} (fF)", entry.figure, plate))
        elif entry.quantity == "plate_per_area":
            area = entry.width * entry.length
            rows.append(compare_row(f"the {size} plate over its area (fF per µm²)", entry.figure, plate / area))
            rows.append(compare_row("area term alone (fF per µm²)", entry.figure, row_now["c_f_per_um2"] * 1e15))
            edge = row_now["c_f_per_um_edge"] * (entry.width + entry.length) * 1e15
            constant = row_now["c_const_f"] * 1e15
            mim_notes.append(f"At {size} the edge term gives {fixed(edge, 3)} fF and the constant {fixed(constant, 3)} fF "
                        f"of the {fixed(plate, 3)} fF plate. The document's {entry.figure} fF per µm² is the whole "
                        f"plate over its area, edges included, while the area term alone is "
                        f"{fixed(row_now['c_f_per_um2'] * 1e15, 3)} fF per µm².")
        else:
            raise ReportError(f"unknown documented quantity {entry.quantity!r}")
    lines += table_lines(heading, rows) + [""] + [" ".join(mim_notes)]
    return lines


def strip_width():
    widths = {entry.width for entry in DOCUMENTED if entry.quantity == "strip"}
    if len(widths) != 1:
        raise ReportError(f"the documented strips have widths {sorted(widths)}, not one")
    return widths.pop()


def drift_explanation(mismatches):
    """Sentences for each film whose documented change is not Toric's Rs change."""
    if not mismatches:
        return ["Every documented change agrees with Toric's change of Rs."]
    sentences = []
    for film_name in dict.fromkeys(item[0] for item in mismatches):
        items = [item for item in mismatches if item[0] == film_name]
        name = DOCUMENTED_NAMES[film_name]
        found = set.intersection(*(set(item[4]) for item in items))
        if not found:
            sentences.append(f"No Toric figure agrees with the documented {name} changes.")
            continue
        label = sorted(found)[0]
        precise = [(item[1], max(item[2], key=decimals), item[3]) for item in items]
        close = listed(f"{fixed(abs(values[label] - float(figure)), 4)} points at {t:g} °C"
                       for t, figure, values in precise)
        rs_off = listed(f"{fixed(abs(values['Rs'] - float(figure)), 3)} points at {t:g} °C"
                        for t, figure, values in precise)
        sentences.append(
            f"The document says \"{DOCUMENTED_NOTE}\" Its {name} changes match Toric's {label}, ends included, "
            f"to within {close}. Toric's Rs, the body alone with the ends cancelled, is off by {rs_off}. "
            f"So the documented {name} changes are those of the whole {label} and not those of Rs.")
    return [" ".join(sentences)]


def xhigh_section(tt, parts, cards):
    ends = (catalog.GRID_LOW, catalog.GRID_HIGH)
    lines = ["## res_xhigh_po and the model cards", "",
             "The temperature coefficients below were read from the kit's resistor model cards. A card's change "
             "follows R(T) = R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)²) against 27 °C. ngspice's change of a "
             "body is that of Rs in the tt table. ngspice's change of the heads of res_xhigh_po comes from a "
             f"direct ngspice run at tt that reads each head and the body apart from the inner nodes of "
             f"strips of {listed(str(n) for n in catalog.SQUARES)} squares at {catalog.BIAS_V:g} V and "
             f"{LOW_BIAS_V * 1e3:g} mV, at -40, 27 and 125 °C.", ""]
    rows = []
    for entry in cards:
        card = entry["card"]
        rows.append([card.name, card.subcircuit or "none", entry["part"], f"{entry['width']:g}", f"{card.tc1:.4g}",
                     f"{card.tc2:.4g}", f"{card.tnom:g}" + ("" if card.tnom_given else " (ngspice's own)"),
                     "none" if card.tref is None else f"{card.tref:g}"]
                    + [fixed(entry["implied"][t], 4) for t in ends] + [fixed(entry["measured"][t], 4) for t in ends]
                    + [entry["verdict"]])
    lines += table_lines(["Card", "Subcircuit", "Part", "Width (µm)", "tc1 (1/°C)", "tc2 (1/°C²)", "tnom used (°C)", "tref on card",
                          "Card at -40 °C (%)", "Card at 125 °C (%)", "ngspice at -40 °C (%)",
                          "ngspice at 125 °C (%)", "Coefficient"], rows)

    # Show that tref is not the nominal temperature
    referred = [entry for entry in cards if entry["card"].tref is not None and not entry["card"].tnom_given]
    if referred:
        names = listed(dict.fromkeys(entry["card"].name for entry in referred))
        trefs = listed(dict.fromkeys(f"{entry['card'].tref:g}" for entry in referred))
        about_tnom = max(abs(entry["implied"][t] - entry["measured"][t]) for entry in referred for t in ends)
        about_tref = min(abs(drift_pct(entry["card"].tc1, entry["card"].tc2, entry["card"].tref, t, catalog.REFERENCE)
                             - entry["measured"][t]) for entry in referred for t in ends)
        tnoms = listed(dict.fromkeys(f"{entry['card'].tnom:g}" for entry in referred))
        if about_tref <= about_tnom:
            raise ReportError(f"cards {names}: ngspice's change is no closer to the card about {tnoms} C than "
                              f"about its tref, so the nominal temperature is undecided")
        lines += ["", f"The cards {names} set tref = {trefs} and no tnom. About {tnoms} °C they give ngspice's "
                  f"change within {about_tnom:.1e} points at -40 and 125 °C. About their tref they would be off by "
                  f"{fixed(about_tref, 3)} points or more, so ngspice 45 does not use tref as their nominal "
                  "temperature."]

    # State the verdict for res_xhigh_po
    verdicts = {}
    for part in ("body", "heads"):
        found = {entry["verdict"] for entry in cards if entry["film"] == XHIGH and entry["part"] == part}
        if len(found) != 1:
            raise ReportError(f"undecided: the {part} of {XHIGH} gives {listed(sorted(found))} at different widths")
        verdicts[part] = found.pop()
    names = {part: entry["card"].name for entry in cards if entry["film"] == XHIGH for part in [entry["part"]]}
    words = {"applied": "applies", "not applied": "does not apply"}
    lines += ["", f"The rule counts a card's coefficient as applied when ngspice's change is within "
              f"{APPLIED_SHARE * 100:g} % of the card's change at both -40 and 125 °C, and as not applied when it "
              f"is below {APPLIED_SHARE * 100:g} % of it at both. Any other result stops the report as undecided.", "",
              f"**ngspice 45 {words[verdicts['body']]} the temperature coefficient of the body of {XHIGH} "
              f"(card {names['body']}), and {words[verdicts['heads']]} that of its heads (card {names['heads']}), "
              f"at both widths.**"]

    # Split Rend into heads, body and voltage coefficient
    at = RUN_TEMPERATURES.index(catalog.REFERENCE)
    rows, split = [], {}
    for width in catalog.film(XHIGH).widths:
        strips, low = parts[width][catalog.BIAS_V], parts[width][LOW_BIAS_V]
        table_rend = tt[("film", XHIGH, width)].at(catalog.REFERENCE)["rend_ohm"]
        run_rend = intercept(strips, "total", at)
        longest = strips[catalog.SQUARES[-1]]["total"][at]
        if abs(run_rend - table_rend) > 1e-6 * longest:
            raise ReportError(f"{XHIGH} at {width:g} um: the direct run gives Rend {run_rend:.6f} ohm where the tt "
                              f"table has {table_rend:.6f} ohm; rerun toric films")
        heads = intercept(strips, "head_plus", at) + intercept(strips, "head_minus", at)
        body_low = intercept(low, "body", at)
        voltage = intercept(strips, "body", at) - body_low
        body_change = change_pct(strips[catalog.SQUARES[0]]["body"][at], low[catalog.SQUARES[0]]["body"][at],
                                 "the body")
        split[width] = (table_rend, heads, body_low, voltage, body_change)
        rows.append([f"{width:g}", fixed(table_rend, 2), fixed(heads, 2), fixed(body_low, 2), fixed(voltage, 2),
                     fixed(heads + body_low + voltage, 2)])
    lines += ["", f"Rend of {XHIGH} at tt and 27 °C splits as below. The body's intercept is taken at {LOW_BIAS_V * 1e3:g} "
              "mV, where the voltage coefficient has almost no effect, and the voltage coefficient's share is the "
              f"body's intercept at {catalog.BIAS_V:g} V less that at {LOW_BIAS_V * 1e3:g} mV.", ""]
    lines += table_lines(["Width (µm)", "Rend in the table (Ω)", "Two heads (Ω)",
                          f"Body intercept at {LOW_BIAS_V * 1e3:g} mV (Ω)",
                          f"Voltage coefficient at {catalog.BIAS_V:g} V (Ω)", "Sum (Ω)"], rows)
    negative = [width for width, values in split.items() if values[0] < 0.0]
    for width in negative:
        table_rend, heads, body_low, voltage, _ = split[width]
        larger = "the body's intercept" if abs(body_low) > abs(voltage) else "the voltage coefficient"
        lines += ["", f"At {width:g} µm Rend is negative, {fixed(table_rend, 2)} Ω. The voltage coefficient gives "
                  f"{fixed(voltage, 2)} Ω of it, because the strips of {listed(str(n) for n in catalog.SQUARES)} "
                  f"squares see different fields at {catalog.BIAS_V:g} V. The body's intercept at "
                  f"{LOW_BIAS_V * 1e3:g} mV gives {fixed(body_low, 2)} Ω and the heads {fixed(heads, 2)} Ω, so the "
                  f"negative Rend comes mostly from {larger}. The kit's subcircuit, as read for this report, computes the "
                  "body from a length shorter than the drawn one, and such a body gives a negative intercept."]
    if not negative:
        lines += ["", f"No width of {XHIGH} has a negative Rend in the tt table."]
    span = listed(f"{fixed(split[width][4], 3)} % at {width:g} µm" for width in split)
    lines += ["", f"Toric keeps {XHIGH} out of nets because {catalog.KEPT_OUT_OF_NETS[XHIGH]} (*Design review "
              f"findings*, section First review, finding R9). The runs here reach {catalog.BIAS_V:g} V only. Between "
              f"{LOW_BIAS_V * 1e3:g} mV and {catalog.BIAS_V:g} V the body of the {catalog.SQUARES[0]}-square strip "
              f"changes by {span}."]
    return lines


def outside_section():
    return ["## Temperatures outside the tables", "",
            f"Temperatures outside {catalog.GRID_LOW:g} to {catalog.GRID_HIGH:g} °C are not in the tables. "
            "`toric films --temp T` computes them by a direct ngspice run and marks each such figure as an "
            "extrapolation of the models."]


def intro(folder, tables, plot_path):
    processes = list(tables)
    commands = list(dict.fromkeys(table.meta["generated_by"] for process in processes
                                  for table in tables[process].values()))
    folder_text = shown_path(folder).rstrip("/") + "/"
    return ["# Film, wire and MIM tables", "", f"This report was written by `toric films --report` from the tables under {folder_text} that "
            f"`toric films` measured for {listed(processes)}, and the tt tables are the main ones. The header of "
            f"every table names the command that made it, here {listed(f'`{command}`' for command in commands)}. "
            f"The report also read the kit's resistor model cards and ran ngspice once at tt for {XHIGH}. "
            f"The same command draws the change of Rs against temperature at tt into {shown_path(plot_path)}.", ""]


def draw(tt, plot_path):
    """Change of Rs against 27 C for each film at the width nearest 1 um."""
    figure = Figure(figsize=(7.0, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for film in catalog.FILMS:
        width = nearest_width(film)
        table = tt[("film", film.name, width)]
        axes.plot(table.temps, [rs_change(table, t) for t in table.temps], label=f"{film.name}, {width:g} µm")
    axes.axhline(0.0, color="0.6", linewidth=0.8)
    axes.axvline(catalog.REFERENCE, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Change of Rs against 27 °C (%)")
    axes.set_title("Film drift at tt, from the toric films tables")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    plot_path = Path(plot_path)
    plot_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot_path, dpi=120, metadata={"Software": None})
    return plot_path


def write_report(tables_folder, report_path, plot_path, run_dir=None, build=None):
    """Write the film report and its drift plot from the tables in tables_folder; return both paths."""
    folder = Path(tables_folder)
    processes = processes_in(folder)
    tables = load_all(folder, processes)
    build = Path(build) if build is not None else runner.BUILD
    run_dir = Path(run_dir) if run_dir is not None else build / "runs" / "report"

    # Compute every section before writing anything
    parts = xhigh_parts(run_dir, build)
    cards = card_rows(tables["tt"], parts)
    lines = intro(folder, tables, plot_path)
    lines += summary_section(tables) + [""]
    corners = corners_section(tables)
    lines += corners + ([""] if corners else [])
    lines += documented_section(tables["tt"]) + [""]
    lines += xhigh_section(tables["tt"], parts, cards) + [""]
    lines += outside_section()

    # Write the plot and the report
    plot_path = draw(tables["tt"], plot_path)
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    return report_path, plot_path
