import pytest

from cutrail.tables import BenchError, read_table


def test_reads_columns_and_drops_the_repeated_scale(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" code code vout\n 1 1 1.2\n 2 2 1.25\n")
    table = read_table(path, ["code", "vout"])
    assert table.names == ["code", "vout"]
    assert list(table["vout"]) == [1.2, 1.25]
    assert table.row(-1) == {"code": 2.0, "vout": 1.25}


@pytest.mark.parametrize("text, words", [
    ("time vout\n", "no data rows"),
    ("", "empty"),
    ("time vref\n0 0.6\n", "no column vout"),
    ("time vout\n0 1.2\n1e-6 1.2x\n", "not a number"),
    ("time vout\n0 1.2\n1e-6\n", "has 1 values for 2 columns"),
    ("time vout\n0 nan\n", "nan"),
    ("time vout\n0 -inf\n", "-inf"),
    ("time vout vout\n0 1.2 1.3\n", "appears twice"),
])
def test_garbled_tables_fail_naming_the_file(tmp_path, text, words):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=words) as failure:
        read_table(path, ["time", "vout"])
    assert str(path) in str(failure.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_table(tmp_path / "absent.dat")
