# Wire and MIM table hand checks

import re

import pytest

from toric import kit
from toric.films import catalog
from toric.films.table import DATA, mim_plate, read_table, table_path, wire_segment

PARAMETER = r"[+\s]{name}\s*=\s*\{{?\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def kit_parameter(path, name):
    """A plain number that a kit file assigns to a parameter, with its corner offset of zero at nom."""
    match = re.search(PARAMETER.format(name=re.escape(name)), path.read_text())
    if not match:
        raise AssertionError(f"{name} not found in {path}")
    return float(match.group(1))


@pytest.fixture(scope="module")
def typical():
    return kit.kit_dir() / "libs.tech" / "ngspice" / "parameters" / "typical.spice"


# Wire capacitance from the capacitor card by hand
@pytest.mark.parametrize("layer, area, sidewall", [("li", "cl1f", "cl1fsw"), ("m1", "cm1f", "cm1fsw")])
def test_wire_capacitance_against_card(typical, layer, area, sidewall):
    cox = kit_parameter(typical, area)        # F per m2
    capsw = kit_parameter(typical, sidewall)  # F per m of perimeter
    for width in catalog.wire(layer).widths:
        row = read_table(table_path("tt", "wire", layer, width)).at(27.0)
        # C = cox w l + capsw 2 (w + l), with w and l in m
        per_um = cox * width * 1e-6 * 1e-6 + 2 * capsw * 1e-6
        ends = 2 * capsw * width * 1e-6
        print(f"{layer} w {width}: table {row['c_f_per_um']:.6e} F/um and {row['cend_f']:.6e} F, "
              f"by hand {per_um:.6e} and {ends:.6e}")
        assert row["c_f_per_um"] == pytest.approx(per_um, rel=1e-4)
        assert row["cend_f"] == pytest.approx(ends, rel=1e-4)


# One li segment against the figures of review finding T6
def test_li_segment_against_review_figures():
    resistance, capacitance = wire_segment(read_table(table_path("tt", "wire", "li", 0.17)).at(27.0), 20.0)
    print(f"li 0.17 x 20 um: {resistance:.2f} ohm, {capacitance * 1e15:.4f} fF")
    # a u suffix on w and l would give 0.0145 ohm and 3.3e-21 F
    assert resistance == pytest.approx(1315.5, abs=0.1)
    assert capacitance == pytest.approx(3.47e-15, rel=2e-3)


# MIM capacitance from the subcircuit's parameters by hand
def test_mim_against_card():
    parameters = kit.combined_dir() / "continuous" / "parameters_cap_nom.spice"
    per_um2 = kit_parameter(parameters, "sw_cap_mim_ca")       # F per um2
    shrink = kit_parameter(parameters, "sw_cap_mim_dw") * 1e6  # um added to w and l
    row = read_table(table_path("tt", "mim", catalog.MIM_DEVICE)).at(27.0)
    by_hand = per_um2 * (10 + shrink) * (20 + shrink)
    table = mim_plate(row, 10.0, 20.0)
    print(f"MIM 10 x 20 um: table {table * 1e15:.4f} fF, by hand {by_hand * 1e15:.4f} fF; "
          f"area term {row['c_f_per_um2'] * 1e15:.4f} fF/um2")
    assert table == pytest.approx(by_hand, rel=1e-6)
    assert row["c_f_per_um2"] == pytest.approx(per_um2, rel=1e-6)


# Every process has every table
def test_every_process_has_its_tables():
    count = 0
    for process in catalog.PROCESSES:
        folder = DATA / process
        files = sorted(path.name for path in folder.glob("*.csv"))
        expected = 1 + sum(len(film.widths) for film in catalog.FILMS) + sum(len(wire.widths) for wire in catalog.WIRES)
        print(f"{process}: {len(files)} tables")
        assert len(files) == expected
        for name in files:
            table = read_table(folder / name)
            assert table.meta["process"] == process
            assert table.temps[0] == catalog.GRID_LOW and table.temps[-1] == catalog.GRID_HIGH
            count += 1
    assert count == 60
