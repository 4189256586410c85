import struct

import numpy as np
import pytest

from benchdata import good_point, two_pole, write_injection, write_table
from cutrail import plots
from cutrail.tables import BenchError

CORNERS = ("tt", "slow", "fast")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def folder(runs, bench, name):
    path = runs / bench / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_trim(path, offset=0.0):
    cold, hot = np.linspace(27, -40, 11), np.linspace(27, 125, 15)
    for side, temperature in (("cold", cold), ("hot", hot)):
        write_table(path / f"trim_sweep_0ma_3.3v_{side}.dat",
                    {"tempc": temperature, "vout": 1.2 + offset - 1e-6 * (temperature - 27) ** 2, "vsup": np.full(temperature.size, 3.3)})


def whole_run(runs):
    """A runs folder with every file that the datasheet's plots read."""
    time = np.linspace(0, 60e-6, 601)
    frequency = np.logspace(0, 9, 181)
    for corner in CORNERS:
        write_trim(folder(runs, "trim", corner))
        for number in (1, 2):
            write_trim(folder(runs, "trim", f"{corner}_sample_{number}"), 2e-3 * number)

        vdd = np.full(frequency.size, 1.0)
        vout = 0.01 / (1 + 1j * frequency / 1e5)
        write_table(folder(runs, "psrr", corner) / "psrr_ac.dat",
                    {"frequency": frequency, "vout_re": vout.real, "vout_im": vout.imag, "vdd_re": vdd, "vdd_im": 0 * vdd})

        load = np.interp(time, [0, 20e-6, 21e-6, 40e-6, 41e-6, 60e-6], [0.5e-3, 0.5e-3, 5e-3, 5e-3, 0.5e-3, 0.5e-3])
        write_table(folder(runs, "step", corner) / "step_tran.dat", {"time": time, "vout": 1.2 - 2 * (load - 0.5e-3), "iload": load})

        for rate in ("1mhz", "10mhz"):
            write_table(folder(runs, "toggle", corner) / f"toggle_{rate}_5ma.dat", {"time": time, "vout": 1.2 + 1e-3 * np.sin(time * 1e6)})

        for label in ("10us", "100us", "1ms"):
            supply = np.minimum(time / 30e-6, 1) * 3.3
            write_table(folder(runs, "slowramp", corner) / f"slowramp_{label}.dat",
                        {"time": time, "vsup": supply, "vout": np.minimum(supply, 1.2)})

        for load in ("0ma", "5ma"):
            write_table(folder(runs, "noise", corner) / f"noise_{load}.dat",
                        {"frequency": np.logspace(1, 5, 201), "density": np.full(201, 100e-9)})

        enable = np.where(time > 5e-6, 3.3, 0.0)
        write_table(folder(runs, "wakeup", corner) / "wakeup_5ma.dat",
                    {"time": time, "ven": enable, "vout": np.where(time > 5e-6, 1.2 * (1 - np.exp(-(time - 5e-6) / 8e-6)), 0.0)})
        for label, final in (("code0", 1.125), ("code31", 1.27)):
            write_table(folder(runs, "trimwrite", corner) / f"trimwrite_{label}.dat",
                        {"time": time, "vout": np.where(time > 30e-6, final, 1.2)})

    supply, load = np.meshgrid(np.linspace(2.7, 3.6, 10), np.linspace(5e-3, 0, 21), indexing="ij")
    write_table(folder(runs, "reg", "tt") / "reg_dc.dat",
                {"vsup": supply.ravel(), "iload": load.ravel(), "vout": 1.2 - 0.4 * load.ravel() + 5e-4 * (supply.ravel() - 3.3)})

    # start-up, with a mismatch sample that must be passed over
    ramp = np.minimum(time / 10e-6, 1) * 2.7
    for name in ("tt_vdd_2.7", "tt_vdd_2.7_sample_3"):
        columns = {"time": time, "vsup": ramp, **good_point(time.size), "vdd": ramp,
                   "vout": 1.2 * (1 - np.exp(-time / 8e-6)), "vref": 0.6 * (1 - np.exp(-time / 3e-6))}
        write_table(folder(runs, "startup", name) / "startup_load.dat", columns)

    for label, poles in (("0ma", (1000, 300, 3e5)), ("100ua", (500, 1e3, 2e6)), ("5ma", (2000, 1e3, 4e6))):
        write_injection(folder(runs, "loop", "tt"), label, frequency, two_pole(frequency, *poles))


def test_every_plot_from_a_whole_run(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "plots"
    whole_run(runs)
    assert plots.main([str(runs), str(out)]) == 0
    names = ("vout_temperature", "rejection", "loop_gain", "load_step", "supply_toggle", "ramps", "startup", "regulation", "noise",
             "wakeup", "trim_write")
    assert sorted(path.stem for path in out.glob("*.png")) == sorted(names)
    for name in names:
        assert png_size(out / f"{name}.png") == (640, 420)
        assert (out / f"{name}.png").stat().st_size < 100e3


@pytest.mark.parametrize("removed", ["trim/fast_sample_2/trim_sweep_0ma_3.3v_hot.dat", "noise/slow/noise_5ma.dat",
                                     "toggle/tt/toggle_10mhz_5ma.dat", "loop/tt/loop_5ma_i.dat",
                                     "wakeup/slow/wakeup_5ma.dat", "trimwrite/fast/trimwrite_code31.dat"])
def test_a_missing_file_fails(tmp_path, capsys, removed):
    runs = tmp_path / "runs"
    whole_run(runs)
    (runs / removed).unlink()
    assert plots.main([str(runs), str(tmp_path / "plots")]) == 1
    assert "cutrail.plots" in capsys.readouterr().err


def test_a_missing_runs_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), str(tmp_path / "plots")]) == 1
    assert "missing" in capsys.readouterr().err


def test_samples_in_numeric_order_without_other_corners(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "fast_sample_1", "tt_vdd_2.7_sample_3", "tt"):
        (tmp_path / "trim" / name).mkdir(parents=True)
    assert [path.name for path in plots.samples(tmp_path, "trim", "tt")] == ["tt_sample_2", "tt_sample_10"]
    with pytest.raises(BenchError, match="no mismatch samples at slow"):
        plots.samples(tmp_path, "trim", "slow")


def test_trimmed_curve_joins_both_sides_in_temperature_order(tmp_path):
    write_trim(tmp_path)
    temperature, vout = plots.trimmed_curve(tmp_path)
    assert np.all(np.diff(temperature) >= 0)
    assert temperature[0] == -40 and temperature[-1] == 125
    assert vout[-1] == pytest.approx(1.2 - 1e-6 * 98 ** 2)
    assert vout[0] == pytest.approx(1.2 - 1e-6 * 67 ** 2)


def test_garbled_sweep_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim_sweep_0ma_3.3v_cold.dat").write_text("tempc vout vsup\n27 1.2 x\n")
    with pytest.raises(BenchError, match="not a number"):
        plots.trimmed_curve(tmp_path)
