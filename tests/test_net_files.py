# Net and stage file tests

import math
import re
import shutil
from pathlib import Path

import pytest

from toric.films import catalog
from toric.films.table import film_strip, mim_plate, read_table, table_path
from toric.kit import ROOT
from toric.net import build
from toric.net.build import build_network, sink_capacitances, stage_network
from toric.net.netfile import read_net
from toric.net.network import NetError
from toric.net.stagefile import read_stage

FIXTURES = Path(__file__).parent / "fixtures" / "nets"
LIBS = ROOT / "libs"
CORNER = "tt_025C_1v80"
OFF_GRID = 61.5


def liberty_pin(cell, edge):
    """A pin A capacitance in F, read off the Liberty text apart from the Liberty reader."""
    text = (LIBS / CORNER / f"{cell}.lib").read_text()
    start = text.index('pin ("A")')
    match = re.compile(rf"{edge}_capacitance\s*:\s*([-+0-9.eE]+)\s*;").search(text, start)
    return float(match.group(1)) * 1e-12


def snapshot(*folders):
    """Every file under some folders with its size and modification time."""
    found = []
    for folder in folders:
        for path in sorted(Path(folder).rglob("*")):
            status = path.stat()
            found.append((str(path), status.st_size, status.st_mtime_ns))
    return found


def expect_failure(call, argument, path, line, *words, folders=()):
    """Run a reader or builder that must fail with a message at path:line naming some words, writing nothing."""
    before = snapshot(FIXTURES, *folders)
    with pytest.raises(NetError) as caught:
        call(argument)
    message = str(caught.value)
    print(f"\n{message}", end="")
    start = f"{path}:{line}:" if line is not None else f"{path}:"
    assert message.startswith(start), message
    for word in words:
        assert word in message, word
    assert snapshot(FIXTURES, *folders) == before
    return message


def variant(tmp_path, old, new, name="mixed.sp"):
    """A copy of a fixture with one change, beside copies of the other fixtures."""
    for fixture in list(FIXTURES.glob("*.sp")) + list(FIXTURES.glob("*.toml")):
        shutil.copy(fixture, tmp_path / fixture.name)
    path = tmp_path / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    return path


# Good nets

def test_mixed_net_is_read():
    net = read_net(FIXTURES / "mixed.sp")
    print(f"\n{net.name}: ports {net.ports}, {len(net.elements)} elements")
    assert net.name == "mixed"
    assert net.ports == ("in", "s1", "s2")
    assert net.driver_node == "in"
    kinds = {element.name: element.kind for element in net.elements}
    assert kinds == {"Xpoly": "film", "Xgate": "film", "Rwell": "film", "Rli": "wire", "Cli": "capacitor",
                     "Rm1": "wire", "Cm1": "capacitor", "Xmim": "mim", "Ccouple": "capacitor", "Cload": "capacitor"}

    # Check the continuation, the spaced geometry and the suffixes
    elements = {element.name: element for element in net.elements}
    assert elements["Xgate"].line == 7 and elements["Xgate"].nodes == ("mid", "s1")
    assert (elements["Xgate"].width, elements["Xgate"].length) == (0.33, 5.0)
    assert (elements["Rm1"].width, elements["Rm1"].length) == (0.14, 30.0)
    assert elements["Xpoly"].nodes == ("in", "mid", "0")
    assert elements["Ccouple"].value == pytest.approx(20e-15, rel=1e-12)
    assert elements["Cload"].value == pytest.approx(50e-15, rel=1e-12) and elements["Cload"].nodes == ("0", "s1")
    assert elements["Cli"].value == pytest.approx(3.47368e-15, rel=1e-12)
    assert elements["Rli"].where == f"{FIXTURES / 'mixed.sp'}:12"


def strip(name, width, length, temperature):
    return film_strip(read_table(table_path("tt", "film", name, width)).at(temperature), length / width, width)


@pytest.mark.parametrize("temperature", [25.0, OFF_GRID])
def test_mixed_net_values(temperature):
    network = build_network(read_net(FIXTURES / "mixed.sp"), "tt", temperature)
    print(f"\nat {temperature:g} C: nodes {network.nodes}")
    assert network.nodes == ["in", "s1", "s2", "mid", "far", "tail"]
    assert network.sink_nodes == {"s1": 1, "s2": 2}
    assert network.temperature == temperature

    # Compute each element from its table
    poly, poly_stray = strip("res_high_po", 1.0, 10.0, temperature)
    gate, gate_stray = strip("res_generic_po", 0.33, 5.0, temperature)
    well, well_stray = strip("rnwell", 2.0, 40.0, temperature)
    li, li_stray = strip("res_generic_l1", 0.17, 20.0, temperature)
    metal, metal_stray = strip("res_generic_m1", 0.14, 30.0, temperature)
    plate = mim_plate(read_table(table_path("tt", "mim", catalog.MIM_DEVICE)).at(temperature), 10.0, 10.0)
    assert poly_stray > 0 and (gate_stray, well_stray, li_stray, metal_stray) == (0.0, 0.0, 0.0, 0.0)
    for resistance, expected in zip(network.resistors, [(0, 3, poly), (3, 1, gate), (3, 4, well), (4, 2, li),
                                                        (2, 5, metal)]):
        print(f"\nR {resistance[0]} {resistance[1]}: {resistance[2]:.6f} ohm", end="")
        assert resistance[:2] == expected[:2]
        assert resistance[2] == pytest.approx(expected[2], rel=1e-12)
    expected = [(0, None, poly_stray / 2), (3, None, poly_stray / 2), (4, None, 3.47368e-15),
                (5, None, 6.55832e-15), (5, None, plate), (1, 2, 20e-15), (1, None, 50e-15)]
    assert len(network.capacitors) == len(expected)
    for capacitor, wanted in zip(network.capacitors, expected):
        print(f"\nC {capacitor[0]} {capacitor[1]}: {capacitor[2]:.6e} F", end="")
        assert capacitor[:2] == wanted[:2]
        assert capacitor[2] == pytest.approx(wanted[2], rel=1e-12)


def test_off_grid_value_by_hand():
    # Interpolate the p+ poly table between 60 and 65 C by hand
    table = read_table(table_path("tt", "film", "res_high_po", 1.0))
    low, high = table.temps.index(60.0), table.temps.index(65.0)
    share = (OFF_GRID - 60.0) / 5.0
    row = {column: values[low] + share * (values[high] - values[low]) for column, values in table.values.items()}
    resistance = row["rs_ohm_per_sq"] * 10 + row["rend_ohm"]
    stray = row["cstray_f_per_um"] * 10 + row["cstray_end_f"]

    network = build_network(read_net(FIXTURES / "mixed.sp"), "tt", OFF_GRID)
    print(f"\np+ poly 1 x 10 um at {OFF_GRID:g} C: {network.resistors[0][2]:.6f} ohm, by hand {resistance:.6f}; "
          f"half stray {network.capacitors[0][2]:.6e} F, by hand {stray / 2:.6e}")
    assert network.resistors[0][2] == pytest.approx(resistance, rel=1e-12)
    assert network.capacitors[0][2] == pytest.approx(stray / 2, rel=1e-12)


def test_mesh_is_built():
    network = build_network(read_net(FIXTURES / "mesh.sp"), "tt", 25.0)
    print(f"\nmesh: nodes {network.nodes}, {len(network.resistors)} resistors")
    assert network.nodes == ["drv", "s1", "a", "b"]
    assert [resistor[:2] for resistor in network.resistors] == [(0, 2), (0, 3), (2, 1), (3, 1), (2, 3)]
    plate = mim_plate(read_table(table_path("tt", "mim", catalog.MIM_DEVICE)).at(25.0), 20.0, 20.0)
    assert (2, 3) in [capacitor[:2] for capacitor in network.capacitors]
    assert [capacitor[2] for capacitor in network.capacitors if capacitor[:2] == (2, 3)] == [pytest.approx(plate)]


def test_capacitive_net_has_no_resistors(tmp_path):
    path = tmp_path / "lump.sp"
    path.write_text(".subckt lump in\nC1 in 0 1p\nXplate 0 in sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n")
    network = build_network(read_net(path), "tt", 25.0)
    plate = mim_plate(read_table(table_path("tt", "mim", catalog.MIM_DEVICE)).at(25.0), 10.0, 10.0)
    print(f"\nlump: {network.total_capacitance:.6e} F")
    assert network.resistors == []
    assert network.capacitors == [(0, None, 1e-12), (0, None, pytest.approx(plate))]


def test_width_within_tolerance(tmp_path):
    # Take a width 5e-10 um off the table and fail one 2e-9 um off
    path = variant(tmp_path, "rnwell w=2 l=40", "rnwell w=2.0000000005 l=40")
    net = read_net(path)
    print(f"\nw {net.elements[2].width!r} is taken")
    assert build_network(net, "tt", 25.0).resistors[2][2] == pytest.approx(strip("rnwell", 2.0, 40.0, 25.0)[0])
    path = variant(tmp_path, "rnwell w=2 l=40", "rnwell w=2.000000002 l=40")
    expect_failure(read_net, path, path, 9, "w=2 is not a width", "1, 2 um", folders=[tmp_path])


def test_smallest_positive_values_are_taken(tmp_path):
    # Take a length, a capacitor and a slew just above zero
    path = variant(tmp_path, "slew_ns = 0.12", "slew_ns = 1e-9", "mixed.toml")
    net = tmp_path / "mixed.sp"
    net.write_text(net.read_text().replace("rnwell w=2 l=40", "rnwell w=2 l=1e-9").replace("50f", "1e-9f"))
    stage = read_stage(path)
    elements = {element.name: element for element in stage.net.elements}
    print(f"\nl {elements['Rwell'].length!r} um, C {elements['Cload'].value!r} F, slew {stage.slew_ns!r} ns")
    assert elements["Rwell"].length == 1e-9
    assert elements["Cload"].value == pytest.approx(1e-24, rel=1e-12)
    assert stage.slew_ns == 1e-9


# Faults of a net file, each one line of the mixed net changed

NET_FAULTS = {
    "not a form": ("Cload 0 S1 50f", "Lstray 0 S1 1n", 20, ["L lines are not net elements"]),
    "plain resistor": ("rnwell w=2 l=40", "1k", 9, ["plain resistor"]),
    "unknown model": ("sky130_fd_pr__res_generic_m1", "sky130_fd_pr__res_generic_m2", 14, ["unknown resistor model"]),
    "unknown subcircuit": ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2", 18, ["unknown subcircuit"]),
    "model as subcircuit": ("Xmim tail 0 sky130_fd_pr__cap_mim_m3_1", "Xmim tail s2 rnwell", 18, ["write it on an R line"]),
    "subcircuit as model": ("Rwell mid far rnwell", "Rwell mid far sky130_fd_pr__res_generic_po", 9,
                            ["write it on an X line"]),
    "xhigh poly": ("0 sky130_fd_pr__res_high_po", "0 sky130_fd_pr__res_xhigh_po", 4,
                   ["kept out of nets", catalog.KEPT_OUT_OF_NETS["res_xhigh_po"]]),
    "nfet": ("Xmim tail 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "Xmos 0 tail 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5",
             18, ["MOS capacitor comes with use case 3"]),
    "pfet": ("Xmim tail 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "Xmos tail 0 tail tail sky130_fd_pr__pfet_01v8_hvt w=5 l=5", 18, ["use case 3 (the MOS capacitor)"]),
    "width suffix": ("w=0.17 l=20", "w=0.17u l=20", 12, ["w=0.17u carries a suffix", "scale=1.0u"]),
    "length unit": ("w=0.17 l=20", "w=0.17 l=20um", 12, ["l=20um carries a suffix", "plain numbers in um"]),
    "missing width": ("rnwell w=2 l=40", "rnwell l=40", 9, ["needs w"]),
    "missing length": ("+ w=0.33 l=5", "+ w=0.33", 7, ["needs l"]),
    "missing both": ("cap_mim_m3_1 w=10 l=10", "cap_mim_m3_1", 18, ["needs w and l"]),
    "zero value": ("Cload 0 S1 50f", "Cload 0 S1 0", 20, ["not positive"]),
    "negative value": ("Ccouple s1 s2 0.02p", "Ccouple s1 s2 -0.02p", 19, ["not positive"]),
    "zero width": ("rnwell w=2 l=40", "rnwell w=0 l=40", 9, ["w=0 is not positive"]),
    "negative length": ("cap_mim_m3_1 w=10 l=10", "cap_mim_m3_1 w=10 l=-10", 18, ["l=-10 is not positive"]),
    "width off table": ("w=0.17 l=20", "w=0.2 l=20", 12, ["not a width of the sky130_fd_pr__res_generic_l1", "0.17, 0.5"]),
    "garbled value": ("Cload 0 S1 50f", "Cload 0 S1 50fF", 20, ["not a number with an optional suffix"]),
    "garbled geometry": ("rnwell w=2 l=40", "rnwell w={2} l=40", 9, ["w={2} is not a number"]),
    "resistor to ground": ("Rli far s2", "Rli far 0", 12, ["resistor terminal is at ground"]),
    "poly to ground": ("Xpoly in mid 0", "Xpoly in 0 0", 4, ["resistor terminal is at ground"]),
    "body off ground": ("Xpoly in mid 0", "Xpoly in mid mid", 4, ["body terminal", "not 0"]),
    "terminal count": ("Xgate mid S1 sky130", "Xgate mid S1 0 sky130", 7, ["takes 2 terminals, not 3"]),
    "port twice": (".SUBCKT mixed IN S1 s2", ".SUBCKT mixed IN S1 s1", 2, ["port s1 is listed twice"]),
    "name twice": ("Cm1 tail 0", "CLI tail 0", 15, ["element CLI is given twice (first at line 13)"]),
    "both terminals": ("Ccouple s1 s2", "Ccouple s1 S1", 19, ["both terminals of Ccouple are on node s1"]),
    "gnd node": ("Cli far 0", "Cli far gnd", 13, ["write ground as 0"]),
    "wire capacitor model": ("Cli far 0 3.47368f", "Cli far 0 mcl1f w=0.17 l=20", 13, ["plain value"]),
    "extra parameter": ("rnwell w=2 l=40", "rnwell w=2 l=40 m=2", 9, ["takes w and l only"]),
    "width twice": ("rnwell w=2 l=40", "rnwell w=2 l=40 w=1", 9, ["w is given twice"]),
    "port on no element": (".SUBCKT mixed IN S1 s2", ".SUBCKT mixed IN S1 s2 s3", 2, ["port s3 is on no element"]),
    "ground port": (".SUBCKT mixed IN S1 s2", ".SUBCKT mixed IN S1 s2 0", 2, ["ground is not a port"]),
    "subcircuit parameters": (".SUBCKT mixed IN S1 s2", ".SUBCKT mixed IN S1 s2 rs=1", 2, ["takes no parameters"]),
    "ends name": (".ENDS mixed", ".ENDS other", 21, [".ends other closes subcircuit mixed"]),
    "element after ends": (".ENDS mixed", ".ENDS mixed\nCextra s1 0 1f", 22, ["outside the subcircuit"]),
    "element before subckt": (".SUBCKT", "Cextra s1 0 1f\n.SUBCKT", 2, ["outside the subcircuit"]),
    "dot line": (".ENDS mixed", ".ENDS mixed\n.end", 22, [".end is not taken"]),
    "second subcircuit": (".ENDS mixed", ".ENDS mixed\n.subckt other a b\nR1 a b rnwell w=1 l=10\n.ends", 22,
                          ["a second subcircuit", "first is at line 2"]),
    "no ends": (".ENDS mixed\n", "", 20, ["opened at line 2 has no .ends"]),
    "leading continuation": ("* Every kind", "+ w=1\n* Every kind", 1, ["continuation with no line before it"]),
}


@pytest.mark.parametrize("fault", NET_FAULTS)
def test_net_fault(tmp_path, fault):
    old, new, line, words = NET_FAULTS[fault]
    path = variant(tmp_path, old, new)
    expect_failure(read_net, path, path, line, *words, folders=[tmp_path])


def test_missing_net_file(tmp_path):
    path = tmp_path / "absent.sp"
    expect_failure(read_net, path, path, 0, "net file is missing", folders=[tmp_path])
    assert not path.exists()


def test_garbled_net_bytes(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_bytes(b"* garbled\n.subckt garbled in s1\nR1 in s1 rnwell w=1 \xff=10\n.ends\n")
    expect_failure(read_net, path, path, 3, "garbled text", "0xff", folders=[tmp_path])


def test_control_character(tmp_path):
    path = tmp_path / "control.sp"
    path.write_text(".subckt control in s1\nR1 in s1 rnwell w=1 l=10\x00\n.ends\n")
    expect_failure(read_net, path, path, 2, "garbled text", "0x00", folders=[tmp_path])


def test_no_subcircuit(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* a net file with nothing in it\n\n")
    expect_failure(read_net, path, path, 2, "no .subckt", folders=[tmp_path])


# Stage files

def test_stage_is_read():
    stage = read_stage(FIXTURES / "mixed.toml")
    print(f"\n{stage.name}: {stage.driver} {stage.input_pin} {stage.input_edge} {stage.slew_ns} ns, sinks {stage.sinks}")
    assert stage.name == "mixed"
    assert stage.path == FIXTURES / "mixed.toml"
    assert stage.net.path == FIXTURES / "mixed.sp"
    assert (stage.driver, stage.input_pin, stage.input_edge, stage.slew_ns) == ("sky130_fd_sc_hd__inv_2", "A",
                                                                              "rise", 0.12)
    assert stage.sides == {}
    assert [(sink.node, sink.cell, sink.pin) for sink in stage.sinks] == [
        ("s1", "sky130_fd_sc_hd__inv_2", "A"), ("s2", "sky130_fd_sc_hdll__inv_2", "A")]


def test_stage_sides_are_read(tmp_path):
    path = variant(tmp_path, "sides = {}", "sides = {B = 1, C_N = 0}", "mixed.toml")
    stage = read_stage(path)
    print(f"\nsides {stage.sides}")
    assert stage.sides == {"B": 1, "C_N": 0}


STAGE_FAULTS = {
    "garbled toml": ('edge = "rise"', 'edge = "rise', 5, ["garbled TOML"]),
    "unknown key": ("sides = {}", "sides = {}\ntemperature = [25]", 8, ["key temperature", "unknown key"]),
    "net fails": ('net = "mixed.sp"', 'net = "absent.sp"', 2, ["key net", "absent.sp:0: net file is missing"]),
    "edge": ('edge = "rise"', 'edge = "up"', 5, ["key edge", "neither rise nor fall"]),
    "edge not text": ('edge = "rise"', "edge = 1", 5, ["key edge", "neither rise nor fall"]),
    "zero slew": ("slew_ns = 0.12", "slew_ns = 0", 6, ["key slew_ns", "not a positive number"]),
    "negative slew": ("slew_ns = 0.12", "slew_ns = -0.12", 6, ["key slew_ns", "not a positive number"]),
    "infinite slew": ("slew_ns = 0.12", "slew_ns = inf", 6, ["key slew_ns", "not a positive number"]),
    "slew as text": ("slew_ns = 0.12", 'slew_ns = "0.12"', 6, ["key slew_ns", "not a number"]),
    "slew as flag": ("slew_ns = 0.12", "slew_ns = true", 6, ["key slew_ns", "not a number"]),
    "sink without pin": ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "sky130_fd_sc_hd__inv_2"', 10,
                         ["key s1", "not of the form CELL/PIN"]),
    "sink with two slashes": ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "sky130_fd_sc_hd__inv_2/A/B"', 10,
                              ["not of the form CELL/PIN"]),
    "sink not a port": ('S2 = "sky130_fd_sc_hdll__inv_2/A"', 'S2 = "sky130_fd_sc_hdll__inv_2/A"\nmid = "sky130_fd_sc_hd__inv_2/A"',
                        12, ["key mid", "mid is not a port of net", "ports in, s1, s2"]),
    "port without sink": ('S2 = "sky130_fd_sc_hdll__inv_2/A"', "", 9, ["key sinks", "port s2 of net", "has no sink"]),
    "sink on driver": ('S2 = "sky130_fd_sc_hdll__inv_2/A"', 'S2 = "sky130_fd_sc_hdll__inv_2/A"\nIN = "sky130_fd_sc_hd__inv_2/A"',
                       12, ["key IN", "in is the driver node"]),
    "sink twice": ('S2 = "sky130_fd_sc_hdll__inv_2/A"', 'S2 = "sky130_fd_sc_hdll__inv_2/A"\ns2 = "sky130_fd_sc_hd__inv_2/A"',
                   12, ["key s2", "sink node s2 is given twice"]),
    "driver nokit": ('driver = "sky130_fd_sc_hd__inv_2"', 'driver = "nokit"', 3, ["key driver", "'nokit' is not a cell"]),
    "sink nokit": ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "nokit/A"', 10, ["key s1", "'nokit' is not a cell"]),
    "sink pin": ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "sky130_fd_sc_hd__inv_2/"', 10, ["key s1", "not a pin name"]),
    "input pin": ('input = "A"', 'input = "A B"', 4, ["key input", "not a pin name"]),
    "side state": ("sides = {}", "sides = {B = 2}", 7, ["key sides", "side pin B is 2, not 0 or 1"]),
    "side flag": ("sides = {}", "sides = {B = true}", 7, ["key sides", "not 0 or 1"]),
    "side on input": ("sides = {}", "sides = {A = 1}", 7, ["key sides", "A is the switching input"]),
}


@pytest.mark.parametrize("fault", STAGE_FAULTS)
def test_stage_fault(tmp_path, fault):
    old, new, line, words = STAGE_FAULTS[fault]
    path = variant(tmp_path, old, new, "mixed.toml")
    expect_failure(read_stage, path, path, line, *words, folders=[tmp_path])


@pytest.mark.parametrize("key", ["net", "driver", "input", "edge", "slew_ns", "sinks"])
def test_stage_missing_key(tmp_path, key):
    path = variant(tmp_path, "", "", "mixed.toml")
    lines = path.read_text().splitlines()
    if key == "sinks":
        lines = [line for line in lines if "sky130_fd_sc" not in line or line.startswith("driver")]
        lines.remove("[sinks]")
    else:
        lines = [line for line in lines if not line.startswith(f"{key} =")]
    path.write_text("\n".join(lines) + "\n")
    expect_failure(read_stage, path, path, None, f"missing key {key}", folders=[tmp_path])


def test_missing_stage_file(tmp_path):
    path = tmp_path / "absent.toml"
    expect_failure(read_stage, path, path, None, "stage file is missing", folders=[tmp_path])


def test_stage_with_no_sink(tmp_path):
    (tmp_path / "lone.sp").write_text(".subckt lone in\nC1 in 0 1f\n.ends\n")
    path = tmp_path / "lone.toml"
    path.write_text('net = "lone.sp"\ndriver = "sky130_fd_sc_hd__inv_2"\ninput = "A"\nedge = "fall"\n'
                    "slew_ns = 0.1\n[sinks]\n")
    expect_failure(read_stage, path, path, 6, "key sinks", "at least one sink", folders=[tmp_path])


# Temperatures, tables and paths of a network

@pytest.mark.parametrize("temperature", [catalog.GRID_LOW, catalog.GRID_HIGH])
def test_temperature_at_each_limit(temperature):
    network = build_network(read_net(FIXTURES / "mixed.sp"), "tt", temperature)
    print(f"\nat {temperature:g} C: p+ poly {network.resistors[0][2]:.3f} ohm")
    assert network.resistors[0][2] == pytest.approx(strip("res_high_po", 1.0, 10.0, temperature)[0], rel=1e-12)


@pytest.mark.parametrize("temperature, words", [
    (catalog.GRID_LOW - 1e-3, "-40.001 °C is outside -40 to 125 °C"),
    (catalog.GRID_HIGH + 1e-3, "125.001 °C is outside -40 to 125 °C"),
    (math.nan, "not a number"),
    ("25", "not a number"),
    (True, "not a number"),
])
def test_temperature_fault(temperature, words):
    net = read_net(FIXTURES / "mixed.sp")
    expect_failure(lambda net: build_network(net, "tt", temperature), net, net.path, None, words)


def test_unknown_process():
    net = read_net(FIXTURES / "mixed.sp")
    expect_failure(lambda net: build_network(net, "nokit", 25.0), net, net.path, None, "no film tables", "nokit")


def test_missing_tables(tmp_path):
    net = read_net(FIXTURES / "mixed.sp")
    expect_failure(lambda net: build_network(net, "tt", 25.0, tmp_path), net, net.path, None, "no film tables",
                   "missing", folders=[tmp_path])


def test_tables_are_loaded_once():
    net = read_net(FIXTURES / "mixed.sp")
    build_network(net, "tt", 25.0)
    before = build.cached_tables.cache_info()
    build_network(net, "tt", 30.0)
    after = build.cached_tables.cache_info()
    print(f"\n{before} then {after}")
    assert after.hits == before.hits + 1 and after.misses == before.misses


def test_node_without_dc_path(tmp_path):
    path = variant(tmp_path, "Rm1 s2 tail sky130_fd_pr__res_generic_m1 w = 0.14 l = 30", "Cm1x s2 tail 1f")
    net = read_net(path)
    expect_failure(lambda net: build_network(net, "tt", 25.0), net, path, 14, "node tail has no DC path",
                   "driver node in", folders=[tmp_path])


def test_sink_without_dc_path(tmp_path):
    path = tmp_path / "split.sp"
    path.write_text(".subckt split in s1 s2\nR1 in s1 rnwell w=1 l=10\nR2 s2 far rnwell w=1 l=10\nC1 s1 s2 5f\n.ends\n")
    net = read_net(path)
    expect_failure(lambda net: build_network(net, "tt", 25.0), net, path, 3, "node s2 has no DC path",
                   folders=[tmp_path])


# Sink pins from Liberty

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sink_capacitances(edge):
    stage = read_stage(FIXTURES / "mixed.toml")
    loads = sink_capacitances(stage, CORNER, edge, LIBS)
    print(f"\n{edge}: {loads}")
    other = "fall" if edge == "rise" else "rise"
    assert liberty_pin("sky130_fd_sc_hd__inv_2", edge) != liberty_pin("sky130_fd_sc_hd__inv_2", other)
    assert loads == {"s1": pytest.approx(liberty_pin("sky130_fd_sc_hd__inv_2", edge), rel=1e-12),
                     "s2": pytest.approx(liberty_pin("sky130_fd_sc_hdll__inv_2", edge), rel=1e-12)}


def test_stage_network():
    stage = read_stage(FIXTURES / "mixed.toml")
    bare = build_network(stage.net, "tt", OFF_GRID)
    network = stage_network(stage, "tt", CORNER, OFF_GRID, "fall", LIBS)
    added = network.capacitors[len(bare.capacitors):]
    print(f"\nsinks add {added}")
    assert network.capacitors[:len(bare.capacitors)] == bare.capacitors
    first, second = liberty_pin("sky130_fd_sc_hd__inv_2", "fall"), liberty_pin("sky130_fd_sc_hdll__inv_2", "fall")
    assert added == [(1, None, pytest.approx(first, rel=1e-12)), (2, None, pytest.approx(second, rel=1e-12))]
    assert network.resistors == bare.resistors and network.sink_nodes == {"s1": 1, "s2": 2}
    assert network.total_capacitance == pytest.approx(bare.total_capacitance + first + second, rel=1e-12)


@pytest.mark.parametrize("old, new, words", [
    ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "sky130_fd_sc_hd__nor2_1/A"', ["sink s1", "has no Liberty"]),
    ('s1 = "sky130_fd_sc_hd__inv_2/A"', 's1 = "sky130_fd_sc_hd__inv_2/B"', ["sink s1", "sky130_fd_sc_hd__inv_2/B"]),
])
def test_sink_without_liberty(tmp_path, old, new, words):
    stage = read_stage(variant(tmp_path, old, new, "mixed.toml"))
    expect_failure(lambda stage: sink_capacitances(stage, CORNER, "rise", LIBS), stage, stage.path, None, *words,
                   folders=[tmp_path])


def test_sink_at_unbuilt_corner(tmp_path):
    # a libs folder that holds the driver's corner but not the sinks' files
    stage = read_stage(FIXTURES / "mixed.toml")
    (tmp_path / CORNER).mkdir()
    expect_failure(lambda stage: stage_network(stage, "tt", CORNER, 25.0, "rise", tmp_path), stage, stage.path,
                   None, f"has no Liberty at {CORNER}")


def test_sink_edge_fault():
    stage = read_stage(FIXTURES / "mixed.toml")
    expect_failure(lambda stage: sink_capacitances(stage, CORNER, "up", LIBS), stage, stage.path, None,
                   "'up' is neither rise nor fall")


def test_net_package_stands_below_the_stage():
    # Import the net package in a fresh interpreter, so that no other test's imports count
    import subprocess
    import sys

    code = ("import sys, toric.net.build, toric.net.stagefile, toric.corners; "
            "print(sorted(name for name in sys.modules if name.startswith('toric.stage')))")
    printed = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert printed.strip() == "[]"
