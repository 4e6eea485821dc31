# ngspice runner tests

import pytest

from toric.liberty import netlist
from toric.spice import deck, header, runner

pytestmark = pytest.mark.ngspice

DEVICES = ["r_high", "r_generic", "r_xhigh", "r_well", "r_li", "r_metal", "c_mim", "delay_inv"]


def small_deck(control, title="runner test", body="r1 a 0 1k\nv1 a 0 1\n"):
    return f"* {title}\n{body}.control\nset num_threads=1\nset numdgt=11\n{control}\n.endc\n.end\n"


def test_reduced_header_matches_full_library(tmp_path):
    path, _ = netlist.write_netlist("sky130_fd_sc_hd__inv_2", tmp_path / "netlists")
    reduced = f".include {header.write_header('tt', tmp_path / 'headers')}"
    results = {}
    for label, models in (("reduced", reduced), ("full", header.full_library_text("tt"))):
        text = deck.render_template("model_identity.sp", models=models, netlist=path, temp=25)
        results[label] = runner.run(text, DEVICES, 25, tmp_path / label, build=tmp_path / "build")
        print(label, results[label])

    # compare every device family at full precision
    for name in DEVICES:
        assert results["reduced"][name] == pytest.approx(results["full"][name], rel=1e-9), name
    assert 5e-11 < results["reduced"]["delay_inv"] < 6e-11
    assert 3000 < results["reduced"]["r_high"] < 4500


def test_result_lines_are_read(tmp_path):
    text = small_deck("op\nlet x = 1/3\nprint x")
    assert runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path) == {"x": pytest.approx(1 / 3, rel=1e-10)}


def test_error_line_fails(tmp_path):
    text = small_deck("op\nlet y = nosuchvector * 2\nlet x = 1\nprint x")
    with pytest.raises(runner.SpiceError, match="ngspice reported"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_failed_measure_with_a_follow_on_error_is_a_measure_error(tmp_path):
    # the let after the failed measure prints an error of its own; the run must still count as a short window
    body = "r1 a 0 1k\nc1 a 0 1p\nv1 a 0 pwl(0 0 1n 1)\n"
    text = small_deck("tran 1p 0.5n\nmeas tran tx when v(a)=0.9 rise=1\nlet x = tx * 2\nprint x", body=body)
    with pytest.raises(runner.MeasureError, match="measurement failed"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_failed_measure_fails(tmp_path):
    body = "r1 a 0 1k\nc1 a 0 1p\nv1 a 0 pwl(0 0 1n 1)\n"
    text = small_deck("tran 1p 0.5n\nmeas tran tx when v(a)=0.9 rise=1\nlet x = 1\nprint x", body=body)
    with pytest.raises(runner.MeasureError, match="measurement failed"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_nonzero_exit_fails(tmp_path):
    text = small_deck("op\nlet x = 1\nprint x", body="r1 a 0 1k\nv1 a 0 1\nxq a 0 nokit_subcircuit\n")
    with pytest.raises(runner.SpiceError, match="exited with"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_unparsed_result_line_fails(tmp_path):
    text = small_deck('op\necho "x = 1.5e-3 ohm"')
    with pytest.raises(runner.SpiceError, match="unparsed result line"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_missing_result_fails(tmp_path):
    text = small_deck("op\nlet x = 1\nprint x")
    with pytest.raises(runner.SpiceError, match="not printed: y"):
        runner.run(text, ["x", "y"], 27, tmp_path / "run", build=tmp_path)


def test_deck_without_one_thread_fails(tmp_path):
    text = small_deck("op\nlet x = 1\nprint x").replace("set num_threads=1\n", "")
    with pytest.raises(runner.SpiceError, match="num_threads"):
        runner.run(text, ["x"], 27, tmp_path / "run", build=tmp_path)


def test_temperature_set_before_reset_fails(tmp_path):
    # reset restores the deck's own temperature, so the n-well strip would read at 27 C
    models = header.write_header("tt", tmp_path / "headers")
    body = f".include {models}\n.param length=20\nvwell well 0 1\nrwell well 0 rnwell w=2 l={{length}}\n"
    control = "set temp = -40\nalterparam length = 20\nreset\nop\nlet r = -1/i(vwell)\nprint r"
    with pytest.raises(runner.SpiceError, match="ran at 27"):
        runner.run(small_deck(control, body=body), ["r"], -40, tmp_path / "before", build=tmp_path)

    # the same deck with the temperature set after the reset reads at -40 C
    control = "alterparam length = 20\nreset\nset temp = -40\nop\nlet r = -1/i(vwell)\nprint r"
    cold = runner.run(small_deck(control, body=body), ["r"], -40, tmp_path / "after", build=tmp_path)["r"]
    assert cold < 16500


def test_wrong_temperature_sequence_fails():
    stdout = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nx = 1.0\n"
    assert runner.parse_output(stdout, "", ["x"], [25]) == {"x": 1.0}
    with pytest.raises(runner.SpiceError, match="1 analyses ran where 2"):
        runner.parse_output(stdout, "", ["x"], [25, 125])
    with pytest.raises(runner.SpiceError, match="no analysis ran"):
        runner.parse_output("x = 1.0\n", "", ["x"], 25)


def test_cache_follows_included_file(tmp_path):
    values = tmp_path / "values.spice"
    values.write_text(".param rval=1k\n")
    text = small_deck("op\nlet r = -1/i(v1)\nprint r", body=f".include {values}\nr1 a 0 {{rval}}\nv1 a 0 1\n")
    first = runner.run(text, ["r"], 27, tmp_path / "run", build=tmp_path)["r"]
    log = tmp_path / "run" / "ngspice.log"
    log.unlink()

    # reuse the entry while nothing changed
    assert runner.run(text, ["r"], 27, tmp_path / "run", build=tmp_path)["r"] == first
    assert not log.exists()

    # run again once the included file changes
    values.write_text(".param rval=2k\n")
    second = runner.run(text, ["r"], 27, tmp_path / "run", build=tmp_path)["r"]
    assert log.exists()
    assert first == pytest.approx(1000) and second == pytest.approx(2000)


def test_render_needs_every_field():
    assert deck.render("a {{x}} b {{ y }}", x=1, y="q") == "a 1 b q"
    with pytest.raises(deck.DeckError, match="has no value"):
        deck.render("a {{x}} {{y}}", x=1)
    with pytest.raises(deck.DeckError, match="no deck field"):
        deck.render("a {{x}}", x=1, z=2)


# Header written by many workers at once
def test_header_written_by_parallel_workers(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    from toric.spice.header import header_text, write_header

    for attempt in range(20):
        folder = tmp_path / f"attempt{attempt}"
        with ThreadPoolExecutor(max_workers=8) as pool:
            paths = list(pool.map(lambda _: write_header("tt", folder), range(8)))
        assert len(set(paths)) == 1
        assert paths[0].read_text() == header_text("tt")
        assert sorted(path.name for path in folder.iterdir()) == ["header_tt.spice"]
    print("20 rounds of 8 workers wrote one complete header each time")


def test_runs_read_the_kit_settings(tmp_path, monkeypatch):
    # the kit's spinit sets ngbehavior=hsa; ngspice reports the compatibility mode it runs in
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert any(line.replace(" ", "") == "setngbehavior=hsa" for line in runner.init_lines())
    runner.run(small_deck("op\nlet va = v(a)\nprint va"), ["va"], 27, tmp_path / "run", build=tmp_path / "build")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    print(log.splitlines()[:4])
    assert "Compatibility modes selected: hs a" in log


def test_a_given_init_without_the_kit_behavior_fails(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    with pytest.raises(runner.SpiceError, match="ngbehavior"):
        runner.run(small_deck("op\nlet va = v(a)\nprint va"), ["va"], 27, tmp_path / "run", build=tmp_path / "build")


def test_a_given_init_with_the_kit_behavior_is_kept(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    assert runner.init_folder(tmp_path / "build") == folder
    values = runner.run(small_deck("op\nlet va = v(a)\nprint va"), ["va"], 27, tmp_path / "run", build=tmp_path / "build")
    assert values["va"] == pytest.approx(1.0)
