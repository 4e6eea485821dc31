# li and metal 1 segments of a net against ngspice

from pathlib import Path

import pytest

from toric.films.measure import wire_parameters
from toric.net.build import build_network
from toric.net.netfile import read_net
from toric.net.network import NetError
from toric.spice import runner
from toric.spice.header import write_header

FIXTURE = Path(__file__).parent / "fixtures" / "nets" / "segments.sp"
TEMPERATURE = 61.5
LIMIT_PCT = 0.05
# Each segment's resistor and the plain capacitor that the net writes for it
SEGMENTS = {"Rli": ("Cli", "mcl1f"), "Rm1": ("Cm1", "mcm1f")}
# ngspice prints every vector name in lower case
KEYS = {name: name.lower() for name in SEGMENTS}


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Resistance by op and capacitance by AC of each segment on its own, in one hand-written deck."""
    folder = tmp_path_factory.mktemp("segments")
    elements = {element.name: element for element in read_net(FIXTURE).elements}

    # Write each segment between a source and ground
    lines = ["* li and metal 1 segments of the segments net", f".include {write_header('tt', folder / 'headers')}",
             f".include {wire_parameters()}"]
    for name, (_, capacitor) in SEGMENTS.items():
        element = elements[name]
        geometry = f"w={element.width:g} l={element.length:g}"
        lines += [f"vr{name} r{name} 0 dc 1", f"r{name} r{name} 0 {element.device} {geometry}",
                  f"vc{name} c{name} 0 dc 0 ac 1", f"c{name} c{name} 0 {capacitor} {geometry}"]

    # Read them at one temperature
    lines += [".control", "set num_threads=1", "set numdgt=11", f"set temp = {TEMPERATURE:g}", "op"]
    expect = []
    for name, key in KEYS.items():
        lines += [f"let r_{key} = -1/i(vr{name})", f"print r_{key}"]
        expect.append(f"r_{key}")
    lines += [f"set temp = {TEMPERATURE:g}", "ac lin 1 1e6 1e6"]
    for name, key in KEYS.items():
        lines += [f"let c_{key} = -imag(i(vc{name}))/(2*pi*1e6)", f"print c_{key}"]
        expect.append(f"c_{key}")
    lines += [".endc", ".end"]
    print(f"\nrunning ngspice on {len(SEGMENTS)} segments at {TEMPERATURE:g} C")
    values = runner.run("\n".join(lines) + "\n", expect, [TEMPERATURE, TEMPERATURE], folder / "run",
                        build=folder / "build")
    return {name: (values[f"r_{key}"], values[f"c_{key}"]) for name, key in KEYS.items()}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", SEGMENTS)
def test_segment_against_ngspice(direct, name):
    net = read_net(FIXTURE)
    network = build_network(net, "tt", TEMPERATURE)
    elements = {element.name: element for element in net.elements}
    resistor, capacitor = elements[name], elements[SEGMENTS[name][0]]

    # Find the segment and its capacitor in the network
    ends = tuple(network.index(node) for node in resistor.nodes)
    resistances = [ohms for first, second, ohms in network.resistors if (first, second) == ends]
    farads = [value for first, second, value in network.capacitors
              if (first, second) == (network.index(capacitor.nodes[0]), None)]
    assert len(resistances) == 1 and len(farads) == 1

    # Compare with the direct run
    resistance, capacitance = direct[name]
    resistance_error = abs(resistances[0] - resistance) / resistance * 100
    capacitance_error = abs(farads[0] - capacitance) / capacitance * 100
    print(f"\n{name} w={resistor.width:g} l={resistor.length:g} at {TEMPERATURE:g} C: R {resistances[0]:.6f} against "
          f"{resistance:.6f} ohm ({resistance_error:.5f} %), C {farads[0]:.6e} against {capacitance:.6e} F "
          f"({capacitance_error:.5f} %)")
    assert resistance_error < LIMIT_PCT
    assert capacitance_error < LIMIT_PCT


def test_suffixed_segment_fails(tmp_path):
    # Write the li segment with u suffixes, which ngspice would scale twice
    path = tmp_path / "suffixed.sp"
    text = FIXTURE.read_text()
    assert "w=0.17 l=20" in text
    path.write_text(text.replace("w=0.17 l=20", "w=0.17u l=20u"))
    with pytest.raises(NetError) as caught:
        read_net(path)
    message = str(caught.value)
    print(f"\n{message}")
    assert message.startswith(f"{path}:3:")
    assert "w=0.17u carries a suffix" in message and "scale=1.0u" in message
    assert sorted(item.name for item in tmp_path.iterdir()) == ["suffixed.sp"]
