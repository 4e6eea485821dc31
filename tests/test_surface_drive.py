# The driver's surface as the source's element

import random

import pytest

from toric.kit import ROOT
from toric.net.network import NetError
from toric.corners import liberty_path
from toric.stage.driver import driver_arc
from toric.stage.source import Source, solve_node

LIBS = ROOT / "libs"
CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hdll__inv_2")


def arc(cell, edge):
    return driver_arc(liberty_path("tt_025C_1v80", cell, LIBS), cell, "A", edge)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_exact_step_solve_against_newton_on_the_lookup(cell, edge):
    # the per-step solve reads the surface piece by piece; Newton on Surface.lookup is the second source
    found = arc(cell, edge)
    source = Source(0.0, 1e-10, found.drive, found.vdd)
    draw = random.Random(7)
    worst = 0.0
    for _ in range(400):
        level, free, gain = draw.uniform(-0.1, 1.1), draw.uniform(-0.2, 1.2), 10 ** draw.uniform(2, 7)
        exact = found.drive.solve(level, free, gain)
        _, newton = solve_node(source, level, free, gain, free)
        worst = max(worst, abs(exact - newton))
    print(f"\n{cell} input {edge}: worst difference {worst:.2e} of the swing")
    assert worst < 1e-9


def test_current_follows_the_edge_and_the_input_ramp():
    # at the start of the ramp the driver holds its node, at the end it charges it towards the final rail
    for cell in CELLS:
        for edge in ("rise", "fall"):
            drive = arc(cell, edge).drive
            held, _ = drive.current_and_conductance(0.0, 0.0, 1.8)
            pushed, conductance = drive.current_and_conductance(1.0, 0.5, 1.8)
            assert abs(held) < 1e-9
            assert pushed > 1e-5 / 1.8
            assert conductance >= 0.0


def test_drive_names_its_surface_when_it_drives_nothing():
    drive = arc(CELLS[0], "rise").drive
    with pytest.raises(NetError):
        type(drive)(drive.surface, "rise", "rise").effective_resistance(1.8)
