# Film table loading tests

import shutil

import pytest

from toric.films.table import DATA, TableError, load_tables, read_expected


# Tables of one process in a scratch folder
@pytest.fixture
def scratch(tmp_path):
    shutil.copytree(DATA / "tt", tmp_path / "tt")
    return tmp_path


def test_load_tables_reads_every_table(scratch):
    tables = load_tables("tt", scratch)
    print(f"{len(tables)} tables read")
    assert len(tables) == 20


# A file whose header names another width, film or process
@pytest.mark.parametrize("key, value", [("width_um", "2"), ("name", "res_generic_po"), ("process", "ss"),
                                        ("table", "wire")])
def test_header_must_name_the_table_asked_for(scratch, key, value):
    path = scratch / "tt" / "rnwell_w1.00.csv"
    lines = [f"# {key}: {value}" if line.startswith(f"# {key}:") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError) as error:
        read_expected("tt", "film", "rnwell", 1.0, scratch)
    print(error.value)
    with pytest.raises(TableError):
        load_tables("tt", scratch)


# One table missing
def test_missing_table_fails_the_load(scratch):
    (scratch / "tt" / "wire_m1_w0.50.csv").unlink()
    with pytest.raises(TableError) as error:
        load_tables("tt", scratch)
    print(error.value)
    assert "wire_m1_w0.50.csv" in str(error.value)
