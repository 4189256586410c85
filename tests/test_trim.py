import os
import subprocess
import sys
from pathlib import Path

import pytest

from cutrail.trim import SUPPLIES, TEMPERATURES, load_resistance

CASE = Path(__file__).parent / "cases" / "trim"
REPOSITORY = Path(__file__).parents[1]


def stand_in_vout(code, temperature, supply, load):
    """VOUT of the behavioural stand-in in tests/cases/trim, with its 1 Ohm output resistance
    driving the bench's load resistor."""
    vref = 0.6 * 0.975 * (1 + 0.0045 * (code - 16)) * (1 - 1e-6 * (temperature - 27) ** 2)
    unloaded = 2 * vref * (1 + 0.002 * (supply - 3.3))
    return unloaded * load_resistance(load) / (load_resistance(load) + 1.0)


def run_trim(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("")
    # a hot corner temperature, which the trim's own tempc column must override
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_TEMP": "125", "PYTHONPATH": str(REPOSITORY)}
    return subprocess.run([sys.executable, "-m", "cutrail.trim"], cwd=CASE, env=environment, capture_output=True, text=True, timeout=60)


def test_trim_on_the_stand_in(tmp_path):
    done = run_trim(tmp_path, CASE / "leaves.spice")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"code", "vout_untrimmed_v", "vout_err_pct", "vout_max_v", "vout_min_v", "vref_drift_ppm",
                            "vout_drift_ppm", "load_shift_mv", "retried_points"}

    # the table points at 23, and the stand-in's larger steps make 22 nearer
    assert figures["code"] == "22"
    assert float(figures["vout_untrimmed_v"]) == pytest.approx(1.17, abs=1e-6)

    sweep = [stand_in_vout(22, temperature, supply, load)
             for temperature in TEMPERATURES for supply in SUPPLIES for load in (0, 5e-3)]
    assert float(figures["vout_max_v"]) == pytest.approx(max(sweep), abs=1e-6)
    assert float(figures["vout_min_v"]) == pytest.approx(min(sweep), abs=1e-6)
    assert float(figures["vout_err_pct"]) == pytest.approx(max(abs(v - 1.2) for v in sweep) / 1.2 * 100, abs=1e-4)
    assert float(figures["vref_drift_ppm"]) == pytest.approx(98 ** 2 / 165, rel=1e-4)
    assert float(figures["vout_drift_ppm"]) == pytest.approx(98 ** 2 / 165, rel=1e-4)
    shift = stand_in_vout(22, 27, 3.3, 5e-3) - stand_in_vout(22, 27, 3.3, 0)
    assert float(figures["load_shift_mv"]) == pytest.approx(shift * 1000, rel=1e-4)
    assert figures["retried_points"] == "0"


def test_trim_of_a_bandgap_that_never_starts_prints_nothing(tmp_path):
    stuck = tmp_path / "stuck.spice"
    stuck.write_text((CASE / "leaves.spice").read_text().replace("BPTAT PTAT VSS V = ", "BPTAT PTAT VSS V = 0 * "))
    done = run_trim(tmp_path, stuck)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "vptat" in done.stderr


def test_trim_fails_when_ngspice_cannot_read_the_netlist(tmp_path):
    done = run_trim(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 1
    assert done.stdout == ""


def testpin_code_reads_the_trim_pins_and_refuses_a_pin_between_the_rails():
    import numpy as np

    from cutrail.tables import Table
    from cutrail.trim import SWEEP_PINS, pin_code

    def pins(levels):
        return Table("sweep.dat", list(SWEEP_PINS), np.array([levels, levels]))

    assert pin_code(pins([3.3, 0, 0, 0, 3.3]), 3.3) == 17
    assert pin_code(pins([0, 0, 0, 0, 3.3]), 3.3) == 16
    assert pin_code(pins([3.3, 0, 1.6, 0, 3.3]), 3.3) is None
    assert pin_code(pins([3.3, 0, 0, 0, 3.3]), 2.7) is None


LOG = """Circuit: trim
SWEEP ATTEMPT trim_sweep_0ma_2.7v_cold.dat 1
Error: The operating point could not be simulated successfully.
SWEEP ATTEMPT trim_sweep_0ma_2.7v_cold.dat 2
No. of Data Rows : 11
SWEEP ATTEMPT trim_sweep_0ma_2.7v_hot.dat 1
Error: The operating point could not be simulated successfully.
SWEEP ATTEMPT trim_sweep_0ma_2.7v_hot.dat 2
Error: The operating point could not be simulated successfully.
SWEEP ATTEMPT trim_sweep_0ma_2.7v_hot.dat 3
No. of Data Rows : 57
SWEEP ATTEMPT trim_sweep_0ma_3.3v_cold.dat 1
No. of Data Rows : 11
"""


def test_retried_points_count_the_attempts_after_the_first():
    from cutrail.trim import retried_points

    assert retried_points(LOG) == 3
    assert retried_points("Circuit: trim\n") == 0


def test_failures_count_only_in_the_attempts_kept():
    from cutrail.trim import FAILURE, kept_sections

    assert not any(FAILURE.search(section) for section in kept_sections(LOG))
    last_failed = LOG.replace("SWEEP ATTEMPT trim_sweep_0ma_2.7v_hot.dat 3\n", "")
    assert sum(1 for section in kept_sections(last_failed) if FAILURE.search(section)) == 1
    before_any = "Error: no such vector vout\n" + LOG
    assert FAILURE.search(kept_sections(before_any)[0])


def test_ramped_sweep_keeps_the_rows_after_its_ramp():
    import numpy as np

    from cutrail.tables import BenchError, Table
    from cutrail.trim import at_supply

    temperature = np.array([40.4, 38.725, 37.05, 27.0, 25.325, 23.65])
    ramp = np.array([0.0, 0.125, 0.25, 1.0, 1.0, 1.0])
    supply = 3.3 - 0.6 * ramp
    table = Table("ramp.dat", ["vsup", "ramp", "tempc"], np.column_stack([supply, ramp, temperature]))
    kept = at_supply(table, 2.7)
    assert list(kept["tempc"]) == [27.0, 25.325, 23.65] and np.allclose(kept["vsup"], 2.7)

    plain = Table("plain.dat", ["vsup", "ramp", "tempc"], np.column_stack([np.full(3, 3.3), np.ones(3), [27.0, 20.3, 13.6]]))
    assert len(at_supply(plain, 3.3)) == 3
    with pytest.raises(BenchError, match="did not run at 2.7 V"):
        at_supply(plain, 2.7)

    # a supply that leaves the sweep's value after the ramp
    drifted = table.data.copy()
    drifted[4, 0] = 2.75
    with pytest.raises(BenchError, match="did not run at 2.7 V"):
        at_supply(Table("drift.dat", table.names, drifted), 2.7)


def test_attempts_ramp_only_away_from_the_trim_supply():
    from cutrail.trim import attempts, ramp_start

    cold = attempts(2.7, 0, -40, 10)
    assert [analysis for _, analysis in cold] == ["dc temp 27 -40.0000067 -6.7", "dc temp 40.4 -40.000001675 -1.675",
                                                  "dc temp 40.4 -40.0000004187 -0.41875"]
    assert not any("ramp" in line for line in cold[0][0])
    for start, _ in cold[1:]:
        assert "alterparam ramp_depth = -0.6" in start and "alterparam ramp_start = 40.4" in start
        assert "alterparam vdd = 3.3" in start and "alter vsup dc = 3.3" in start

    hot = attempts(3.6, 5e-3, 125, 14)
    assert hot[1][1] == "dc temp 13 125.00000175 1.75" and "alterparam ramp_depth = 0.3" in hot[1][0]
    assert ramp_start(125, 14) == pytest.approx(13) and ramp_start(-40, 10) == pytest.approx(40.4)

    nominal = attempts(3.3, 0, -40, 10)
    assert [analysis for _, analysis in nominal] == ["dc temp 27 -40.0000067 -6.7", "dc temp 27 -40.000001675 -1.675"]
    assert not any("ramp" in line for start, _ in nominal for line in start)


def hampered(tmp_path, condition):
    """The stand-in with a node that has no DC solution while condition holds."""
    netlist = tmp_path / "hampered.spice"
    trap = f"BTRAP trap VSS I = {condition} ? 1m * (1 + v(trap) * v(trap)) : 0\nRTRAP trap VSS 1k\n"
    netlist.write_text((CASE / "leaves.spice").read_text().replace(".ends bgr_core", trap + ".ends bgr_core"))
    return netlist


def test_ramp_reaches_a_supply_whose_hints_fail(tmp_path):
    # The trap holds only while the hints are those for 2.7 V, so every 2.7 V sweep fails its
    # first attempt and its ramp from the hints for 3.3 V must reach all its points.
    done = run_trim(tmp_path, hampered(tmp_path, "vdd < 3"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["retried_points"] == "4"
    assert figures["code"] == "22"

    sweep = [stand_in_vout(22, temperature, supply, load)
             for temperature in TEMPERATURES for supply in SUPPLIES for load in (0, 5e-3)]
    assert float(figures["vout_max_v"]) == pytest.approx(max(sweep), abs=1e-6)
    assert float(figures["vout_min_v"]) == pytest.approx(min(sweep), abs=1e-6)
    rows = (tmp_path / "trim_sweep_0ma_2.7v_cold.dat").read_text().splitlines()
    assert len(rows) == 1 + 8 + 40 + 1


def test_trim_fails_when_no_attempt_reaches_the_points(tmp_path):
    done = run_trim(tmp_path, hampered(tmp_path, "v(VDD) < 3"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "operating point" in done.stderr
