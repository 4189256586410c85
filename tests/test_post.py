import numpy as np
import pytest

from benchdata import good_point, run_folder, two_pole, two_pole_answer, write_injection, write_op, write_table
from cutrail import measure, post
from cutrail.checks import expected_vptat
from cutrail.tables import BenchError

RAMP = 10e-6


# reg

def write_reg(folder, no_load, full_load):
    time = np.linspace(0, 100e-6, 1001)
    iload = np.where(time >= 50e-6, 5e-3, 0.0)
    columns = {"time": time, **good_point(time.size), "iload": iload}
    columns["vout"] = np.where(time >= 50e-6, full_load, no_load)
    write_table(folder / "reg_tran.dat", columns)


@pytest.mark.parametrize("no_load, full_load", [(1.203, 1.196), (1.196, 1.203)])
def test_reg_takes_the_worse_of_both_loads(tmp_path, no_load, full_load):
    folder = run_folder(tmp_path)
    write_reg(folder, no_load, full_load)
    figures = post.figures("reg", folder, 27)
    assert figures["vout_0ma_v"] == pytest.approx(no_load)
    assert figures["vout_5ma_v"] == pytest.approx(full_load)
    assert figures["vout_err_pct"] == pytest.approx(0.004 / 1.2 * 100)


def test_reg_checks_the_point_before_the_step(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.30, 1.2)
    with pytest.raises(BenchError, match="vout is 1.3"):
        post.figures("reg", folder, 27)


# startup

def first_order(final, time_constant):
    time = np.linspace(0, 300e-6, 3001)
    vsup = np.minimum(time / RAMP, 1) * 3.3
    rise = np.where(time > RAMP, 1 - np.exp(-(time - RAMP) / time_constant), 0)
    return time, vsup, final * rise


def settle_answer(final, time_constant):
    """Settling of final·(1 - exp(-t/tau)) into 2% of its value at 290 us after the ramp."""
    last = final * (1 - np.exp(-290e-6 / time_constant))
    return -time_constant * np.log(0.02 * last / final + np.exp(-290e-6 / time_constant))


def write_startup(folder, name, final, vout_tau, vref_tau):
    time, vsup, vout = first_order(final, vout_tau)
    vref = first_order(final / 2, vref_tau)[2]
    columns = {"time": time, "vsup": vsup, **good_point(time.size), "vout": vout, "vref": vref}
    columns["vdd"] = vsup
    write_table(folder / name, columns)


@pytest.mark.parametrize("slow_file", ["startup_noload.dat", "startup_load.dat"])
def test_startup_worst_settling_of_both_files(tmp_path, slow_file):
    folder = run_folder(tmp_path)
    fast_file = ({"startup_noload.dat", "startup_load.dat"} - {slow_file}).pop()
    write_startup(folder, slow_file, 1.19, 8e-6, 2e-6)
    write_startup(folder, fast_file, 1.21, 5e-6, 3e-6)
    figures = post.figures("startup", folder, 27)
    assert figures["settle_us"] == pytest.approx(settle_answer(1.19, 8e-6) * 1e6, rel=2e-3)
    assert figures["vref_settle_us"] == pytest.approx(settle_answer(0.605, 3e-6) * 1e6, rel=2e-3)
    assert figures["vout_peak_v"] == pytest.approx(1.21, abs=1e-6)


def test_startup_that_never_starts_gives_no_figure(tmp_path):
    folder = run_folder(tmp_path)
    write_startup(folder, "startup_noload.dat", 1.2, 5e-6, 2e-6)
    write_startup(folder, "startup_load.dat", 0.0, 5e-6, 2e-6)
    with pytest.raises(BenchError, match="startup_load.dat row"):
        post.figures("startup", folder, 27)


def test_settle_is_zero_inside_the_band_and_fails_outside_at_the_end():
    time = np.linspace(0, 50e-6, 501)
    flat = np.full(time.size, 1.2)
    flat[:50] = 0.5
    assert measure.settle_time(time, flat, RAMP, 1.2) == 0
    with pytest.raises(BenchError, match="at the end"):
        measure.settle_time(time, flat, RAMP, 1.1)


def test_ramp_end_is_first_time_at_the_supply_final_value():
    time, vsup, _ = first_order(1.2, 5e-6)
    assert measure.ramp_end(time, vsup) == pytest.approx(RAMP * 0.999, abs=0.1e-6)


# step

def bump(x, width):
    """Zero before x = 0, then a pulse that peaks at 1 when x = width."""
    return np.where(x > 0, x / width * np.exp(1 - x / width), 0)


def write_step(folder, falling=True):
    time = np.round(np.linspace(0, 100e-6, 10001), 12)
    up = np.clip((time - 20e-6) / 1e-6, 0, 1)
    down = np.clip((time - 60e-6) / 1e-6, 0, 1) if falling else 0
    iload = 0.5e-3 + 4.5e-3 * (up - down)
    response = 0.1e-6
    vout = np.where(time < 60e-6 + response, 1.2 - 0.005 * up - 0.080 * bump(time - 20e-6 - response, 1e-6),
                    1.2 + 0.050 * bump(time - 60e-6 - response, 1e-6))
    columns = {"time": time, "iload": iload, **good_point(time.size), "vout": vout}
    write_table(folder / "step_tran.dat", columns)


def test_step_under_and_overshoot(tmp_path):
    folder = run_folder(tmp_path)
    write_step(folder)
    figures = post.figures("step", folder, 27)
    assert figures["undershoot_mv"] == pytest.approx(85.0, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(55.0, abs=0.05)


def test_step_without_release_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_step(folder, falling=False)
    with pytest.raises(BenchError, match="falling load edge"):
        post.figures("step", folder, 27)


# power

def test_power_is_a_time_average_on_an_uneven_grid(tmp_path):
    folder = run_folder(tmp_path)
    time = np.concatenate([np.linspace(0, 10e-6, 1001), np.linspace(10.1e-6, 20e-6, 5)])
    isupply = np.where(time <= 10e-6, 200e-6, 100e-6)
    write_table(folder / "power_tran.dat", {"time": time, "isupply": isupply, **good_point(time.size)})
    expected = 3.3 * (200e-6 * 10e-6 + 150e-6 * 0.1e-6 + 100e-6 * 9.9e-6) / 20e-6 * 1e6
    assert post.figures("power", folder, 27)["power_uw"] == pytest.approx(expected, rel=1e-9)


def test_every_op_table_is_checked(tmp_path):
    folder = run_folder(tmp_path)
    time = np.linspace(0, 10e-6, 11)
    write_table(folder / "power_tran.dat", {"time": time, "isupply": np.full(11, 1e-4), **good_point(time.size)})
    write_op(folder, "op_power.dat", vout=0.0)
    with pytest.raises(BenchError, match="op_power.dat row 1: vout"):
        post.figures("power", folder, 27)


# psrr

def write_psrr(folder, highest=1e8):
    frequency = np.logspace(0, np.log10(highest), 17 * int(round(np.log10(highest))) + 1)
    vdd = 2.0 * np.ones(frequency.size)
    vout = vdd * 0.01 / (1 + 1j * frequency / 1e3)
    write_table(folder / "psrr_ac.dat", {"frequency": frequency, "vout_re": vout.real, "vout_im": vout.imag,
                                         "vdd_re": vdd, "vdd_im": 0 * vdd})
    write_op(folder, "op_psrr.dat")


def test_psrr_of_a_known_rc(tmp_path):
    folder = run_folder(tmp_path)
    write_psrr(folder)
    figures = post.figures("psrr", folder, 27)
    for name, frequency in (("psrr_10k_db", 1e4), ("psrr_1m_db", 1e6)):
        assert figures[name] == pytest.approx(40 + 10 * np.log10(1 + (frequency / 1e3) ** 2), abs=0.05)


def test_psrr_outside_the_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_psrr(folder, highest=1e5)
    with pytest.raises(BenchError, match="outside the sweep"):
        post.figures("psrr", folder, 27)


def test_psrr_without_op_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_psrr(folder)
    (folder / "op_psrr.dat").unlink()
    with pytest.raises(BenchError, match="op_psrr.dat: missing"):
        post.figures("psrr", folder, 27)


# loop and bgloop

FREQUENCY = np.logspace(0, 9, 361)
LOOPS = {"0ma": (1000, 300, 3e5), "100ua": (500, 1e3, 2e6), "5ma": (2000, 1e3, 4e6)}


def write_loops(folder, loops):
    for label, poles in loops.items():
        write_injection(folder, label, FREQUENCY, two_pole(FREQUENCY, *poles))
        write_op(folder, f"op_{label.removeprefix('gate_')}.dat")


def test_loop_phase_margins_of_known_two_pole_loops(tmp_path):
    folder = run_folder(tmp_path)
    write_loops(folder, {**LOOPS, "gate_5ma": (100, 1e3, 1e5)})
    figures = post.figures("loop", folder, 27)
    for label, poles in LOOPS.items():
        crossover, margin = two_pole_answer(*poles)
        assert figures[f"pm_{label}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"fc_{label}_hz"] == pytest.approx(crossover, rel=2e-3)
    assert figures["pm_gate_5ma_deg"] == pytest.approx(two_pole_answer(100, 1e3, 1e5)[1], abs=0.1)
    assert "pm_1ma_deg" not in figures and "fc_gate_5ma_hz" not in figures
    expected_gain = 20 * np.log10(abs(two_pole(1e4, *LOOPS["5ma"])))
    assert figures["gain_10k_5ma_db"] == pytest.approx(expected_gain, abs=0.01)


def test_loop_needs_its_required_loads(tmp_path):
    folder = run_folder(tmp_path)
    write_loops(folder, {label: LOOPS[label] for label in ("0ma", "5ma")})
    with pytest.raises(BenchError, match="no loop files for 100ua"):
        post.figures("loop", folder, 27)


@pytest.mark.parametrize("poles, words", [
    ((0.5, 1e3, 1e6), "below 1"),
    ((1e9, 1e12, 1e13), "no crossover"),
    ((-100, 1e3, 1e6), "not negative"),
])
def test_loop_without_a_proper_crossover_fails(tmp_path, poles, words):
    folder = run_folder(tmp_path)
    write_loops(folder, {**LOOPS, "0ma": poles})
    with pytest.raises(BenchError, match=words):
        post.figures("loop", folder, 27)


def test_bandgap_loops(tmp_path):
    folder = run_folder(tmp_path)
    loops = {"ptat": (300, 1e3, 1e6), "ctat": (3600, 1e3, 1.5e6)}
    write_loops(folder, loops)
    figures = post.figures("bgloop", folder, 27)
    for label, poles in loops.items():
        crossover, margin = two_pole_answer(*poles)
        assert figures[f"pm_{label}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"fc_{label}_hz"] == pytest.approx(crossover, rel=2e-3)
    (folder / "loop_ctat_i.dat").unlink()
    with pytest.raises(BenchError, match="loop_ctat_i.dat: missing"):
        post.figures("bgloop", folder, 27)


# codes

def write_codes(folder, vout, order):
    write_table(folder / "codes.txt", {"code": order, "vout": vout[order]})


def test_codes_with_one_flat_step_in_shuffled_order(tmp_path):
    folder = run_folder(tmp_path)
    vout = 1.2 * (0.94 + 0.0039 * np.arange(32))
    vout[11] = vout[10]
    write_codes(folder, vout, np.random.default_rng(5).permutation(32))
    write_op(folder, "op_codes.dat", tempc=27)
    figures = post.figures("codes", folder, 125)
    assert figures["span_pct"] == pytest.approx(31 * 0.39)
    assert figures["step_max_pct"] == pytest.approx(2 * 0.39)
    assert figures["nonmonotonic_steps"] == 1


@pytest.mark.parametrize("order", [np.arange(31), np.append(np.arange(31), 30)])
def test_codes_missing_or_repeated_fail(tmp_path, order):
    folder = run_folder(tmp_path)
    write_codes(folder, np.linspace(1.13, 1.27, 32), order)
    write_op(folder, "op_codes.dat")
    with pytest.raises(BenchError, match="each once"):
        post.figures("codes", folder, 27)


def test_codes_without_op_table_fail(tmp_path):
    folder = run_folder(tmp_path)
    write_codes(folder, np.linspace(1.13, 1.27, 32), np.arange(32))
    with pytest.raises(BenchError, match="no table with the columns"):
        post.figures("codes", folder, 27)


# restart and supply

def write_final(folder, name, vout, vref, excursion=0.0):
    time = np.linspace(0, 50e-6, 501)
    columns = {"time": time, "vsup": np.full(time.size, 3.3), **good_point(time.size)}
    columns["vout"] = 1.2 + excursion * bump(time - 10e-6, 1e-6)
    columns["vout"][-1] = vout
    columns["vref"][-1] = vref
    write_table(folder / name, columns)


def test_restart_takes_the_lowest_finals(tmp_path):
    folder = run_folder(tmp_path)
    write_final(folder, "restart_steady.dat", 1.198, 0.601)
    write_final(folder, "restart_slow.dat", 1.199, 0.599)
    figures = post.figures("restart", folder, 27)
    assert figures == {"vout_restart_min_v": pytest.approx(1.198), "vref_restart_min_v": pytest.approx(0.599)}


def test_restart_with_one_file_or_none(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(BenchError, match="neither"):
        post.figures("restart", folder, 27)
    write_final(folder, "restart_slow.dat", 1.199, 0.599)
    assert post.figures("restart", folder, 27)["vout_restart_min_v"] == pytest.approx(1.199)


# slowramp

def write_ramp(folder, label, vout_peak, ptat_peak):
    """A ramp whose VOUT and PTAT voltage bump up to the given peaks and end at their running values."""
    time = np.linspace(0, 200e-6, 2001)
    columns = {"time": time, "vsup": np.minimum(time / 100e-6, 1) * 3.3, **good_point(time.size)}
    shape = bump(time - 50e-6, 5e-6)
    columns["vout"] = 1.2 + (vout_peak - 1.2) * shape
    columns["vptat"] = columns["vptat"] * (1 + (ptat_peak - 1) * shape)
    write_table(folder / f"slowramp_{label}.dat", columns)


def write_ramps(folder, peaks):
    for label, (vout_peak, ptat_peak) in peaks.items():
        write_ramp(folder, label, vout_peak, ptat_peak)


def test_slowramp_reports_each_ramp(tmp_path):
    folder = run_folder(tmp_path)
    write_ramps(folder, {"10us": (1.25, 1.3), "100us": (1.5, 2.5), "1ms": (2.1, 6.0)})
    figures = post.figures("slowramp", folder, 27)
    assert figures["vout_peak_10us_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["vout_peak_100us_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["vout_peak_1ms_v"] == pytest.approx(2.1, abs=1e-6)
    assert figures["ptat_peak_10us"] == pytest.approx(1.3, rel=1e-6)
    assert figures["ptat_peak_1ms"] == pytest.approx(6.0, rel=1e-6)
    assert figures["vout_final_v"] == pytest.approx(1.2)


def test_slowramp_final_is_the_slowest_ramps(tmp_path):
    folder = run_folder(tmp_path)
    write_ramps(folder, {"10us": (1.25, 1.3), "100us": (1.25, 1.3), "1ms": (1.25, 1.3)})
    table = folder / "slowramp_1ms.dat"
    lines = table.read_text().splitlines()
    names = lines[0].split()
    last = lines[-1].split()
    last[names.index("vout")] = f"{1.19:.12e}"
    table.write_text("\n".join([*lines[:-1], " ".join(last)]) + "\n")
    assert post.figures("slowramp", folder, 27)["vout_final_v"] == pytest.approx(1.19)


def test_slowramp_fails_on_a_missing_ramp_or_a_dead_core(tmp_path):
    folder = run_folder(tmp_path)
    write_ramps(folder, {"10us": (1.25, 1.3), "1ms": (1.25, 1.3)})
    with pytest.raises(BenchError, match="slowramp_100us.dat"):
        post.figures("slowramp", folder, 27)
    write_ramp(folder, "100us", 2.25, 1.0)
    write_table(folder / "slowramp_1ms.dat", {"time": [0.0, 1e-3], "vsup": [0.0, 3.3], **good_point(2), "vout": [0.0, 0.0]})
    with pytest.raises(BenchError, match="vout"):
        post.figures("slowramp", folder, 27)


def test_peak_over_final_needs_a_positive_end():
    assert measure.peak_over_final(np.array([0.1, 0.6, 0.2])) == pytest.approx(3.0)
    with pytest.raises(BenchError, match="not positive"):
        measure.peak_over_final(np.array([0.1, 0.6, 0.0]))


@pytest.mark.parametrize("no_load, full_load", [(0.020, -0.035), (-0.035, 0.020)])
def test_supply_excursion_worst_of_both_loads(tmp_path, no_load, full_load):
    folder = run_folder(tmp_path)
    write_final(folder, "supply_0ma.dat", 1.2, 0.6, no_load)
    write_final(folder, "supply_5ma.dat", 1.2, 0.6, full_load)
    figures = post.figures("supply", folder, 27)
    assert figures["excursion_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.22, abs=1e-9)


# command line

def test_main_prints_only_figures(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.201, 1.195)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["reg"]) == 0
    assert capsys.readouterr().out.splitlines() == ["vout_0ma_v = 1.201", "vout_5ma_v = 1.195", "vout_err_pct = 0.4166667"]


def test_main_prints_nothing_after_a_transient_fallback(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path, "Transient op started\n")
    write_reg(folder, 1.201, 1.195)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["reg", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "transient fallback" in output.err


def test_main_without_corner_temperature_fails(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.201, 1.195)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["reg", str(folder)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_ptat_check_uses_the_corner_temperature(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.201, 1.195)
    table = (folder / "reg_tran.dat").read_text()
    (folder / "reg_tran.dat").write_text(table.replace(f"{expected_vptat(27):.12e}", f"{expected_vptat(-40):.12e}"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert post.main(["reg", str(folder)]) == 0
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert post.main(["reg", str(folder)]) == 1
    assert "vptat" in capsys.readouterr().err
