# Stage report tests

import pytest

from toric.report.stage import spec_bound

ROW = '[[spec]]\nname = "stage_delay_error_pct"\nfigure = "stage.stage_delay_error_pct"\nmax = {bound}\n'


def configuration(tmp_path, own="", limits=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "project.toml"
    path.write_text(f'include = "signoff/limits.toml"\n{own}')
    return path


@pytest.mark.parametrize("where", ["limits", "own"])
def test_bound_from_the_configuration_or_its_include(tmp_path, where):
    path = configuration(tmp_path, **{where: ROW.format(bound=4.5)})
    print(f"\n{where}: {spec_bound('stage_delay_error_pct', path)}")
    assert spec_bound("stage_delay_error_pct", path) == 4.5


def test_committed_configuration_holds_both_stage_bounds():
    assert spec_bound("stage_delay_error_pct") == spec_bound("stage_slew_error_pct") == 5.0


@pytest.mark.parametrize("own, limits, message", [
    ("", "", "0 \\[\\[spec\\]\\] rows"),
    (ROW.format(bound=5), ROW.format(bound=5), "2 \\[\\[spec\\]\\] rows"),
    ("", ROW.format(bound=5).replace("max = 5\n", ""), "1 \\[\\[spec\\]\\] rows named stage_delay_error_pct with a max"),
    ("", "[[spec]\n", "cannot be read"),
], ids=["missing", "twice", "no max", "garbled"])
def test_bad_configuration_fails(tmp_path, own, limits, message):
    path = configuration(tmp_path, own, limits)
    with pytest.raises(ValueError, match=message):
        spec_bound("stage_delay_error_pct", path)


def test_missing_include_fails(tmp_path):
    path = configuration(tmp_path)
    (tmp_path / "signoff" / "limits.toml").unlink()
    with pytest.raises(ValueError, match="cannot be read"):
        spec_bound("stage_delay_error_pct", path)
