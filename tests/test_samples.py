import numpy as np
import pytest

from benchdata import write_table
from cutrail import samples
from cutrail.tables import BenchError


def write_sample(folder, untrimmed, offset, slope=0.0, first_code=16):
    """A trimmed sample whose VOUT is 1.2 V plus offset, tilting by slope per kelvin, 1 mV lower at 5 mA."""
    folder.mkdir(parents=True)
    write_table(folder / "trim_search.dat", {"code": [first_code, 17, 16, 18], "vout": [untrimmed, 1.2, 1.199, 1.201]})
    cold, hot = np.linspace(27, -40, 11), np.linspace(27, 125, 15)
    for load, shift in (("0ma", 0.0), ("5ma", -1e-3)):
        for side, temperature in (("cold", cold), ("hot", hot)):
            write_table(folder / f"trim_sweep_{load}_3.3v_{side}.dat",
                        {"tempc": temperature, "vout": 1.2 + offset + shift + slope * (temperature - 27),
                         "vsup": np.full(temperature.size, 3.3)})


def test_sigmas_of_known_samples(tmp_path):
    runs = tmp_path / "spec"
    for number, (untrimmed, offset, slope) in enumerate([(1.18, -1e-3, 0.0), (1.20, 0.0, 1e-5), (1.22, 1e-3, -1e-5)], start=1):
        write_sample(runs / "trim" / f"tt_sample_{number}", untrimmed, offset, slope)
    found = samples.spread(runs, "tt")
    assert found["samples"] == 3
    assert found["untrimmed"] == pytest.approx(0.02)
    assert found[("0ma", 27.0)] == pytest.approx(1e-3)
    assert found[("5ma", 27.0)] == pytest.approx(1e-3)
    # at 125 C the offsets are -1, 0.98 and 0.02 mV
    assert found[("0ma", 125.0)] == pytest.approx(np.std([-1e-3, 0.98e-3, 0.02e-3], ddof=1))
    assert found["load_shift"] == pytest.approx(0, abs=1e-12)
    assert found["change"] == pytest.approx(np.std([0, 165e-5, -165e-5], ddof=1))
    # 165 K at 1e-5 V/K is 1.65 mV on 1.2 V
    assert found["drift_max"] == pytest.approx(1.65e-3 / (1.2 * 165) * 1e6, rel=1e-3)
    assert found["drift_over"] == 0


def test_drift_count_over_the_limit(tmp_path):
    runs = tmp_path / "spec"
    write_sample(runs / "trim" / "tt_sample_1", 1.2, 0.0, 1e-4)
    write_sample(runs / "trim" / "tt_sample_2", 1.2, 0.0, -1e-5)
    found = samples.spread(runs, "tt")
    assert found["drift_over"] == 1
    assert found["drift_max"] == pytest.approx(83.3, rel=1e-2)


def test_search_that_does_not_start_at_code_16_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 1.2, 0.0, first_code=15)
    with pytest.raises(BenchError, match="not code 16"):
        samples.sample_figures(tmp_path / "tt_sample_1")


def test_one_sample_or_none_fails(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_sample(runs / "trim" / "tt_sample_1", 1.2, 0.0)
    with pytest.raises(BenchError, match="fewer than two"):
        samples.spread(runs, "tt")
    assert samples.main([str(runs), "slow"]) == 1
    assert "no mismatch samples" in capsys.readouterr().err


def test_missing_sweep_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 1.2, 0.0)
    (tmp_path / "tt_sample_1" / "trim_sweep_5ma_3.3v_hot.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        samples.sample_figures(tmp_path / "tt_sample_1")
