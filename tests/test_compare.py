import pytest

from cutrail import compare
from cutrail.tables import BenchError

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def limits_file(folder):
    write(folder / "locked.toml", '[[spec]]\nname = "gain"\nfigure = "a.gain"\nmin = 40\nunit = "dB"\n')
    return write(folder / "config.toml", 'include = "' + str(folder / "locked.toml") + '"\n'
                 '[[spec]]\nname = "peak"\nfigure = "a.peak"\nmax = 1.32\nunit = "V"\n'
                 '[[spec]]\nname = "band"\nfigure = "a.band"\nmin = 1.1\nmax = 1.3\nunit = "V"\nstretch = true\n')


def test_limits_come_from_the_configuration_and_its_include(tmp_path):
    limits = compare.read_limits(limits_file(tmp_path))
    assert limits["gain"] == (40, None, "dB", False)
    assert limits["peak"] == (None, 1.32, "V", False)
    assert limits["band"] == (1.1, 1.3, "V", True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_under_a_max_and_the_smallest_under_a_min(order):
    entries = [("tt", 1.21, "schematic"), ("fast", 1.25, "schematic"), ("slow", 1.19, "schematic")][::order]
    assert compare.worst(entries, None, 1.32)[:2] == (1.25, "fast")
    assert compare.worst(entries, 1.0, None)[:2] == (1.19, "slow")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band_is_the_value_nearest_either_edge(order):
    entries = [("tt", 1.2, "x"), ("slow", 1.29, "x"), ("fast", 1.12, "x")][::order]
    assert compare.worst(entries, 1.1, 1.3)[:2] == (1.29, "slow")


def test_table_puts_both_netlists_side_by_side(tmp_path):
    limits = compare.read_limits(limits_file(tmp_path))
    schematic = compare.read_values(write(tmp_path / "s.csv", HEADER + "gain,tt,51.2,dB,schematic\ngain,slow,48.0,dB,schematic\npeak,tt,1.21,V,schematic\n"))
    extracted = compare.read_values(write(tmp_path / "e.csv", HEADER + "gain,tt,50.9,dB,extracted\ngain,slow,47.5,dB,extracted\npeak,tt,1.22,V,extracted\n"))
    lines = compare.table(limits, schematic, extracted)
    assert lines[2] == "| gain | at least 40 dB | 48 dB (slow) | 47.5 dB (slow) |"
    assert lines[3] == "| peak | at most 1.32 V | 1.21 V (tt) | 1.22 V (tt) |"
    assert len(lines) == 4


@pytest.mark.parametrize("text", ["", "row,where\n", HEADER, HEADER + "gain,tt,oops,dB,schematic\n", HEADER + "gain,tt,1\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(BenchError):
        compare.read_values(write(tmp_path / "v.csv", text))


def test_missing_values_and_limits_fail(tmp_path):
    with pytest.raises(BenchError):
        compare.read_values(tmp_path / "none.csv")
    with pytest.raises(BenchError):
        compare.read_limits(tmp_path / "none.toml")
    with pytest.raises(BenchError):
        compare.read_limits(write(tmp_path / "bad.toml", "[[spec]]\nname = \n"))


def test_runs_with_no_row_in_common_fail(tmp_path):
    limits = compare.read_limits(limits_file(tmp_path))
    one = compare.read_values(write(tmp_path / "a.csv", HEADER + "gain,tt,50,dB,schematic\n"))
    other = compare.read_values(write(tmp_path / "b.csv", HEADER + "peak,tt,1.2,V,extracted\n"))
    with pytest.raises(BenchError):
        compare.table(limits, one, other)


def test_a_condition_or_a_row_without_value_is_named(tmp_path):
    limits = compare.read_limits(limits_file(tmp_path))
    schematic = compare.read_values(write(tmp_path / "s.csv", HEADER + "gain,tt,51.2,dB,schematic\n"))
    extracted = compare.read_values(write(tmp_path / "e.csv", HEADER + "gain,tt,50.9,dB,extracted\ngain,slow,47.5,dB,extracted\npeak,tt,1.22,V,extracted\n"))
    lines = compare.table(limits, schematic, extracted)
    assert lines[2] == "| gain | at least 40 dB | 51.2 dB (tt), no value at slow | 47.5 dB (slow) |"
    assert lines[3] == "| peak | at most 1.32 V | no value | 1.22 V (tt) |"
