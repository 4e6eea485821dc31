# Corners of the sign-off configuration

import pytest

from toric import kit


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_configuration_merges_locked_and_ladder_corners():
    corners = kit.load_corners()
    print(f"\n{corners}")
    assert list(corners)[:5] == ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95", "tt_n40C_1v80", "tt_125C_1v80"]
    assert [(corner.process, corner.vdd, corner.temp) for name, corner in corners.items() if name.startswith("tt_")] \
        == [("tt", 1.8, temperature) for temperature in (25.0, -40.0, 125.0, -20.0, 0.0, 50.0, 75.0, 100.0)]
    assert corners["ss_n40C_1v44"] == kit.Corner("ss_n40C_1v44", "ss", 1.44, -40.0)


def test_project_entry_adds_to_the_locked_one(tmp_path):
    limits = write(tmp_path, "limits.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    config = write(tmp_path, "project.toml", f'include = "{limits}"\n[[corner]]\nname = "tt"\nlib = ["a.lib"]\n'
                                             f'[[corner]]\nname = "warm"\nprocess = "tt"\nvdd = 1.8\ntemp = 50\n')
    assert kit.load_corners(config) == {"tt": kit.Corner("tt", "tt", 1.8, 25.0),
                                        "warm": kit.Corner("warm", "tt", 1.8, 50.0)}


@pytest.mark.parametrize("project, words", [
    ('[[corner]]\nname = "tt"\ntemp = 26\n', "corner tt has temp 25 and 26"),
    ('[[corner]]\nname = "cold"\nprocess = "tt"\nvdd = 1.8\n', "corner cold has no temp"),
    ('[[corner]]\nprocess = "tt"\n', "a [[corner]] has no name"),
    ('[[corner]\nname = "tt"\n', "project.toml"),
], ids=["contradicts the locked file", "no temperature", "no name", "garbled"])
def test_bad_configuration_fails(tmp_path, project, words):
    limits = write(tmp_path, "limits.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    config = write(tmp_path, "project.toml", f'include = "{limits}"\n{project}')
    with pytest.raises(kit.KitError) as caught:
        kit.load_corners(config)
    print(f"\n{caught.value}")
    assert words in str(caught.value)


def test_missing_include_fails(tmp_path):
    config = write(tmp_path, "project.toml", f'include = "{tmp_path / "nokit.toml"}"\n')
    with pytest.raises(kit.KitError) as caught:
        kit.load_corners(config)
    print(f"\n{caught.value}")
    assert "nokit.toml" in str(caught.value)


def test_unknown_corner_names_the_configuration():
    with pytest.raises(kit.KitError) as caught:
        kit.corner("tt_nokit")
    assert "'tt_nokit'" in str(caught.value) and "toric.toml has tt_025C_1v80" in str(caught.value)
