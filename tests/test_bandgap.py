import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benchdata import write_table
from cutrail.bandgap import SEARCH, figures, nearest_code, read_search, read_sweep, sweep_name
from cutrail.checks import expected_vptat
from cutrail.tables import BenchError

CASE = Path(__file__).parent / "cases" / "bandgap"
REPOSITORY = Path(__file__).parents[1]
COLD = np.linspace(27, -40, 11)
HOT = np.linspace(27, 125, 15)


def run_bench(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_TEMP": "-40", "PYTHONPATH": str(REPOSITORY)}
    return subprocess.run([sys.executable, "-m", "cutrail.bandgap"], cwd=CASE, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_bench_on_the_stand_in(tmp_path):
    done = run_bench(tmp_path, CASE / "leaves.spice")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())

    # code 17 lies 0.3 mV below 0.600 V and code 18 2.4 mV above
    assert figures["code"] == "17"
    assert float(figures["vref_untrimmed_v"]) == pytest.approx(0.6 * 0.995, abs=1e-6)
    assert float(figures["vref_27c_v"]) == pytest.approx(0.6 * 0.9995, abs=1e-6)
    assert float(figures["vref_max_v"]) == pytest.approx(0.6 * 0.9995, abs=1e-6)
    assert float(figures["vref_min_tempc"]) == pytest.approx(125)
    assert float(figures["vref_drift_ppm"]) == pytest.approx(0.9995 * 98 ** 2 / 165, rel=1e-5)
    assert figures["retried_points"] == "0"


def test_bench_of_a_bandgap_that_never_starts_prints_nothing(tmp_path):
    stuck = tmp_path / "stuck.spice"
    stuck.write_text((CASE / "leaves.spice").read_text().replace("BPTAT PTAT VSS V = ", "BPTAT PTAT VSS V = 0 * "))
    done = run_bench(tmp_path, stuck)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "vptat" in done.stderr


def test_bench_fails_when_ngspice_cannot_read_the_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 1
    assert done.stdout == ""


def point(temperature, vref, code=17):
    """Columns of the bench's tables for a running bandgap at each temperature."""
    temperature = np.asarray(temperature, dtype=float)
    ones = np.ones_like(temperature)
    return {"vsup": 3.3 * ones, "vdd": 3.3 * ones, "vref": vref, "vptat": expected_vptat(temperature),
            "vkick": 0 * ones, **{f"pin{bit}": 3.3 * ((code >> bit) & 1) * ones for bit in range(5)},
            "tempc": temperature, "ramp": ones}


def write_run(folder, vref_at, search_vref=None, code=17):
    """Search and sweep tables of one run, VREF given as a function of temperature."""
    codes = np.arange(32)
    searched = 0.6 + 0.0027 * (codes - code) if search_vref is None else search_vref
    write_table(folder / SEARCH, {"code": codes, "tempc": np.full(32, 27.0), "supply": np.full(32, 3.3),
                                  **{name: values for name, values in point(np.full(32, 27.0), searched).items()
                                     if name in ("vsup", "vdd", "vref", "vptat", "vkick")}})
    for side, temperature in (("cold", COLD), ("hot", HOT)):
        write_table(folder / sweep_name(side), point(temperature, vref_at(temperature), code))


def run_figures(folder):
    search = read_search(folder)
    return figures(search, read_sweep(folder, nearest_code(search["code"], search["vref"])))


def test_drift_of_a_parabola_is_referred_to_0_600_v(tmp_path):
    # 1.5 mV high at 27 C, so a drift referred to VREF there would read 0.25% low
    write_run(tmp_path, lambda temperature: 0.6015 - 3e-7 * (temperature - 27) ** 2)
    result = run_figures(tmp_path)
    assert result["vref_drift_ppm"] == pytest.approx(3e-7 * 98 ** 2 / (0.6 * 165) * 1e6, rel=1e-9)
    assert result["vref_27c_v"] == pytest.approx(0.6015)
    assert (result["vref_max_tempc"], result["vref_min_tempc"]) == (27, 125)
    assert result["code"] == 17


def test_extremes_of_a_falling_reference(tmp_path):
    write_run(tmp_path, lambda temperature: 0.6 - 2e-5 * (temperature - 27))
    result = run_figures(tmp_path)
    assert result["vref_max_v"] == pytest.approx(0.6 + 2e-5 * 67)
    assert result["vref_min_v"] == pytest.approx(0.6 - 2e-5 * 98)
    assert (result["vref_max_tempc"], result["vref_min_tempc"]) == (-40, 125)
    assert result["vref_drift_ppm"] == pytest.approx(2e-5 / 0.6 * 1e6, rel=1e-9)


@pytest.mark.parametrize("codes, vref, chosen", [
    ([15, 16], [0.5991, 0.6004], 16),
    ([15, 16], [0.5996, 0.6009], 15),
    ([16, 15], [0.6004, 0.5991], 16),
    ([16, 15], [0.6009, 0.5996], 15),
    ([3, 4, 5], [0.6030, 0.6002, 0.5990], 4),
])
def test_nearest_code_takes_the_smaller_distance(codes, vref, chosen):
    assert nearest_code(np.array(codes), np.array(vref)) == chosen


def test_nearest_code_needs_codes():
    with pytest.raises(BenchError):
        nearest_code(np.array([]), np.array([]))


def test_sweep_at_another_code_than_the_nearest_fails(tmp_path):
    # the search puts code 18 nearest, the sweeps held 17
    write_run(tmp_path, lambda temperature: 0.6 + 0 * temperature, search_vref=0.6 + 0.0027 * (np.arange(32) - 18))
    with pytest.raises(BenchError, match="did not hold code 18"):
        run_figures(tmp_path)


def edit(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / sweep_name("hot")).unlink(), "missing"),
    (lambda folder: (folder / SEARCH).write_text(""), "empty"),
    (lambda folder: edit(folder / sweep_name("cold"), lambda lines: [lines[0], "garbled " + lines[1], *lines[2:]]),
     "values for"),
    (lambda folder: edit(folder / sweep_name("cold"), lambda lines: [lines[0], lines[1].replace("e", "x", 1), *lines[2:]]),
     "not a number"),
    (lambda folder: edit(folder / sweep_name("cold"), lambda lines: lines[:-3]), "8 rows"),
    (lambda folder: edit(folder / SEARCH, lambda lines: lines[:-1]), "codes"),
])
def test_missing_or_garbled_output_fails(tmp_path, damage, words):
    write_run(tmp_path, lambda temperature: 0.6 - 1e-6 * (temperature - 27) ** 2)
    damage(tmp_path)
    with pytest.raises(BenchError, match=words):
        run_figures(tmp_path)


def test_reference_outside_the_trim_range_fails(tmp_path):
    write_run(tmp_path, lambda temperature: 0.6 - 4e-4 * (temperature - 27))
    with pytest.raises(BenchError, match="vref"):
        run_figures(tmp_path)
