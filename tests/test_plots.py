import struct

import numpy as np

from benchdata import good_point, two_pole, write_injection, write_table
from cutrail import plots


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_three_plots_from_typical_runs(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "plots"

    # regulation
    (runs / "reg" / "tt").mkdir(parents=True)
    supply, load = np.meshgrid(np.linspace(2.7, 3.6, 10), np.linspace(5e-3, 0, 21), indexing="ij")
    write_table(runs / "reg" / "tt" / "reg_dc.dat",
                {"vsup": supply.ravel(), "iload": load.ravel(), "vout": 1.2 - 0.4 * load.ravel() + 5e-4 * (supply.ravel() - 3.3)})

    # start-up, with a mismatch sample that must be passed over
    time = np.linspace(0, 60e-6, 601)
    vdd = np.minimum(time / 10e-6, 1) * 2.7
    for folder in ("tt_vdd_2.7", "tt_vdd_2.7_sample_3"):
        (runs / "startup" / folder).mkdir(parents=True)
        columns = {"time": time, "vsup": vdd, **good_point(time.size), "vdd": vdd,
                   "vout": 1.2 * (1 - np.exp(-time / 8e-6)), "vref": 0.6 * (1 - np.exp(-time / 3e-6))}
        write_table(runs / "startup" / folder / "startup_load.dat", columns)

    # loop gain
    (runs / "loop" / "tt").mkdir(parents=True)
    frequency = np.logspace(0, 9, 181)
    for label, poles in (("0ma", (1000, 300, 3e5)), ("100ua", (500, 1e3, 2e6)), ("5ma", (2000, 1e3, 4e6))):
        write_injection(runs / "loop" / "tt", label, frequency, two_pole(frequency, *poles))

    assert plots.main([str(runs), str(out)]) == 0
    for name in ("startup.png", "regulation.png", "loop_gain.png"):
        assert png_size(out / name) == (640, 420)
        assert (out / name).stat().st_size < 100e3


def test_plots_fail_without_typical_runs(tmp_path, capsys):
    (tmp_path / "runs" / "startup" / "slow").mkdir(parents=True)
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "plots")]) == 1
    assert "no typical-corner run" in capsys.readouterr().err
