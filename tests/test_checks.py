import pytest

from benchdata import good_point, write_table
from cutrail.checks import check_log, check_point, expected_vptat
from cutrail.tables import BenchError, read_table


def table(tmp_path, **changes):
    columns = {"time": [0.0], **good_point(), **{name: [value] for name, value in changes.items()}}
    return read_table(write_table(tmp_path / "tran.dat", columns))


def test_expected_ptat_voltage_at_27_c():
    assert expected_vptat(27) == pytest.approx(0.1095, abs=0.0002)


def test_running_point_passes(tmp_path):
    check_point(table(tmp_path), -1, 27)


@pytest.mark.parametrize("name, value, words", [
    ("vptat", 0.060, "vptat"),
    ("vptat", 0.160, "vptat"),
    ("vref", 0.560, "vref"),
    ("vout", 1.28, "vout"),
    ("vkick", 1.2, "kick is on"),
])
def test_each_quantity_fails_outside_its_window(tmp_path, name, value, words):
    with pytest.raises(BenchError, match=words):
        check_point(table(tmp_path, **{name: value}), -1, 27)


def test_untrimmed_point_skips_only_the_trim_range(tmp_path):
    check_point(table(tmp_path, vout=1.124, vref=0.562), -1, 27, trimmed=False)
    with pytest.raises(BenchError, match="vout"):
        check_point(table(tmp_path, vout=1.124), -1, 27)
    with pytest.raises(BenchError, match="kick is on"):
        check_point(table(tmp_path, vout=1.124, vkick=1.2), -1, 27, trimmed=False)
    with pytest.raises(BenchError, match="vptat"):
        check_point(table(tmp_path, vptat=0.060), -1, 27, trimmed=False)


def test_bandgap_point_needs_no_vout_but_still_holds_vref(tmp_path):
    from cutrail.bandgap import OUTPUTS

    columns = {"time": [0.0], **{name: values for name, values in good_point().items() if name != "vout"}}
    check_point(read_table(write_table(tmp_path / "bandgap.dat", columns)), -1, 27, outputs=OUTPUTS)
    with pytest.raises(BenchError, match="vref"):
        check_point(read_table(write_table(tmp_path / "bandgap.dat", {**columns, "vref": [0.64]})), -1, 27, outputs=OUTPUTS)
    with pytest.raises(BenchError, match="no column vout"):
        check_point(read_table(write_table(tmp_path / "bandgap.dat", columns)), -1, 27)


def test_kick_threshold_is_a_tenth_of_a_volt(tmp_path):
    check_point(table(tmp_path, vkick=0.09), -1, 27)
    with pytest.raises(BenchError, match="kick"):
        check_point(table(tmp_path, vkick=0.11), -1, 27)


def test_tempc_column_overrides_the_corner_temperature(tmp_path):
    cold = table(tmp_path, tempc=-40, vptat=expected_vptat(-40))
    check_point(cold, -1, 125)
    without_column = table(tmp_path, vptat=expected_vptat(-40))
    with pytest.raises(BenchError, match="vptat"):
        check_point(without_column, -1, 125)


def test_no_temperature_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        check_point(table(tmp_path), -1, None)


def test_log_with_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix\nTransient op started\nTransient op finished successfully\n")
    with pytest.raises(BenchError, match="transient fallback"):
        check_log(log)


def test_log_missing_fails_and_clean_log_passes(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Circuit: bench\nNo. of Data Rows : 1\n")
    check_log(tmp_path / "run.log")
