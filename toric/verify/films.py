# Film table bench

import os
import sys
import time
from pathlib import Path

from toric.films import catalog
from toric.films.measure import mim_probe, session_deck, strip_probe, wire_parameters, wire_probes
from toric.films.table import (CAPACITANCE_FLOOR_F, TableError, error_pct, film_strip, load_tables, mim_plate,
                               wire_segment, worst)
from toric.spice import runner

# Off-grid temperatures: first interval, either side of 27 C, middle and last interval
OFF_GRID = (-37.5, 26.0, 28.5, 61.5, 122.5)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench with its corner in the environment")
    return value


def check_package():
    """The patched copy that signoff makes must be the code under test, not an installed original."""
    package = Path(__file__).resolve().parent.parent
    if package.parent != Path.cwd().resolve():
        raise BenchError(f"toric is imported from {package}, not from the project root {Path.cwd()}")


def items_for(tables):
    """Every strip, segment and plate that the tables predict, as (label, probe, predict) triples."""
    items = []
    for index, film in enumerate(catalog.FILMS):
        for number, width in enumerate(film.widths):
            table = tables[("film", film.name, width)]
            for squares in catalog.SQUARES:
                probe = strip_probe(f"f{index}w{number}s{squares}", film, width, squares)
                items.append((f"{film.name} w {width:g} um, {squares} squares", probe,
                              lambda t, table=table, squares=squares, width=width:
                              film_strip(table.at(t), squares, width)))
    for index, wire in enumerate(catalog.WIRES):
        for number, width in enumerate(wire.widths):
            table = tables[("wire", wire.layer, width)]
            for count, length in enumerate(catalog.WIRE_LENGTHS):
                resistor, capacitor = wire_probes(f"g{index}w{number}l{count}", wire, width, length)
                items.append((f"{wire.layer} wire w {width:g} um, {length:g} um", (resistor, capacitor),
                              lambda t, table=table, length=length: wire_segment(table.at(t), length)))
    table = tables[("mim", catalog.MIM_DEVICE, None)]
    for count, (width, length) in enumerate(catalog.MIM_SIZES):
        probe = mim_probe(f"m{count}", width, length)
        items.append((f"{catalog.MIM_DEVICE} {width:g} x {length:g} um", probe,
                      lambda t, table=table, width=width, length=length: (None, mim_plate(table.at(t), width, length))))
    return items


def judge(items, values, temperatures):
    """Errors of every item at every temperature, each resistance and capacitance judged as a whole."""
    errors = []
    for index, temperature in enumerate(temperatures):
        for label, probe, predict in items:
            probes = probe if isinstance(probe, tuple) else (probe,)
            resistance, capacitance = predict(temperature)
            for each in probes:
                if each.resistance:
                    simulated = values[f"r_{each.key}_{index}"]
                    errors.append((error_pct(resistance, simulated), f"{label} R at {temperature:g} C"))
                if each.capacitance:
                    simulated = values[f"c_{each.key}_{index}"] + 0.0
                    errors.append((error_pct(capacitance, simulated, CAPACITANCE_FLOOR_F),
                                   f"{label} C at {temperature:g} C"))
    return errors


def main():
    started = time.monotonic()
    check_package()
    header = Path(environment("SIGNOFF_HEADER"))
    process = environment("SIGNOFF_PROCESS")
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        corner_temperature = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")

    # Load the tables of this corner's process
    tables = load_tables(process)
    items = items_for(tables)
    probes = [each for _, probe, _ in items for each in (probe if isinstance(probe, tuple) else (probe,))]

    # Simulate every strip at the header's own temperature, then off the grid
    temperatures = [corner_temperature, *OFF_GRID]
    text, expect, asked = session_deck(f"toric films bench: {process}", header, probes, temperatures,
                                       first_from_header=True, extra_includes=(wire_parameters(),))
    sessions = []
    values = runner.run(text, expect, asked, folder / "run", build=folder, on_run=lambda: sessions.append(1))

    # Judge and print
    errors = judge(items, values, temperatures)
    figure, where = worst(errors)
    for temperature in temperatures:
        local, label = worst(error for error in errors if error[1].endswith(f" at {temperature:g} C"))
        print(f"worst at {temperature:g} C: {local:.6f} % ({label})", file=sys.stderr)
    print(f"films bench at process {process}: {len(sessions)} ngspice session, {len(asked)} analyses, "
          f"{len(errors)} values judged, {time.monotonic() - started:.1f} s; worst is {where}", file=sys.stderr)
    print(f"film_table_error_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TableError, runner.SpiceError) as error:
        print(f"films bench: error: {error}", file=sys.stderr)
        sys.exit(1)
