# Transients halted once every measured node is past its last crossing

import re

import pytest

from toric import kit
from toric.liberty import characterize, inner
from toric.net.network import NetError
from toric.spice import deck, runner
from toric.spice.pool import Pool
from toric.stage import reference

from test_net_reference import HDLL_INV, caps_of, models, net, stage

CORNER = kit.corner("tt_025C_1v80")
HD_BUF = "sky130_fd_sc_hd__buf_8"
STOP = re.compile(r"^stop( when \S+ [<>] \S+)+$")


def conditions(line):
    return re.findall(r"when (\S+) ([<>]) (\S+)", line)


def without_halts(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("stop when"))


# Conditions

def test_sink_condition_takes_the_last_level_of_its_edge():
    assert reference.stop_condition("n1", "rise", 1.8) == "when v(n1) > 1.4400000000e+00"
    assert reference.stop_condition("n1", "fall", 1.8) == "when v(n1) < 3.6000000000e-01"
    with pytest.raises(NetError, match="neither rise nor fall"):
        reference.stop_condition("n1", "up", 1.8)


def test_condition_points_the_way_of_the_edge():
    assert deck.past("n1", "rise", 0.9) == "when v(n1) > 9.0000000000e-01"
    assert deck.past("n1", "fall", 0.9) == "when v(n1) < 9.0000000000e-01"
    with pytest.raises(deck.DeckError, match="neither rise nor fall"):
        deck.past("n1", "", 0.9)


def test_inner_condition_follows_the_inverted_edge():
    # A rising output comes from a falling inner node, which ends below 2 % of the supply
    assert inner.stop_condition("n", 1.8, "rise") == f"when v({inner.INSTANCE}.n) < 3.6000000000e-02"
    assert inner.stop_condition("n", 1.8, "fall") == f"when v({inner.INSTANCE}.n) > 1.7640000000e+00"


def test_group_deck_halts_on_every_sink_before_its_transient(tmp_path, models):
    rising = stage("a", net("ref_two_sinks", ["drv", "s1", "s2"]))
    falling = stage("b", edge="fall")
    text, probes = reference.stage_deck([rising, falling], caps_of(rising, falling), {"a": 1e-9, "b": 1e-9},
                                        CORNER, models, "caps", tmp_path)
    lines = text.splitlines()
    halts = [index for index, line in enumerate(lines) if line.startswith("stop")]
    analysis = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert len(halts) == 1 and halts[0] == analysis - 1 and STOP.match(lines[halts[0]])

    # inv_2 inverts: a rising input gives falling sinks, which end below 20 %
    assert sorted(conditions(lines[halts[0]])) == [("v(s0_n_s1)", "<", "3.6000000000e-01"),
                                                   ("v(s0_n_s2)", "<", "3.6000000000e-01"),
                                                   ("v(s1_n_s1)", ">", "1.4400000000e+00")]
    assert {probe.edge for probe in probes["a"].values()} == {"fall"} and probes["b"]["s1"].edge == "rise"


def session(tmp_path, cell, edge, items):
    characterizer = characterize.Characterizer(CORNER, pool=Pool(jobs=1, build=tmp_path), build=tmp_path,
                                               log=lambda text: None)
    job = next(job for job in characterizer._jobs(cell)[3] if job.input_edge == edge)
    path, cell_netlist = characterize.netlist.write_netlist(cell, tmp_path / "netlists")
    text = characterizer._session_text(job, cell_netlist, path, items, 4.0)
    expect = [f"{name}_{index}" for index in range(len(items)) for name in ("delay", "slew")]
    if characterizer.inner_node(cell):
        expect += [name for index in range(len(items)) for name in inner.measure_names(index)]
    return characterizer, text, expect


def test_each_point_halts_on_output_and_inner_node_and_clears_the_halt(tmp_path):
    characterizer, text, _ = session(tmp_path, HD_BUF, "rise", [(0.05, 0.01, 0.1), (0.5, 0.2, 0.5)])
    characterizer.pool.close()
    lines = text.splitlines()
    node = characterizer.inner_node(HD_BUF)
    analyses = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(analyses) == 2
    for index in analyses:
        assert lines[index - 1].startswith("stop") and lines[index - 2].startswith("set temp")
        assert conditions(lines[index - 1]) == [("v(x)", ">", "1.4400000000e+00"),
                                                (f"v({inner.INSTANCE}.{node})", "<", "3.6000000000e-02")]
    destroys = [index for index, line in enumerate(lines) if line == "destroy all"]
    assert len(destroys) == 2 and all(lines[index + 1] == "delete all" for index in destroys)


# Halted runs against runs to the end

@pytest.mark.ngspice
def test_halted_group_repeats_the_run_to_the_end(tmp_path, models):
    stages = [stage("a", net("ref_two_sinks", ["drv", "s1", "s2"])), stage("b", driver=HDLL_INV, edge="fall")]
    text, probes = reference.stage_deck(stages, caps_of(*stages), {"a": 2e-9, "b": 2e-9}, CORNER, models, "caps",
                                        tmp_path)
    expect = [name for nodes in probes.values() for probe in nodes.values() for name in probe.names]
    halted = runner.run(text, expect, 25, tmp_path / "halted", build=tmp_path)
    log = (tmp_path / "halted" / "ngspice.log").read_text()
    whole = runner.run(without_halts(text), expect, 25, tmp_path / "whole", build=tmp_path)
    print({name: (halted[name], whole[name]) for name in expect})
    assert "condition met" in log and "condition met" not in (tmp_path / "whole" / "ngspice.log").read_text()
    assert halted == whole


@pytest.mark.ngspice
def test_halted_points_repeat_the_runs_to_the_end(tmp_path):
    # Two points in one session, so the second runs after the first one's halt is cleared
    characterizer, text, expect = session(tmp_path, HD_BUF, "fall", [(0.05, 0.01, 0.1), (0.5, 0.2, 0.5)])
    try:
        halted = runner.run(text, expect, 25, tmp_path / "halted", build=tmp_path)
        whole = runner.run(without_halts(text), expect, 25, tmp_path / "whole", build=tmp_path)
    finally:
        characterizer.pool.close()
    assert (tmp_path / "halted" / "ngspice.log").read_text().count("condition met") == 2
    print({name: (halted[name], whole[name]) for name in expect})
    assert halted == whole
