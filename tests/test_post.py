import numpy as np
import pytest

from benchdata import drop_last_rows, good_point, run_folder, two_pole, two_pole_answer, write_injection, write_op, write_table
from cutrail import measure, post
from cutrail.checks import expected_vptat
from cutrail.tables import BenchError, read_table

RAMP = 10e-6


# reg

def write_reg(folder, no_load, full_load, load_slope=-0.2, line_slopes=(0.5, 0.3)):
    """The step, a load sweep falling by load_slope V/A and line sweeps rising by line_slopes mV/V."""
    time = np.linspace(0, 100e-6, 1001)
    iload = np.where(time >= 50e-6, 5e-3, 0.0)
    columns = {"time": time, **good_point(time.size), "iload": iload}
    columns["vout"] = np.where(time >= 50e-6, full_load, no_load)
    write_table(folder / "reg_tran.dat", columns)

    # grid as the deck writes it, each supply's load sweep running down from 5 mA
    supply, current = np.meshgrid(np.linspace(2.7, 3.6, 10), np.linspace(5e-3, 0, 21), indexing="ij")
    supply, current = supply.ravel(), current.ravel()
    line = np.interp(current, [0, 5e-3], line_slopes)
    columns = {"i-sweep": current, "vsup": supply, "iload": current, **good_point(supply.size)}
    columns["vout"] = 1.2 + load_slope * current + line * 1e-3 * (supply - 3.3)
    write_table(folder / "reg_dc.dat", columns)


@pytest.mark.parametrize("slopes", [(0.5, 0.3), (0.3, 0.5)])
def test_reg_regulation_slopes(tmp_path, slopes):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.199, load_slope=-0.2, line_slopes=slopes)
    figures = post.figures("reg", folder, 27)
    # the line slopes differ with load, so the drop is largest at one end of the supply range
    drops = [0.2 - (slopes[1] - slopes[0]) * 1e-3 * (supply - 3.3) / 5e-3 for supply in (2.7, 3.6)]
    assert figures["load_reg_mv_per_ma"] == pytest.approx(max(drops), rel=1e-6)
    assert figures["line_reg_0ma_mv_per_v"] == pytest.approx(slopes[0], rel=1e-6)
    assert figures["line_reg_5ma_mv_per_v"] == pytest.approx(slopes[1], rel=1e-6)


def test_reg_rising_load_sweep_gives_a_negative_figure(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.2, load_slope=0.4, line_slopes=(0.5, 0.5))
    assert post.figures("reg", folder, 27)["load_reg_mv_per_ma"] == pytest.approx(-0.4, rel=1e-6)


def test_reg_checks_every_grid_point(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.2, load_slope=-15)
    with pytest.raises(BenchError, match="reg_dc.dat row 1: vout is 1.125"):
        post.figures("reg", folder, 27)


def test_reg_load_regulation_is_the_worst_supply(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.2, load_slope=-0.2)
    table = (folder / "reg_dc.dat").read_text().splitlines()
    header, rows = table[0], [line.split() for line in table[1:]]
    names = header.split()
    for row in rows:
        if abs(float(row[names.index("vsup")]) - 3.0) < 1e-6:
            row[names.index("vout")] = f"{1.2 - 0.9 * float(row[names.index('iload')]):.12e}"
    (folder / "reg_dc.dat").write_text("\n".join([header, *(" ".join(row) for row in rows)]) + "\n")
    assert post.figures("reg", folder, 27)["load_reg_mv_per_ma"] == pytest.approx(0.9, rel=1e-6)


def test_reg_without_the_full_load_points(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.2)
    lines = (folder / "reg_dc.dat").read_text().splitlines()
    (folder / "reg_dc.dat").write_text("\n".join(line for line in lines if " 5.000000000000e-03 " not in line) + "\n")
    with pytest.raises(BenchError, match="reg_dc.dat: 0 to 0.005 is outside the sweep"):
        post.figures("reg", folder, 27)


def test_reg_grid_line_needs_two_points():
    from cutrail.tables import Table

    grid = Table("reg_dc.dat", ["vsup", "iload", "vout"], np.array([[2.7, 0.0, 1.2], [3.6, 0.0, 1.2], [3.6, 5e-3, 1.2]]))
    with pytest.raises(BenchError, match="no sweep of vsup at iload 0.005"):
        post.grid_line(grid, "iload", 5e-3, "vsup")
    supply, vout = post.grid_line(grid, "iload", 0.0, "vsup")
    assert list(supply) == [2.7, 3.6]


def test_reg_line_short_of_the_supply_range(tmp_path):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.2, 1.2)
    drop_last_rows(folder / "reg_dc.dat", 21)
    with pytest.raises(BenchError, match="outside the sweep"):
        post.figures("reg", folder, 27)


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


def write_ringing_step(folder, rise_tau, fall_tau):
    """Load edges at 20 and 60 us, each answered 0.1 us later by a 60 mV step in VOUT that decays
    as exp(-t/tau)."""
    time = np.round(np.linspace(0, 100e-6, 20001), 12)
    up = np.clip((time - 20e-6) / 1e-6, 0, 1)
    down = np.clip((time - 60e-6) / 1e-6, 0, 1)
    iload = 0.5e-3 + 4.5e-3 * (up - down)
    after_rise = np.where(time > 20.1e-6, -0.060 * np.exp(-(time - 20.1e-6) / rise_tau), 0)
    after_fall = np.where(time > 60.1e-6, 0.060 * np.exp(-(time - 60.1e-6) / fall_tau), 0)
    vout = 1.2 + np.where(time > 60.1e-6, after_fall, after_rise)
    write_table(folder / "step_tran.dat", {"time": time, "iload": iload, **good_point(time.size), "vout": vout})


@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_step_settling_to_one_percent_after_each_edge(tmp_path, rise_tau, fall_tau):
    folder = run_folder(tmp_path)
    write_ringing_step(folder, rise_tau, fall_tau)
    figures = post.figures("step", folder, 27)

    # 60 mV decays into 12 mV after tau·ln 5, timed from the last sample before each edge's 1%
    # point, 10 ns into the edge
    assert figures["settle_rise_us"] == pytest.approx(0.09 + rise_tau * np.log(5) * 1e6, abs=0.005)
    assert figures["settle_fall_us"] == pytest.approx(0.09 + fall_tau * np.log(5) * 1e6, abs=0.005)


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


def write_restart(folder, vout, vref, kick=3.3, start=0.0, vptat=None, bumps=(), spike=None, end=150e-6):
    """A start from the zero-current state: the kick pulses to the given level, VOUT rises from start.

    Each bump is a (time, height) pair added to VOUT, and a spike (first, last, level) sets VOUT
    to level from first to last.
    """
    time = np.linspace(0, end, int(round(end / 0.1e-6)) + 1)
    columns = {"time": time, "vsup": np.full(time.size, 3.3), **good_point(time.size)}
    columns["vkick"] = np.where(time < 5e-6, kick, 0.0)
    for name in ("vout", "vptat", "vref"):
        columns[name] = np.where(time < 5e-6, start, columns[name])
    for at, height in bumps:
        columns["vout"] = columns["vout"] + height * bump(time - at, 1e-6)
    if spike is not None:
        first, last, level = spike
        columns["vout"] = np.where((time >= first - 1e-12) & (time <= last + 1e-12), level, columns["vout"])
    columns["vout"][-1] = vout
    columns["vref"][-1] = vref
    if vptat is not None:
        columns["vptat"][-1] = vptat
    write_table(folder / "restart_steady.dat", columns)


def test_restart_reads_the_final_point(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 1.198, 0.601)
    assert post.figures("restart", folder, 27) == {"vout_final_v": pytest.approx(1.198), "vref_final_v": pytest.approx(0.601),
                                                   "vout_peak_v": pytest.approx(1.2)}


def test_restart_without_its_file(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(BenchError, match="restart_steady.dat: missing"):
        post.figures("restart", folder, 27)


def test_restart_needs_the_kick_to_fire(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 1.2, 0.6, kick=2.8)
    with pytest.raises(BenchError, match="never fired"):
        post.figures("restart", folder, 27)
    write_restart(folder, 1.2, 0.6, kick=3.1)
    assert post.figures("restart", folder, 27)["vout_final_v"] == pytest.approx(1.2)


def test_restart_needs_the_zero_current_start(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 1.2, 0.6, start=0.3)
    with pytest.raises(BenchError, match="zero-current state"):
        post.figures("restart", folder, 27)


def test_restart_that_stays_off_prints_its_final_values(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 7e-6, 2e-6, vptat=1e-6)
    assert post.figures("restart", folder, 27) == {"vout_final_v": pytest.approx(7e-6), "vref_final_v": pytest.approx(2e-6),
                                                   "vout_peak_v": pytest.approx(1.2)}


def test_restart_that_ends_half_way_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 7e-6, 0.0)
    with pytest.raises(BenchError, match="vptat is|vref is"):
        post.figures("restart", folder, 27)
    write_restart(folder, 0.6, 0.3, vptat=1e-6)
    with pytest.raises(BenchError, match="vptat is"):
        post.figures("restart", folder, 27)


@pytest.mark.parametrize("bumps", [((8e-6, 0.7), (30e-6, 0.05)), ((8e-6, 0.05), (30e-6, 0.7))])
def test_restart_peak_is_the_larger_overshoot(tmp_path, bumps):
    folder = run_folder(tmp_path)
    write_restart(folder, 1.2, 0.6, bumps=bumps)
    assert post.figures("restart", folder, 27)["vout_peak_v"] == pytest.approx(1.9, abs=1e-3)


def test_restart_peak_starts_when_the_clamps_let_go(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 1.2, 0.6, spike=(1e-6, 1.9e-6, 1.5))
    assert post.figures("restart", folder, 27)["vout_peak_v"] == pytest.approx(1.2)
    write_restart(folder, 1.2, 0.6, spike=(1e-6, 2e-6, 1.5))
    assert post.figures("restart", folder, 27)["vout_peak_v"] == pytest.approx(1.5)


def test_restart_that_ends_before_the_release_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_restart(folder, 7e-6, 2e-6, vptat=1e-6, end=1.5e-6)
    with pytest.raises(BenchError, match="before the clamps let go"):
        post.figures("restart", folder, 27)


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


# ramps

RAMP_CASES = {"2v7_cold": (2.7, -40), "2v7_hot": (2.7, 125), "3v6_cold": (3.6, -40), "3v6_hot": (3.6, 125)}


def write_ramp_end(folder, label, release=2.3, peak=1.25, error=0.0, final=1.2):
    """A 1 ms ramp whose hold lets go at release and whose VOUT bumps to peak.

    After the ramp VOUT sits error of final above final, then falls linearly onto it from 1.2 to 1.25 ms.
    """
    supply, temperature = RAMP_CASES[label]
    case = f"ramps_{supply:g}_{temperature:g}"
    short = np.linspace(0, 250e-6, 26)
    write_table(folder / f"{case}_final.dat", {"time": short, "vsup": np.minimum(short / 10e-6, 1) * supply,
                                               **good_point(short.size, temperature), "vout": np.full(short.size, final)})
    time = np.linspace(0, 1.25e-3, 126)
    vsup = np.minimum(time / 1e-3, 1) * supply
    columns = {"time": time, "vsup": vsup, **good_point(time.size, temperature), "vdd": vsup}
    columns["vhold"] = np.where(vsup < release, vsup, 0.0)
    columns["vout"] = final + (peak - final) * bump(time - 0.5e-3, 0.02e-3) + error * final * np.clip((1.25e-3 - time) / 50e-6, 0, 1) * (time >= 1e-3)
    write_table(folder / f"{case}.dat", columns)


def test_ramps_peak_settling_and_release_of_each_case(tmp_path):
    folder = run_folder(tmp_path)
    for number, label in enumerate(RAMP_CASES):
        write_ramp_end(folder, label, release=2.0 + 0.1 * number, peak=1.22 + 0.01 * number, error=0.01 * number)
    figures = post.figures("ramps", folder, 27)
    for number, label in enumerate(RAMP_CASES):
        assert figures[f"vout_peak_{label}_v"] == pytest.approx(1.22 + 0.01 * number, abs=1e-4)
        assert figures[f"settle_{label}_pct"] == pytest.approx(number, rel=1e-6)
        assert figures[f"release_{label}_v"] == pytest.approx(2.0 + 0.1 * number, abs=0.02)
    assert figures["vout_peak_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["settle_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("errors, worst", [((0.05, 0.01), 5.0), ((0.01, -0.03), 3.0)])
def test_ramps_worst_in_either_order(tmp_path, errors, worst):
    folder = run_folder(tmp_path)
    for label in RAMP_CASES:
        write_ramp_end(folder, label)
    write_ramp_end(folder, "2v7_cold", peak=1.30, error=errors[0])
    write_ramp_end(folder, "3v6_hot", peak=1.40, error=errors[1])
    figures = post.figures("ramps", folder, 27)
    assert figures["settle_pct"] == pytest.approx(worst, rel=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.40, abs=1e-4)


def test_ramps_that_leave_vout_high_print_their_figures(tmp_path):
    folder = run_folder(tmp_path)
    for label in RAMP_CASES:
        write_ramp_end(folder, label)
    write_ramp_end(folder, "2v7_cold", peak=2.4, error=0.5)
    figures = post.figures("ramps", folder, 27)
    assert figures["settle_pct"] == pytest.approx(50.0, rel=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(2.4, abs=1e-3)


def test_ramps_fail_on_a_missing_case_a_wrong_point_or_a_short_run(tmp_path):
    folder = run_folder(tmp_path)
    for label in ("2v7_cold", "2v7_hot", "3v6_cold"):
        write_ramp_end(folder, label)
    with pytest.raises(BenchError, match="ramps_3.6_125_final.dat"):
        post.figures("ramps", folder, 27)
    write_ramp_end(folder, "3v6_hot")
    write_table(folder / "ramps_3.6_125_final.dat", {"time": [0.0, 250e-6], "vsup": [0.0, 2.7], **good_point(2, 125)})
    with pytest.raises(BenchError, match="not 3.6 V"):
        post.figures("ramps", folder, 27)
    write_table(folder / "ramps_3.6_125_final.dat", {"time": [0.0, 250e-6], "vsup": [0.0, 3.6], **good_point(2, -40)})
    with pytest.raises(BenchError, match="vptat"):
        post.figures("ramps", folder, 27)
    write_table(folder / "ramps_3.6_125_final.dat", {"time": [0.0, 250e-6], "vsup": [0.0, 3.6], **good_point(2, 125), "vout": [0.0, 1.3]})
    with pytest.raises(BenchError, match="vout is 1.3"):
        post.figures("ramps", folder, 27)
    write_ramp_end(folder, "3v6_hot")
    drop_last_rows(folder / "ramps_3.6_125.dat", 10)
    with pytest.raises(BenchError, match="before the measurement"):
        post.figures("ramps", folder, 27)


def test_ramps_need_a_hold_that_lets_go(tmp_path):
    folder = run_folder(tmp_path)
    for label in RAMP_CASES:
        write_ramp_end(folder, label)
    write_ramp_end(folder, "3v6_cold", release=4.0)
    with pytest.raises(BenchError, match="ramps_3.6_-40.dat.*not below half"):
        post.figures("ramps", folder, 27)


def test_peak_over_final_needs_a_positive_end():
    assert measure.peak_over_final(np.array([0.1, 0.6, 0.2])) == pytest.approx(3.0)
    with pytest.raises(BenchError, match="not positive"):
        measure.peak_over_final(np.array([0.1, 0.6, 0.0]))


@pytest.mark.parametrize("no_load, full_load", [(0.020, -0.035), (-0.035, 0.020)])
def test_supply_excursion_worst_of_both_loads(tmp_path, no_load, full_load):
    folder = run_folder(tmp_path)
    write_supply(folder, "supply_0ma.dat", no_load)
    write_supply(folder, "supply_5ma.dat", full_load)
    figures = post.figures("supply", folder, 27)
    assert figures["excursion_0ma_mv"] == pytest.approx(abs(no_load) * 1000, abs=1e-6)
    assert figures["excursion_5ma_mv"] == pytest.approx(abs(full_load) * 1000, abs=1e-6)
    assert figures["excursion_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.22, abs=1e-9)


def write_supply(folder, name, excursion, dip=0.0):
    """VDD steps from 3.6 to 2.7 V at 9.5 us, VOUT bumps by excursion at 10 us and dips before the edge."""
    write_final(folder, name, 1.2, 0.6, excursion)
    table = read_table(folder / name)
    columns = {column: table[column] for column in table.names}
    columns["vsup"] = np.where(columns["time"] < 9.5e-6, 3.6, 2.7)
    columns["vout"] = columns["vout"] - dip * bump(columns["time"] - 0.5e-6, 0.2e-6)
    write_table(folder / name, columns)


def test_supply_excursion_counts_from_the_first_edge(tmp_path):
    folder = run_folder(tmp_path)
    # the load ramp's 60 mV dip comes before the edge and does not count
    write_supply(folder, "supply_0ma.dat", 0.01)
    write_supply(folder, "supply_5ma.dat", -0.02, dip=0.06)
    figures = post.figures("supply", folder, 27)
    assert figures["excursion_5ma_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["excursion_mv"] == pytest.approx(20.0, abs=1e-6)


def test_supply_without_an_edge_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_final(folder, "supply_0ma.dat", 1.2, 0.6, 0.01)
    write_supply(folder, "supply_5ma.dat", 0.01)
    with pytest.raises(BenchError, match="no supply edge"):
        post.figures("supply", folder, 27)


# noise

def write_noise(folder, label, white, corner):
    """A density of white above a 1/f corner, from 10 Hz to 100 kHz."""
    frequency = np.logspace(1, 5, 201)
    write_table(folder / f"noise_{label}.dat", {"frequency": frequency, "density": white * np.sqrt(1 + corner / frequency)})
    write_op(folder, f"op_{label}.dat")


def noise_answer(white, corner):
    return white * np.sqrt(1e5 - 10 + corner * np.log(1e4))


@pytest.mark.parametrize("whites", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_noise_densities_and_integral_per_load(tmp_path, whites):
    folder = run_folder(tmp_path)
    for label, white in zip(("0ma", "5ma"), whites):
        write_noise(folder, label, white, 1e3)
    figures = post.figures("noise", folder, 27)
    for label, white in zip(("0ma", "5ma"), whites):
        assert figures[f"density_1k_{label}_nv"] == pytest.approx(white * np.sqrt(2) * 1e9, rel=1e-3)
        assert figures[f"density_100k_{label}_nv"] == pytest.approx(white * np.sqrt(1.01) * 1e9, rel=1e-3)
        assert figures[f"rms_{label}_uv"] == pytest.approx(noise_answer(white, 1e3) * 1e6, rel=1e-3)
    assert figures["rms_uv"] == pytest.approx(noise_answer(300e-9, 1e3) * 1e6, rel=1e-3)


def test_noise_without_its_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_noise(folder, "0ma", 1e-7, 1e3)
    write_noise(folder, "5ma", 1e-7, 1e3)
    (folder / "op_5ma.dat").unlink()
    with pytest.raises(BenchError, match="op_5ma.dat: missing"):
        post.figures("noise", folder, 27)


def test_noise_with_a_short_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_noise(folder, "0ma", 1e-7, 1e3)
    write_noise(folder, "5ma", 1e-7, 1e3)
    lines = (folder / "noise_5ma.dat").read_text().splitlines()
    (folder / "noise_5ma.dat").write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(BenchError, match="noise_5ma.dat: 10000 Hz is outside the sweep"):
        post.figures("noise", folder, 27)

def test_noise_with_a_garbled_density_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_noise(folder, "0ma", 1e-7, 1e3)
    write_noise(folder, "5ma", 1e-7, 1e3)
    lines = (folder / "noise_0ma.dat").read_text().splitlines()
    lines[40] = lines[40].split()[0] + " nan"
    (folder / "noise_0ma.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="noise_0ma.dat: line"):
        post.figures("noise", folder, 27)


# toggle

TOGGLE_START = 5e-6


def write_toggle(folder, name, dip, shift, toggles=True):
    """A 1 MHz toggle that falls first at 5 us, as the bench's pulse does. VOUT dips by dip at each
    falling edge, decaying in 50 ns, and its mean settles by shift with a 2 us time constant."""
    time = np.round(np.arange(0, 35e-6 + 1e-12, 2e-9), 12)
    since = np.maximum(time - TOGGLE_START, 0)
    low = toggles & (time >= TOGGLE_START) & (np.mod(since, 1e-6) < 0.5e-6)
    vsup = np.where(low, 3.0, 3.3)
    after_edge = np.mod(since, 1e-6)
    spike = np.where(low, -dip * np.exp(-after_edge / 50e-9), 0)
    drift = np.where(time >= TOGGLE_START, shift * (1 - np.exp(-since / 2e-6)), 0)
    columns = {"time": time, "vsup": vsup, **good_point(time.size)}
    columns["vout"] = 1.199 + drift + spike
    write_table(folder / name, columns)


def spike_mean(dip):
    """Mean of the dips over whole periods, each a decay of 50 ns once a microsecond."""
    return -dip * 50e-9 * (1 - np.exp(-10)) / 1e-6


def write_toggles(folder, worst_name, worst_dip=0.024, worst_shift=-0.004):
    for name in post.TOGGLE_FILES:
        dip, shift = (worst_dip, worst_shift) if name == worst_name else (0.010, 0.001)
        write_toggle(folder, name, dip, shift)


@pytest.mark.parametrize("worst_name", ["toggle_1mhz_5ma.dat", "toggle_10mhz_0ma.dat"])
def test_toggle_worst_deviation_and_mean_shift(tmp_path, worst_name):
    folder = run_folder(tmp_path)
    write_toggles(folder, worst_name)
    figures = post.figures("toggle", folder, 27)

    # the window is the second half of the toggling, 20 to 35 us
    assert figures["deviation_mv"] == pytest.approx(1 + 4 + 24, abs=0.1)
    assert figures["deviation_pct"] == pytest.approx(29 / 12, abs=0.01)
    drift_mean = -4 * (1 - 2 / 15 * (np.exp(-7.5) - np.exp(-15)))
    assert figures["mean_shift_mv"] == pytest.approx(drift_mean + spike_mean(0.024) * 1000, abs=0.05)


def test_toggle_without_toggling_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_toggles(folder, "toggle_1mhz_0ma.dat")
    write_toggle(folder, "toggle_10mhz_5ma.dat", 0.01, 0.0, toggles=False)
    with pytest.raises(BenchError, match="toggle_10mhz_5ma.dat: the supply never toggles"):
        post.figures("toggle", folder, 27)


def test_toggle_with_a_missing_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_toggles(folder, "toggle_1mhz_0ma.dat")
    (folder / "toggle_1mhz_5ma.dat").unlink()
    with pytest.raises(BenchError, match="toggle_1mhz_5ma.dat"):
        post.figures("toggle", folder, 27)


def test_toggle_checks_the_point_before_the_toggling(tmp_path):
    folder = run_folder(tmp_path)
    write_toggles(folder, "toggle_1mhz_0ma.dat")
    table = np.genfromtxt(folder / "toggle_1mhz_5ma.dat", names=True)
    columns = {name: table[name] for name in table.dtype.names}
    columns["vkick"] = np.where(columns["time"] < TOGGLE_START, 1.0, 0.0)
    write_table(folder / "toggle_1mhz_5ma.dat", columns)
    with pytest.raises(BenchError, match="kick is on"):
        post.figures("toggle", folder, 27)


# sense

def write_sense(folder, closed_poles, open_poles):
    write_injection(folder, "5ma", FREQUENCY, two_pole(FREQUENCY, *closed_poles))
    write_injection(folder, "open_5ma", FREQUENCY, two_pole(FREQUENCY, *open_poles))
    for label in ("5ma", "open_5ma"):
        for kind in ("v", "i"):
            (folder / f"loop_{label}_{kind}.dat").rename(folder / f"sense_{label}_{kind}.dat")
    write_op(folder, "op_5ma.dat")


def test_sense_gains_of_known_loops(tmp_path):
    folder = run_folder(tmp_path)
    write_sense(folder, (0.02, 1e5, 1e13), (-0.6, 100, 1e6))
    figures = post.figures("sense", folder, 27)

    # negative feedback has no opposed part, positive feedback is opposed from its DC gain on
    assert figures["gain_max_5ma"] == pytest.approx(0.02, rel=1e-3)
    assert figures["positive_gain_max_5ma"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_max_open_5ma"] == pytest.approx(0.6, rel=1e-3)
    assert figures["positive_gain_max_open_5ma"] == pytest.approx(0.6, rel=1e-3)
    assert abs(figures["phase_max_open_5ma_deg"]) == pytest.approx(180, abs=1)
    assert figures["gain_max_open_5ma_hz"] == FREQUENCY[0]


def test_sense_without_its_open_loop_files_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_sense(folder, (0.02, 1e5, 1e13), (-0.6, 100, 1e6))
    (folder / "sense_open_5ma_i.dat").unlink()
    with pytest.raises(BenchError, match="sense_open_5ma_i.dat: missing"):
        post.figures("sense", folder, 27)


# command line

def test_main_prints_only_figures(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    write_reg(folder, 1.201, 1.195, line_slopes=(0.5, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["reg"]) == 0
    assert capsys.readouterr().out.splitlines() == ["vout_0ma_v = 1.201", "vout_5ma_v = 1.195", "vout_err_pct = 0.4166667",
                                                     "load_reg_mv_per_ma = 0.2", "line_reg_0ma_mv_per_v = 0.5",
                                                     "line_reg_5ma_mv_per_v = 0.5"]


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
    for name in ("reg_tran.dat", "reg_dc.dat"):
        table = (folder / name).read_text()
        (folder / name).write_text(table.replace(f"{expected_vptat(27):.12e}", f"{expected_vptat(-40):.12e}"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert post.main(["reg", str(folder)]) == 0
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert post.main(["reg", str(folder)]) == 1
    assert "vptat" in capsys.readouterr().err


# detector

def write_detector(folder, running=(2.6e-6, 3.1e-6), trips=(0.30e-6, 0.32e-6), releases=(0.50e-6, 0.48e-6), kick_peak=4e-9):
    """Ramps whose KICK switches at the given sense currents, and a supply step with a kick current bump."""
    for code, irun, trip, release in zip(post.DETECTOR_CODES, running, trips, releases):
        write_table(folder / f"running_code{code}.dat", {**good_point(), "irun": [irun]})
        drawn = 0.97 * irun * np.concatenate([np.linspace(0, 1, 301), np.linspace(1, 0, 301)[1:]])
        isense = irun - drawn
        rising = np.arange(drawn.size) <= 300
        kick = np.where(rising, np.where(isense <= trip, 3.3, 0.0), np.where(isense < release, 3.3, 0.0))
        write_table(folder / f"detector_code{code}.dat",
                    {"drawn": drawn, "isense": isense, "vkick": kick, "vsense": 3.3 - kick, "vdd": np.full(drawn.size, 3.3)})
    time = np.linspace(0, 55e-6, 551)
    columns = {"time": time, "vsup": np.where((time > 5e-6) & (time < 30e-6), 3.6, 2.7), **good_point(time.size),
               "ikick": 1e-12 + kick_peak * bump(time - 5e-6, 0.2e-6)}
    write_table(folder / "detector_step.dat", columns)


def test_detector_ratios_and_kick(tmp_path):
    folder = run_folder(tmp_path)
    write_detector(folder)
    figures = post.figures("detector", folder, 27)
    step = 0.97 * 2.6e-6 / 300
    assert figures["running_min_ua"] == pytest.approx(2.6)
    assert figures["trip_ua"] == pytest.approx(0.32, abs=step * 1e6)
    assert figures["release_ua"] == pytest.approx(0.50, abs=step * 1e6)
    assert figures["trip_ratio"] == pytest.approx(2.6 / 0.32, rel=0.03)
    assert figures["release_ratio"] == pytest.approx(2.6 / 0.50, rel=0.03)
    assert figures["kick_peak_na"] == pytest.approx(4.0, rel=0.01)


def test_detector_release_is_the_last_fall(tmp_path):
    folder = run_folder(tmp_path)
    write_detector(folder)
    table = read_table(folder / "detector_code0.dat")
    kick = table["vkick"].copy()
    kick[305] = 0.0
    write_table(folder / "detector_code0.dat", {name: (kick if name == "vkick" else table[name]) for name in table.names})
    assert post.figures("detector", folder, 27)["release_ua"] == pytest.approx(0.50, rel=0.03)


def test_detector_worst_in_either_order(tmp_path):
    folder = run_folder(tmp_path)
    write_detector(folder, running=(3.1e-6, 2.6e-6), trips=(0.32e-6, 0.30e-6), releases=(0.48e-6, 0.50e-6))
    figures = post.figures("detector", folder, 27)
    assert figures["running_min_ua"] == pytest.approx(2.6)
    assert figures["trip_ua"] == pytest.approx(0.32, rel=0.03)
    assert figures["release_ua"] == pytest.approx(0.50, rel=0.03)


def test_detector_that_never_fires_or_never_releases_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_detector(folder, trips=(0.30e-6, 0.0))
    with pytest.raises(BenchError, match="no rising crossing"):
        post.figures("detector", folder, 27)
    write_detector(folder, releases=(0.50e-6, 10e-6))
    with pytest.raises(BenchError, match="starts above"):
        post.figures("detector", folder, 27)


def test_detector_needs_every_file_and_a_released_kick(tmp_path):
    folder = run_folder(tmp_path)
    write_detector(folder)
    (folder / "detector_code31.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.figures("detector", folder, 27)
    write_detector(folder)
    (folder / "detector_step.dat").write_text("time vsup ikick\n0 2.7 oops\n")
    with pytest.raises(BenchError, match="not a number|no column"):
        post.figures("detector", folder, 27)


# power-down, wake-up and EN pulse

EDGE = 100e-9


def enable_pin(time, edges, first, vdd=3.3):
    """EN from first (0 or 1) through 100 ns edges that start at each time in edges."""
    level = np.full(time.size, float(first))
    for start in edges:
        before = level[np.searchsorted(time, start) - 1] if start > time[0] else level[0]
        ramp = np.clip((time - start) / EDGE, 0, 1)
        level = np.where(time >= start, before + (1 - 2 * before) * ramp, level)
    return level * vdd


def write_powerdown(folder, current=5e-9, tau=12e-6, slope=0.0, pin=60e-9, rising=False, end=232e-6, floor=0.0):
    """Regulation until EN falls at 10 us, then VOUT decays from EN's half swing with tau to floor.

    The supply current falls to current plus slope per second counted from EN's half swing.
    """
    time = np.round(np.linspace(0, end, int(round(end / 0.1e-6)) + 1), 12)
    middle = 10e-6 + EDGE / 2
    after = time > middle
    columns = {"time": time, "ven": enable_pin(time, [10e-6], 0 if rising else 1), **good_point(time.size)}
    columns["vout"] = np.where(after, floor + (1.2 - floor) * np.exp(-(time - middle) / tau), 1.2)
    columns["isupply"] = np.where(after, current + slope * (time - middle) + 170e-6 * np.exp(-(time - middle) / 2e-6), 170e-6)
    columns["ipin"] = np.where(after, 0.0, pin)
    for name in ("vptat", "vref"):
        columns[name] = np.where(after, 0.0, columns[name])
    write_table(folder / "powerdown_tran.dat", columns)


def test_powerdown_current_discharge_and_pin(tmp_path):
    folder = run_folder(tmp_path)
    write_powerdown(folder, current=5e-9, tau=12e-6, pin=58e-9)
    figures = post.figures("powerdown", folder, 27)
    assert figures["current_ua"] == pytest.approx(5e-3, rel=1e-6)
    assert figures["discharge_us"] == pytest.approx(12 * np.log(12), rel=1e-3)
    assert figures["pin_current_na"] == pytest.approx(58)


def test_powerdown_current_is_the_mean_from_200_to_220_us_after_the_edge(tmp_path):
    folder = run_folder(tmp_path)
    write_powerdown(folder, current=1e-6, slope=-1e-3)
    # 1 uA less 1 nA per microsecond, at its mean time of 210 us after the edge
    assert post.figures("powerdown", folder, 27)["current_ua"] == pytest.approx(1 - 0.21, rel=1e-6)


def test_powerdown_needs_a_falling_edge_and_a_discharge(tmp_path):
    folder = run_folder(tmp_path)
    write_powerdown(folder, rising=True)
    with pytest.raises(BenchError, match="falling edge"):
        post.figures("powerdown", folder, 27)
    write_powerdown(folder, floor=0.2)
    with pytest.raises(BenchError, match="not below 0.1"):
        post.figures("powerdown", folder, 27)
    write_powerdown(folder, end=200e-6)
    with pytest.raises(BenchError, match="outside the transient"):
        post.figures("powerdown", folder, 27)


def test_powerdown_checks_the_point_before_the_edge(tmp_path):
    folder = run_folder(tmp_path)
    write_powerdown(folder)
    lines = (folder / "powerdown_tran.dat").read_text().splitlines()
    names = lines[0].split()
    row = lines[1].split()
    row[names.index("vref")] = "5.0e-01"
    (folder / "powerdown_tran.dat").write_text("\n".join([lines[0], " ".join(row), *lines[2:]]) + "\n")
    with pytest.raises(BenchError, match="row 1: vref is 0.5"):
        post.figures("powerdown", folder, 27)


def test_powerdown_without_its_file_or_with_a_garbled_one(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(BenchError, match="powerdown_tran.dat: missing"):
        post.figures("powerdown", folder, 27)
    write_powerdown(folder)
    text = (folder / "powerdown_tran.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[3], "oops", 1)
    (folder / "powerdown_tran.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        post.figures("powerdown", folder, 27)


def wake_answer(tau, span):
    """Settling of 1.2·(1 - exp(-t/tau)) into 2% of its value span after it starts."""
    last = 1 - np.exp(-span / tau)
    return -tau * np.log(0.02 * last + np.exp(-span / tau))


def write_wakeup(folder, load, tau, peak=0.0, kick=3.3, start=0.0):
    """Power-down until EN rises at 5 us, then VOUT rises from EN's half swing with tau, plus a bump of peak."""
    time = np.round(np.linspace(0, 155e-6, 1551), 12)
    middle = 5e-6 + EDGE / 2
    after = time > middle
    columns = {"time": time, "ven": enable_pin(time, [5e-6], 0), **good_point(time.size)}
    columns["vout"] = np.where(after, 1.2 * (1 - np.exp(-(time - middle) / tau)), start) + peak * bump(time - 40e-6, 2e-6)
    columns["vkick"] = np.where(after & (time < middle + 2e-6), kick, 0.0)
    for name in ("vptat", "vref"):
        columns[name] = np.where(after, columns[name], 0.0)
    write_table(folder / f"wakeup_{load}.dat", columns)


@pytest.mark.parametrize("taus", [(5e-6, 8e-6), (8e-6, 5e-6)])
def test_wakeup_settling_is_the_slower_load(tmp_path, taus):
    folder = run_folder(tmp_path)
    write_wakeup(folder, "0ma", taus[0])
    write_wakeup(folder, "5ma", taus[1])
    figures = post.figures("wakeup", folder, 27)
    span = 155e-6 - 5e-6 - EDGE / 2
    assert figures["settle_0ma_us"] == pytest.approx(wake_answer(taus[0], span) * 1e6, rel=1e-3)
    assert figures["settle_5ma_us"] == pytest.approx(wake_answer(taus[1], span) * 1e6, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(wake_answer(8e-6, span) * 1e6, rel=1e-3)


@pytest.mark.parametrize("peaks", [(0.1, 0.02), (0.02, 0.1)])
def test_wakeup_peak_is_the_higher_load(tmp_path, peaks):
    folder = run_folder(tmp_path)
    write_wakeup(folder, "0ma", 5e-6, peak=peaks[0])
    write_wakeup(folder, "5ma", 5e-6, peak=peaks[1])
    assert post.figures("wakeup", folder, 27)["vout_peak_v"] == pytest.approx(1.3, abs=1e-3)


def test_wakeup_needs_the_zero_current_start_and_the_kick(tmp_path):
    folder = run_folder(tmp_path)
    write_wakeup(folder, "0ma", 5e-6, kick=2.8)
    write_wakeup(folder, "5ma", 5e-6)
    with pytest.raises(BenchError, match="never fired"):
        post.figures("wakeup", folder, 27)
    write_wakeup(folder, "0ma", 5e-6, start=0.6)
    with pytest.raises(BenchError, match="zero-current state"):
        post.figures("wakeup", folder, 27)


def test_wakeup_needs_both_loads_and_a_running_end(tmp_path):
    folder = run_folder(tmp_path)
    write_wakeup(folder, "0ma", 5e-6)
    with pytest.raises(BenchError, match="wakeup_5ma.dat: missing"):
        post.figures("wakeup", folder, 27)
    write_wakeup(folder, "5ma", 200e-6)
    with pytest.raises(BenchError, match="vout is"):
        post.figures("wakeup", folder, 27)


def write_enable(folder, pulse_final=1.2, ramp_final=1.2, pulse_peak=0.0, ramp_peak=0.0, ramp_rise=30e-6, first=1):
    """The EN pulse from 10 to 11 us in regulation, and EN rising at ramp_rise after a 10 us supply ramp.

    A final value at zero-state level is a regulator that stayed off.
    """
    time = np.round(np.linspace(0, 161e-6, 1611), 12)
    columns = {"time": time, "vsup": np.full(time.size, 3.3), "ven": enable_pin(time, [10e-6, 11e-6], first),
               **good_point(time.size)}
    columns["vout"] = 1.2 + pulse_peak * bump(time - 50e-6, 2e-6)
    columns["vkick"] = np.where((time > 11.05e-6) & (time < 13e-6), 3.3, 0.0)
    columns["vout"][-1] = pulse_final
    if pulse_final < 0.05:
        columns["vptat"][-1] = columns["vref"][-1] = 0.0
    write_table(folder / "enable_pulse.dat", columns)

    time = np.round(np.linspace(0, 180e-6, 1801), 12)
    middle = ramp_rise + EDGE / 2
    after = time > middle
    columns = {"time": time, "vsup": np.minimum(time / 10e-6, 1) * 3.3, "ven": enable_pin(time, [ramp_rise], 0),
               **good_point(time.size)}
    columns["vout"] = np.where(after, 1.2 * (1 - np.exp(-(time - middle) / 5e-6)), 0.0) + ramp_peak * bump(time - 100e-6, 2e-6)
    columns["vkick"] = np.where(after & (time < middle + 2e-6), 3.3, 0.0)
    for name in ("vptat", "vref"):
        columns[name] = np.where(after, columns[name], 0.0)
    columns["vout"][-1] = ramp_final
    if ramp_final < 0.05:
        columns["vptat"][-1] = columns["vref"][-1] = 0.0
    write_table(folder / "enable_ramp.dat", columns)


def test_enable_finals_and_peaks(tmp_path):
    folder = run_folder(tmp_path)
    write_enable(folder, pulse_final=1.199, ramp_final=1.201, pulse_peak=0.05, ramp_peak=0.08)
    figures = post.figures("enable", folder, 27)
    assert figures["pulse_low_us"] == pytest.approx(1.0, rel=1e-6)
    assert figures["pulse_final_v"] == pytest.approx(1.199)
    assert figures["ramp_final_v"] == pytest.approx(1.201)
    assert figures["pulse_peak_v"] == pytest.approx(1.25, abs=1e-3)
    assert figures["ramp_peak_v"] == pytest.approx(1.28, abs=1e-3)


def test_enable_that_stays_off_prints_its_final_values(tmp_path):
    folder = run_folder(tmp_path)
    write_enable(folder, pulse_final=1e-5, ramp_final=2e-5)
    figures = post.figures("enable", folder, 27)
    assert figures["pulse_final_v"] == pytest.approx(1e-5)
    assert figures["ramp_final_v"] == pytest.approx(2e-5)
    assert "ramp_settle_us" not in figures


def test_enable_needs_its_edges_in_order(tmp_path):
    folder = run_folder(tmp_path)
    write_enable(folder, first=0)
    with pytest.raises(BenchError, match="falling edge"):
        post.figures("enable", folder, 27)
    write_enable(folder, ramp_rise=5e-6)
    with pytest.raises(BenchError, match="before the supply ramp ends"):
        post.figures("enable", folder, 27)


def test_enable_without_its_ramp_file_or_with_a_half_started_end(tmp_path):
    folder = run_folder(tmp_path)
    write_enable(folder)
    (folder / "enable_ramp.dat").unlink()
    with pytest.raises(BenchError, match="enable_ramp.dat: missing"):
        post.figures("enable", folder, 27)
    write_enable(folder, pulse_final=0.6)
    with pytest.raises(BenchError, match="vout is 0.6"):
        post.figures("enable", folder, 27)


# trimwrite

WRITE_AT = 300e-6


def write_trimwrite(folder, code, settled, written, tau=20e-6, end=520e-6, pins=None):
    """A power-up at code 16 and a write at 300 us, after which VOUT settles towards written with tau.

    pins, when given, replaces the codes that the pins hold after the write, one per sample.
    """
    time = np.linspace(0, end, int(round(end / 0.5e-6)) + 1)
    vdd = np.minimum(time / RAMP, 1) * 3.3
    columns = {"time": time, **good_point(time.size), "vdd": vdd}
    after = time >= WRITE_AT
    columns["vout"] = np.where(after, written + (1.2 - written) * np.exp(-(time - WRITE_AT) / tau), 1.2)
    codes = np.where(after, code, 16) if pins is None else pins(time)
    for bit in range(5):
        columns[f"pin{bit}"] = np.where((codes >> bit) & 1, vdd, 0.0)
    write_table(folder / f"trimwrite_code{code}.dat", columns)

    point = {**good_point(), "vout": [settled], **{f"pin{bit}": [3.3 * ((code >> bit) & 1)] for bit in range(5)}}
    write_table(folder / f"settled_code{code}.dat", point)


def write_trimwrites(folder, low=(1.125, 1.125), high=(1.27, 1.27), pins=None, **options):
    """Both writes, with pins, when given, for the write of code 0."""
    write_trimwrite(folder, 0, *low, pins=pins, **options)
    write_trimwrite(folder, 31, *high, **options)


def test_trimwrite_error_200_us_after_the_write(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, low=(1.125, 1.126), high=(1.27, 1.27))
    figures = post.figures("trimwrite", folder, 27)
    decay = np.exp(-10)
    assert figures["vout_before_code0_v"] == pytest.approx(1.2)
    assert figures["vout_written_code0_v"] == pytest.approx(1.126 + 0.074 * decay, rel=1e-9)
    assert figures["error_code0_pct"] == pytest.approx((0.001 + 0.074 * decay) / 1.125 * 100, rel=1e-6)
    assert figures["error_code31_pct"] == pytest.approx(0.07 * decay / 1.27 * 100, rel=1e-6)
    assert figures["error_pct"] == figures["error_code0_pct"]


@pytest.mark.parametrize("low, high, worst", [((1.125, 1.1262), (1.27, 1.2705), 0), ((1.125, 1.1253), (1.27, 1.2716), 31)])
def test_trimwrite_worst_of_both_codes(tmp_path, low, high, worst):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, low=low, high=high)
    figures = post.figures("trimwrite", folder, 27)
    assert figures["error_pct"] == pytest.approx(figures[f"error_code{worst}_pct"])
    assert figures["error_pct"] > figures[f"error_code{31 - worst}_pct"]


def test_trimwrite_that_never_follows_the_write(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, low=(1.125, 1.2), tau=1.0)
    assert post.figures("trimwrite", folder, 27)["error_code0_pct"] == pytest.approx(0.075 / 1.125 * 100, rel=1e-6)


def test_trimwrite_needs_its_write(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, pins=lambda time: np.full(time.size, 16))
    with pytest.raises(BenchError, match="no change of the trim code"):
        post.figures("trimwrite", folder, 27)
    write_trimwrites(folder, pins=lambda time: np.where(time >= WRITE_AT, 8, 16))
    with pytest.raises(BenchError, match="no arrival at code 0"):
        post.figures("trimwrite", folder, 27)
    write_trimwrites(folder, pins=lambda time: np.where(time >= 400e-6, 16, np.where(time >= WRITE_AT, 0, 16)))
    with pytest.raises(BenchError, match="leaves 0 after the write"):
        post.figures("trimwrite", folder, 27)


def test_trimwrite_passes_through_other_codes_while_the_pins_switch(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, pins=lambda time: np.where(time >= WRITE_AT + 1e-6, 0, np.where(time >= WRITE_AT, 8, 16)))
    assert post.figures("trimwrite", folder, 27)["error_code0_pct"] == pytest.approx(0.075 * np.exp(-10) / 1.125 * 100, rel=1e-6)


def test_trimwrite_ending_before_the_measurement_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder, end=480e-6)
    with pytest.raises(BenchError, match="before the measurement"):
        post.figures("trimwrite", folder, 27)


def test_trimwrite_settled_point_at_another_code_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder)
    write_table(folder / "settled_code31.dat", {**good_point(), **{f"pin{bit}": [3.3 * (bit < 4)] for bit in range(5)}})
    with pytest.raises(BenchError, match="code 15, not 31"):
        post.figures("trimwrite", folder, 27)


def test_trimwrite_missing_or_garbled_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_trimwrites(folder)
    (folder / "settled_code0.dat").unlink()
    with pytest.raises(BenchError, match="settled_code0.dat: missing"):
        post.figures("trimwrite", folder, 27)
    write_trimwrites(folder)
    (folder / "trimwrite_code31.dat").write_text("time vout\n0 oops\n")
    with pytest.raises(BenchError, match="not a number"):
        post.figures("trimwrite", folder, 27)


# rectify

CENTRE = 0.6
HELD_STEPS = ((14e-6, 14.5e-6, CENTRE), (19e-6, 19.5e-6, CENTRE + 2e-3))


def write_rectify(folder, name, crossing, conductance=1 / 16e9, ripple=0.0, period=1e-6, levels=(-2e-3, 0, 2e-3), summed=CENTRE):
    """VREF held at levels around 0.6 V with the deck's steps, and the filter's current into it falling
    through zero at crossing, with a sine ripple of whole periods from 5 us and the summing node at summed."""
    time = np.round(np.arange(0, 24e-6 + 1e-12, 2e-9), 12)
    points = [0, levels[0], 14e-6, levels[0], 14.5e-6, levels[1], 19e-6, levels[1], 19.5e-6, levels[2], 24e-6, levels[2]]
    vref = CENTRE + np.interp(time, points[::2], points[1::2])
    toggling = np.where(time >= 5e-6, np.sin(2 * np.pi * (time - 5e-6) / period), 0)
    columns = {"time": time, **good_point(time.size), "vref": vref, "vsummed": np.full(time.size, summed)}
    columns["ifilter"] = -conductance * (vref - crossing) + ripple * toggling
    write_table(folder / name, columns)


def write_rectifies(folder, shifts=None, summed_shifts=None, **options):
    """Every run, the toggled ones shifted by shifts, of which summed_shifts is the summing node's part."""
    shifts, summed_shifts = shifts or {}, summed_shifts or {}
    for toggle, steady in post.RECTIFY_TOGGLES:
        for load in post.RECTIFY_LOADS:
            write_rectify(folder, f"rectify_{steady}_{load}.dat", CENTRE + 0.1e-3, **options)
            period = 1e-6 if toggle == "1mhz" else 1e-7
            write_rectify(folder, f"rectify_{toggle}_{load}.dat", CENTRE + 0.1e-3 + shifts.get((toggle, load), 0.0),
                          ripple=5e-13, period=period, summed=CENTRE + summed_shifts.get((toggle, load), 0.0), **options)


def test_rectify_shifts_and_resistance(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder, {("1mhz", "5ma"): -0.78e-3, ("10mhz", "0ma"): 0.3e-3})
    figures = post.figures("rectify", folder, 27)
    assert figures["shift_1mhz_5ma_mv"] == pytest.approx(-0.78, abs=1e-6)
    assert figures["shift_10mhz_0ma_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["shift_1mhz_0ma_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(0.78, abs=1e-6)
    assert figures["filter_shift_mv"] == pytest.approx(-0.78, abs=1e-6)
    assert figures["resistance_gohm"] == pytest.approx(16, rel=1e-6)


def test_rectify_filter_share_leaves_out_the_summing_node(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder, {("1mhz", "5ma"): -0.6e-3, ("10mhz", "0ma"): -0.5e-3},
                    summed_shifts={("1mhz", "5ma"): -0.2e-3, ("10mhz", "0ma"): -0.49e-3})
    figures = post.figures("rectify", folder, 27)
    assert figures["shift_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["filter_shift_mv"] == pytest.approx(-0.4, abs=1e-6)


@pytest.mark.parametrize("shifts, worst", [({("1mhz", "0ma"): -0.4e-3, ("10mhz", "5ma"): 0.5e-3}, 0.5),
                                           ({("1mhz", "0ma"): -0.5e-3, ("10mhz", "5ma"): 0.4e-3}, 0.5)])
def test_rectify_worst_shift_is_the_largest_in_size(tmp_path, shifts, worst):
    folder = run_folder(tmp_path)
    write_rectifies(folder, shifts)
    assert post.figures("rectify", folder, 27)["shift_mv"] == pytest.approx(worst, abs=1e-6)


def test_rectify_crossing_by_interpolation_between_levels(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder, {("1mhz", "5ma"): 1.2e-3}, conductance=1 / 3e9)
    figures = post.figures("rectify", folder, 27)
    assert figures["shift_1mhz_5ma_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["resistance_gohm"] == pytest.approx(3, rel=1e-6)


def test_rectify_without_a_crossing_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder, {("10mhz", "5ma"): 2.5e-3})
    with pytest.raises(BenchError, match="rectify_10mhz_5ma.dat: no zero crossing"):
        post.figures("rectify", folder, 27)


def test_rectify_current_rising_with_vref_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder, conductance=-1 / 16e9)
    with pytest.raises(BenchError, match="rises with the held VREF"):
        post.figures("rectify", folder, 27)


def test_rectify_needs_three_held_levels(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder)
    write_rectify(folder, "rectify_steady36_5ma.dat", CENTRE, levels=(-2e-3, -2e-3, 2e-3))
    with pytest.raises(BenchError, match="2 held levels, expected 3"):
        post.figures("rectify", folder, 27)


def test_rectify_missing_or_garbled_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_rectifies(folder)
    (folder / "rectify_1mhz_0ma.dat").unlink()
    with pytest.raises(BenchError, match="rectify_1mhz_0ma.dat: missing"):
        post.figures("rectify", folder, 27)
    write_rectifies(folder)
    (folder / "rectify_steady33_0ma.dat").write_text("time vref ifilter\n0 0.6 nan\n")
    with pytest.raises(BenchError, match="nan"):
        post.figures("rectify", folder, 27)


def test_rectify_crossing_of_a_curved_channel(tmp_path):
    """A weak-inversion channel, 1 - exp((v - crossing) / UT), crosses where a line between levels would not."""
    folder = run_folder(tmp_path)
    write_rectifies(folder)
    name = "rectify_1mhz_0ma.dat"
    table = read_table(folder / name)
    crossing = CENTRE + 0.6e-3
    current = 2e-13 * (1 - np.exp((table["vref"] - crossing) / 0.02))
    write_table(folder / name, {**{column: table[column] for column in table.names}, "ifilter": current})
    assert post.figures("rectify", folder, 27)["shift_1mhz_0ma_mv"] == pytest.approx(0.5, abs=2e-3)
