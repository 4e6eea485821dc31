# Stage reference tests

import re
from pathlib import Path

import pytest

from toric import kit
from toric.kit import ROOT
from toric.liberty import netlist
from toric.net.netfile import read_net
from toric.net.network import NetError, NetFile, Sink, Stage
from toric.spice import header, runner
from toric.spice.pool import Pool
from toric.stage import reference
from toric.corners import pin_capacitance

NETS = Path(__file__).resolve().parent / "fixtures" / "nets"
CORNER = kit.corner("tt_025C_1v80")
HD_INV = "sky130_fd_sc_hd__inv_2"
HDLL_INV = "sky130_fd_sc_hdll__inv_2"
HD_NAND = "sky130_fd_sc_hd__nand3_1"
HD_MUX = "sky130_fd_sc_hd__mux2_1"
SINK_FALL = pin_capacitance(ROOT / "libs" / CORNER.name / f"{HD_INV}.lib", HD_INV, "A", "fall")


def net(name, ports):
    path = NETS / f"{name}.sp"
    return NetFile(name, tuple(ports), [], path, path.read_text())


def stage(name, net_file=None, driver=HD_INV, pin="A", edge="rise", slew=0.1, sides=None, sinks=None):
    net_file = net_file or net("ref_one_sink", ["drv", "s1"])
    sinks = sinks or tuple(Sink(port, HD_INV, "A") for port in net_file.ports[1:])
    return Stage(name, NETS / f"{name}.toml", net_file, driver, pin, edge, slew, sides or {}, sinks)


def caps_of(*stages):
    return {each.name: {sink.node: SINK_FALL for sink in each.sinks} for each in stages}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return header.write_header("tt", tmp_path_factory.mktemp("headers"))


def control_lines(text):
    return text.split(".control", 1)[1].splitlines()


def transient(text):
    return [float(word) for word in re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()]


# Grouping

def test_group_ratio_just_inside_and_just_past():
    assert reference.group_stages({"a": 1e-9, "b": 4e-9}) == [["a", "b"]]
    assert reference.group_stages({"a": 1e-9, "b": 4.0001e-9}) == [["a"], ["b"]]
    assert reference.group_stages({"a": 1e-9, "b": 2.0001e-9}, ratio=2) == [["a"], ["b"]]


def test_group_takes_unsorted_input_in_either_order():
    forward = {"a": 1e-9, "b": 5e-9, "c": 3e-9, "d": 12e-9}
    backward = dict(reversed(list(forward.items())))
    for times in (forward, backward):
        assert reference.group_stages(times) == [["a", "c"], ["b", "d"]]


def test_lone_slow_stage_gets_its_own_group():
    groups = reference.group_stages({"slow": 60e-9, "a": 1e-9, "b": 2e-9, "c": 0.8e-9})
    assert groups == [["c", "a", "b"], ["slow"]]


def test_group_size_just_reached_and_just_past():
    times = {f"s{index}": 1e-9 for index in range(4)}
    assert reference.group_stages(times, size=4) == [["s0", "s1", "s2", "s3"]]
    assert reference.group_stages(times, size=3) == [["s0", "s1", "s2"], ["s3"]]
    with pytest.raises(NetError):
        reference.group_stages(times, size=0)


def test_empty_input_gives_no_groups():
    assert reference.group_stages({}) == []


@pytest.mark.parametrize("times, ratio", [({"a": 0.0}, 4), ({"a": -1e-9}, 4), ({"a": float("nan")}, 4),
                                          ({"a": "1n"}, 4), ({"a": 1e-9}, 0.5)])
def test_garbled_stop_time_or_ratio_fails(times, ratio):
    with pytest.raises(NetError):
        reference.group_stages(times, ratio)


# Driver and sink states

def test_output_edge_follows_function_and_side_state():
    assert reference.output_edge(stage("a")) == "fall"
    assert reference.output_edge(stage("a", edge="fall")) == "rise"
    assert reference.output_edge(stage("n", driver=HD_NAND, sides={"B": 1, "C": 1})) == "fall"
    assert reference.output_edge(stage("m", driver=HD_MUX, pin="S", sides={"A0": 0, "A1": 1})) == "rise"
    assert reference.output_edge(stage("m", driver=HD_MUX, pin="S", sides={"A0": 1, "A1": 0})) == "fall"


@pytest.mark.parametrize("sides, message", [
    ({}, "needs a level for side input B, C"),
    ({"B": 1}, "needs a level for side input C"),
    ({"B": 0, "C": 1}, "holds"),
    ({"B": 1, "C": 2}, "neither 0 nor 1"),
    ({"B": 1, "C": 1, "A": 1}, "no side input"),
    ({"B": 1, "C": 1, "D": 1}, "no side input"),
])
def test_driver_side_state_faults_fail(sides, message):
    with pytest.raises(NetError, match=message):
        reference.output_edge(stage("n", driver=HD_NAND, sides=sides))


def test_unknown_driver_or_edge_fails():
    with pytest.raises(NetError, match="no function known"):
        reference.output_edge(stage("a", driver="sky130_fd_sc_hd__nokit_1"))
    with pytest.raises(NetError, match="neither rise nor fall"):
        reference.output_edge(stage("a", edge="both"))
    with pytest.raises(NetError, match="has no input"):
        reference.output_edge(stage("a", pin="B"))


# Rendered deck

def test_deck_keeps_plain_geometries(tmp_path, models):
    text, _ = reference.stage_deck([stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, models, "caps", tmp_path)
    print(text)
    assert "X1 drv s1 0 sky130_fd_pr__res_high_po w=1 l=10\n" in text
    nets = text.split("* stage a")[1].split(".option")[0]
    assert not re.search(r"\b[wl]=[-+0-9.e]+u", nets)


def test_parsed_net_file_renders(tmp_path, models):
    parsed = read_net(NETS / "ref_two_sinks.sp")
    each = stage("a", parsed)
    text, probes = reference.stage_deck([each], caps_of(each), {"a": 1e-9}, CORNER, models, "caps", tmp_path)
    assert "xnet_s0 s0_n_drv s0_n_s1 s0_n_s2 s0_ref_two_sinks" in text
    assert "R3 mid s2 sky130_fd_pr__res_generic_m1 w=0.14 l=20\n" in text
    assert sorted(probes["a"]) == ["s1", "s2"]


def test_every_stage_has_its_own_prefix(tmp_path, models):
    stages = [stage("a"), stage("b", edge="fall"), stage("c", net("ref_two_sinks", ["drv", "s1", "s2"]))]
    times = {each.name: 1e-9 for each in stages}
    text, names = reference.stage_deck(stages, caps_of(*stages), times, CORNER, models, "caps", tmp_path)

    # Check subcircuits and result names
    for index, each in enumerate(stages):
        prefix = f"s{index}"
        assert f".subckt {prefix}_{each.net.name} " in text
        assert f".ends {prefix}_{each.net.name}\n" in text
        assert all(probe.key.startswith(f"{prefix}_") for probe in names[each.name].values())
    assert len(re.findall(r"^\.subckt ", text, re.M)) == 3

    # Check that every line outside the subcircuits names one stage only
    top = []
    inside = False
    for line in text.split(".control")[0].splitlines():
        word = line.split()[0].lower() if line.split() else ""
        inside = (inside or word == ".subckt") and word != ".ends"
        if word and not inside and word[0] not in "*.":
            top.append(line)
    stage_lines = [line for line in top if not line.startswith("vv")]
    for line in stage_lines:
        assert len(set(re.findall(r"\bs(\d+)_", line))) == 1, line
    assert len({line.split()[0] for line in top}) == len(top)
    print(f"{len(stage_lines)} stage lines outside the subcircuits, each with one prefix")


def test_steps_and_stop_time_of_a_group(tmp_path, models):
    fast, slow = stage("fast"), stage("slow", edge="fall")
    caps = caps_of(fast, slow)
    for order in ([fast, slow], [slow, fast]):
        stop_times = {each.name: time for each, time in zip(order, (0.5e-9, 1.9e-9))}
        text, _ = reference.stage_deck(order, caps, stop_times, CORNER, models, "caps", tmp_path)
        step, stop, start, largest = transient(text)
        assert stop == pytest.approx(1.9e-9) and start == 0 and largest == step
        assert stop / step <= reference.STEPS == 20000
        assert stop / step == pytest.approx(20000)

    # Stretch the window for a rerun
    text, _ = reference.stage_deck([fast, slow], caps, {"fast": 1e-9, "slow": 0.5e-9}, CORNER, models, "caps",
                                   tmp_path, stretch=4)
    step, stop, _, _ = transient(text)
    assert stop == pytest.approx(4e-9) and stop / step == pytest.approx(20000)


def test_temperature_set_after_the_last_reset(tmp_path, models):
    text, _ = reference.stage_deck([stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, models, "caps", tmp_path)
    lines = control_lines(text)
    resets = [index for index, line in enumerate(lines) if line.strip() == "reset"]
    temperature = lines.index("set temp = 25")
    analysis = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert max(resets, default=-1) < temperature < analysis
    assert "set num_threads=1" in lines

    # Leave the temperature to a sign-off header
    text, _ = reference.stage_deck([stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, models, "caps",
                                   tmp_path, temperature_from_header=True)
    assert not any(line.startswith("set temp") for line in control_lines(text))


def test_real_sinks_get_sensitising_levels_and_pin_load(tmp_path, models):
    two = net("ref_two_sinks", ["drv", "s1", "s2"])
    sinks = (Sink("s1", HD_NAND, "B"), Sink("s2", HD_MUX, "S"))
    text, _ = reference.stage_deck([stage("a", two, sinks=sinks)], None, {"a": 1e-9}, CORNER, models, "cells",
                                   tmp_path)
    assert f"xsink_s0_0 vpwr s0_n_s1 vpwr vgnd vnb vpb vpwr s0_q0 {HD_NAND}" in text
    assert f"xsink_s0_1 vgnd vpwr s0_n_s2 vgnd vnb vpb vpwr s0_q1 {HD_MUX}" in text
    assert "cq_s0_0 s0_q0 0 5.0000000000e-15" in text
    assert "csink" not in text


@pytest.mark.parametrize("change, message", [
    (lambda caps: caps["a"].pop("s1"), "no positive capacitance"),
    (lambda caps: caps["a"].update(s1=0.0), "no positive capacitance"),
    (lambda caps: caps["a"].update(s1=-1e-15), "no positive capacitance"),
    (lambda caps: caps["a"].update(s1="4f"), "no positive capacitance"),
    (lambda caps: caps["a"].update(s9=1e-15), "capacitances given for"),
])
def test_sink_capacitance_faults_fail(tmp_path, models, change, message):
    caps = caps_of(stage("a"))
    change(caps)
    with pytest.raises(NetError, match=message):
        reference.stage_deck([stage("a")], caps, {"a": 1e-9}, CORNER, models, "caps", tmp_path)


def test_stage_faults_fail(tmp_path, models):
    def render(stages, mode="caps", stop=1e-9):
        times = {each.name: stop for each in stages}
        return reference.stage_deck(stages, caps_of(*stages), times, CORNER, models, mode, tmp_path)

    garbled = NetFile("ref_missing", ("drv", "s1"), [], NETS / "ref_missing.sp", "* no subcircuit here\n")
    cases = [
        (lambda: render([stage("a")], mode="nokit"), "neither caps nor cells"),
        (lambda: render([stage("a")], stop=0.0), "stop time 0.0 is not a positive"),
        (lambda: render([stage("a")], stop=None), "stop time None is not a positive"),
        (lambda: render([]), "at least one stage"),
        (lambda: render([stage("a", slew=0.0)]), "input slew 0.0 ns is not positive"),
        (lambda: render([stage("a", slew="0.1")]), "input slew '0.1' ns is not positive"),
        (lambda: render([stage("a", garbled)]), "0 subcircuits named ref_missing"),
        (lambda: render([stage("a", sinks=(Sink("s9", HD_INV, "A"),))]), "no sink port"),
        (lambda: render([stage("a", sinks=(Sink("s1", HD_INV, "A"),) * 2)]), "listed twice"),
        (lambda: render([stage("a", sinks=(Sink("s1", HD_INV, "B"),))], mode="cells"), "no arc from B"),
        (lambda: render([stage("a", sinks=(Sink("s1", "sky130_fd_sc_hd__nokit_1", "A"),))], mode="cells"),
         "no function known"),
    ]
    for call, message in cases:
        with pytest.raises(NetError, match=message):
            call()

    # A net whose subcircuit never ends
    path = tmp_path / "ref_open.sp"
    path.write_text(".subckt ref_open drv s1\nC1 s1 0 1f\n")
    with pytest.raises(NetError, match="has no .ends"):
        render([stage("a", NetFile("ref_open", ("drv", "s1"), [], path))])


def test_call_faults_fail(tmp_path, models):
    pool = Pool(jobs=1, build=tmp_path, quiet=True)
    try:
        with pytest.raises(NetError, match="two stages are named a"):
            reference.run_references([stage("a"), stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, models,
                                     pool, tmp_path)
        with pytest.raises(NetError, match="stop times given for"):
            reference.run_references([stage("a")], caps_of(stage("a")), {"b": 1e-9}, CORNER, models, pool, tmp_path)
        with pytest.raises(NetError, match="no sink capacitances for"):
            reference.run_references([stage("a")], {}, {"a": 1e-9}, CORNER, models, pool, tmp_path)
    finally:
        pool.close()
    assert pool.runs == 0


# Simulation

HAND_DECK = """* one hd inv_2 stage written by hand, flat, with its own step and options
.include {header}
.include {netlist}
vsupply supply 0 1.8
va a 0 pwl(0 0 20p 0 {ramp_end} 1.8)
xinv a 0 0 supply supply y sky130_fd_sc_hd__inv_2
xstrip y far 0 sky130_fd_pr__res_high_po w=1 l=10
cwire far 0 20f
cpin far 0 {pin}
.control
set num_threads=1
set numdgt=11
set temp = 25
tran 0.5p 1n 0 0.5p
meas tran tin when v(a)=0.9 rise=1
meas tran tmid when v(far)=0.9 fall=1
meas tran thigh when v(far)=1.44 fall=1
meas tran tlow when v(far)=0.36 fall=1
let delay = tmid - tin
let slew = tlow - thigh
print delay
print slew
.endc
.end
"""


@pytest.mark.ngspice
def test_one_stage_against_hand_written_deck(tmp_path, models):
    path, _ = netlist.write_netlist(HD_INV, tmp_path / "netlists")
    text = HAND_DECK.format(header=models, netlist=path, ramp_end=f"{20e-12 + 0.1e-9 / 0.6:.10e}", pin=SINK_FALL)
    hand = runner.run(text, ["delay", "slew"], 25, tmp_path / "hand", build=tmp_path)

    pool = Pool(jobs=1, build=tmp_path)
    try:
        results, runs = reference.run_references([stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, models,
                                                 pool, tmp_path)
    finally:
        pool.close()
    delay, slew = results["a"]["s1"]
    print(f"reference {delay * 1e12:.4f} ps, {slew * 1e12:.4f} ps; "
          f"hand {hand['delay'] * 1e12:.4f} ps, {hand['slew'] * 1e12:.4f} ps; {runs.transients} transient")
    assert delay == pytest.approx(hand["delay"], rel=1e-3)
    assert slew == pytest.approx(hand["slew"], rel=1e-3)
    assert runs.transients == 1 and runs.groups[0].stop_time == 1e-9
    assert 50e-12 < delay < 500e-12


@pytest.mark.ngspice
def test_short_window_doubles_and_counts(tmp_path, models):
    pool = Pool(jobs=2, build=tmp_path)
    stages = [stage("a"), stage("b", net("ref_two_sinks", ["drv", "s1", "s2"]), driver=HDLL_INV, edge="fall", slew=0.3)]
    try:
        # Start stage a at an eighth of its window, stage b in a group of its own
        results, runs = reference.run_references(stages, caps_of(*stages), {"a": 0.05e-9, "b": 2e-9}, CORNER, models,
                                                 pool, tmp_path)
        again, _ = reference.run_references(stages, caps_of(*stages), {"a": 1e-9, "b": 2e-9}, CORNER, models,
                                            pool, tmp_path)
    finally:
        pool.close()
    groups = {tuple(group.stages): group for group in runs.groups}
    print({names: (group.stop_time, group.transients, round(group.seconds, 2)) for names, group in groups.items()})
    assert groups[("a",)].stop_time == pytest.approx(0.4e-9)
    assert groups[("a",)].transients == 4
    assert groups[("b",)].transients == 1
    assert runs.transients == 5
    assert set(results["b"]) == {"s1", "s2"}
    for name in ("a", "b"):
        for node, (delay, slew) in results[name].items():
            assert delay == pytest.approx(again[name][node][0], rel=1e-3)
            assert slew == pytest.approx(again[name][node][1], rel=1e-3)


@pytest.mark.ngspice
def test_real_sinks_run_beside_caps(tmp_path, models):
    two = net("ref_two_sinks", ["drv", "s1", "s2"])
    stages = [stage("a", two, sinks=(Sink("s1", HD_INV, "A"), Sink("s2", HDLL_INV, "A")))]
    pool = Pool(jobs=1, build=tmp_path)
    try:
        caps, _ = reference.run_references(stages, caps_of(*stages), {"a": 1e-9}, CORNER, models, pool, tmp_path)
        cells, runs = reference.run_references(stages, None, {"a": 1e-9}, CORNER, models, pool, tmp_path, mode="cells")
    finally:
        pool.close()
    for node in ("s1", "s2"):
        print(f"{node}: caps {caps['a'][node][0] * 1e12:.3f} ps, cells {cells['a'][node][0] * 1e12:.3f} ps")
        assert cells["a"][node][0] == pytest.approx(caps["a"][node][0], rel=0.1)
        assert cells["a"][node] != caps["a"][node]
    assert runs.mode == "cells" and runs.transients == 1


@pytest.mark.ngspice
def test_sign_off_header_sets_the_temperature(tmp_path, models):
    def run_with(temperature):
        signoff = tmp_path / f"signoff_{temperature}.spice"
        signoff.write_text(f".include {models}\n.temp {temperature}\n")
        return reference.run_references([stage("a")], caps_of(stage("a")), {"a": 1e-9}, CORNER, signoff, pool,
                                        tmp_path, temperature_from_header=True)

    pool = Pool(jobs=1, build=tmp_path)
    try:
        # Run at the corner's temperature, then with a header that disagrees with it
        results, _ = run_with(25)
        print(f"header at 25 C: delay {results['a']['s1'][0] * 1e12:.3f} ps")
        assert results["a"]["s1"][0] > 0
        with pytest.raises(runner.SpiceError, match="ran at 100"):
            run_with(100)
        print("header at 100 C for a 25 C corner fails")
    finally:
        pool.close()


@pytest.mark.ngspice
@pytest.mark.parametrize("name, stop, error, sessions", [
    ("ref_unknown_device", 1e-9, "exited with|ngspice reported", 1),
    ("ref_one_sink", 10e-12, "measurement failed", 4),
])
def test_failing_session_writes_no_result(tmp_path, models, name, stop, error, sessions):
    counted = []
    original = runner.run

    def counting_run(*arguments, **keywords):
        counted.append(1)
        return original(*arguments, **keywords)

    pool = Pool(jobs=1, build=tmp_path)
    try:
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(runner, "run", counting_run)
            with pytest.raises(runner.SpiceError, match=error):
                reference.run_references([stage("a", net(name, ["drv", "s1"]))], caps_of(stage("a")), {"a": stop},
                                         CORNER, models, pool, tmp_path)
    finally:
        pool.close()
    print(f"{name}: {len(counted)} sessions, none cached")
    assert len(counted) == sessions
    assert not list((tmp_path / "cache").glob("*.json"))
