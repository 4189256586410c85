import math
import shutil

import numpy as np
import pytest

from cutrail import budget, kit, measure
from cutrail.trim_table import CODES, DEFAULT_CODE, RATIOS, nearest_code


@pytest.fixture(scope="module")
def core():
    return budget.Core()


@pytest.fixture(scope="module")
def rows(core):
    return {row.key: row for row in budget.rows(core)}


def test_stacked_vbe_follows_the_card(core):
    # the plan's 2 Vbe at 2 uA a unit: 1.53 V cold, 1.36 V at 27 C and 1.10 V hot
    unit = budget.Npn(core.npn_card)
    for temperature, stacked in ((-40, 1.53), (27, 1.36), (125, 1.10)):
        assert 2 * unit.vbe(2e-6, temperature) == pytest.approx(stacked, abs=0.02)


def test_zero_drift_ratio_from_the_card(core):
    """The card's zero-drift R2/R1 lies in the review's hand band of 6.6 to 7.5, far from silicon's 9.

    The model holds ideal mirrors and amplifiers. The drawn design's 6.53 comes from the transistor
    sweep, which adds their own small drift, so we hold the model within 3% of it.
    """
    ratio = budget.zero_drift_ratio(core)
    assert 6.6 <= ratio <= 7.5
    design = core.resistance("XR2", 27) * core.r1_conductance(DEFAULT_CODE)
    assert design == pytest.approx(6.53, abs=0.01)
    assert ratio == pytest.approx(design, rel=0.03)


def test_zero_drift_ratio_keeps_the_drift_small(core):
    temperatures = [-40, -7, 27, 60, 92, 125]
    best = budget.zero_drift_ratio(core)
    at_best = budget.box_drift(temperatures, [core.vout(t, r2_over_r1=best) for t in temperatures])
    at_silicon = budget.box_drift(temperatures, [core.vout(t, r2_over_r1=9.0) for t in temperatures])
    assert at_best < 15
    assert at_silicon > 100


def test_constant_offset_turns_into_minus_0327_at_125c(core):
    """R11: the trim at 27 C turns a constant error e into e (1 - T/300 K), -0.327 e at 125 C.

    With the card's NF temperature coefficient the PTAT correction grows 1.5% faster than T,
    and the figure becomes -0.346.
    """
    ideal = budget.Core(npn={**core.npn_card, "tnf": 0.0})
    offset = 1e-3
    untrimmed = ideal.vout(27, ea_offset=offset) - ideal.vout(27)
    assert untrimmed == pytest.approx(2 * offset, rel=1e-6)
    assert ideal.residual(125, ea_offset=offset) / untrimmed == pytest.approx(-0.327, abs=0.004)
    assert ideal.residual(-40, ea_offset=offset) / untrimmed == pytest.approx(0.223, abs=0.004)
    assert ideal.residual(-40, ea_offset=-offset) / -untrimmed == pytest.approx(0.223, abs=0.004)
    assert core.residual(125, ea_offset=offset) / untrimmed == pytest.approx(-0.346, abs=0.004)


def test_ptat_shaped_error_is_trimmed_away(core):
    for temperature in (-40, 125):
        assert abs(core.residual(temperature, area_error=0.1)) < 1e-5
        assert abs(core.residual(temperature, r1_error=0.01)) < 1e-5


def test_ctat_weight_error_leaves_065_v_over_the_range(core):
    epsilon = 0.01
    cold, hot = (core.residual(t, ctat_copy_error=epsilon) for t in (-40, 125))
    assert cold > 0 > hot
    assert (cold - hot) / epsilon == pytest.approx(0.65, rel=0.1)


def test_unsolvable_core_fails(core):
    with pytest.raises(ValueError, match="balances"):
        core.vout(27, ptat_offset=1.0)


def test_rss_known_answer():
    assert budget.rss([3e-3, -4e-3]) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        budget.rss([])


def test_sensitivities_known_answers(core, rows):
    nominal = core.vout(27)
    assert rows["ea_offset_0ma"].sensitivity(core) == pytest.approx(2.0, rel=1e-6)
    assert rows["divider_error"].sensitivity(core) == pytest.approx(nominal, rel=1e-6)
    assert rows["r3_error"].sensitivity(core) == pytest.approx(nominal, rel=1e-6)

    # the PTAT offset acts on R1's voltage and sets VOUT through 2 R3/R1, and a little more through Vbe
    ratio = core.resistance("XR3", 27) * core.r1_conductance(DEFAULT_CODE)
    assert rows["ptat_offset"].sensitivity(core) == pytest.approx(-2 * ratio, rel=0.1)
    assert rows["ptat_offset"].sensitivity(core) < -2 * ratio


def test_pair_and_resistor_sigmas_known_answers():
    vth, factor = budget.pair_sigmas("bgr_amp", "XMI1", "nmos")
    assert vth == pytest.approx(math.sqrt(2) * 7e-3 / 10)
    assert factor == pytest.approx(math.sqrt(2) * math.sqrt(0.0005 ** 2 + 0.0006 ** 2 + 0.00015 ** 2))

    # 1 x 30 um rppd, 7777.56 Ohm in an ngspice op on the kit's card
    rppd = kit.Rppd()
    assert rppd.resistance(1e-6, 30e-6, 0) == pytest.approx(7777.56, rel=1e-4)
    assert rppd.sigma(1e-6, 30e-6, 0) == pytest.approx(0.00326, rel=0.01)
    assert rppd.sigma(0.5e-6, 30e-6, 0) > rppd.sigma(1e-6, 30e-6, 0)


def test_mismatch_sigmas_names_and_values():
    sigmas = budget.mismatch_sigmas()
    assert set(sigmas) == {"area_error", "ptat_offset", "ctat_offset", "ptat_mirror_error", "ptat_copy_error",
                           "ctat_copy_error", "r1_error", "r2_error", "r3_error", "ea_offset_0ma", "ea_offset_5ma",
                           "divider_error"}
    # 10% a unit, 2 units a level in stack A and 16 in stack B, two levels
    assert sigmas["area_error"] == pytest.approx(math.sqrt(2 * 0.1 ** 2 / 2 + 2 * 0.1 ** 2 / 16))
    assert 0.5e-3 < sigmas["ptat_offset"] < 2e-3
    assert 0.5e-3 < sigmas["ea_offset_0ma"] < 3e-3
    assert all(value > 0 for value in sigmas.values())


def test_error_amplifier_trimmed_at_no_load_returns_at_5ma(rows, core):
    at_load = rows["ea_offset_5ma"].trimmed(core, 27)
    at_rest = rows["ea_offset_0ma"].trimmed(core, 27)
    assert at_rest < 1e-7

    # what the no-load trim leaves at 5 mA is each device's change of offset, doubled by the divider
    terms = {load: budget.error_amplifier_terms(load) for load in (0.0, 5e-3)}
    change = budget.rss(terms[5e-3][name] - terms[0.0][name] for name in terms[0.0])
    assert at_load == pytest.approx(2 * change, rel=0.02)
    assert 0.5e-3 < at_load < 2.5e-3


def test_r1_conductance_against_hand_network(core):
    rppd = core.rppd

    def resistance(name):
        g = core.geometry[name]
        return rppd.resistance(g["w"], g["l"], g["b"])

    switch = budget.SWITCH_ON_RESISTANCE[27.0]
    at_16 = (1 / resistance("XR1") + 1 / (resistance("XRT4") + switch)
             + sum(1 / (resistance(f"XRT{bit}") + resistance(f"XRS{bit}")) for bit in range(3)))
    assert core.r1_conductance(16) == pytest.approx(at_16, rel=1e-9)

    def parallel(first, second):
        return first * second / (first + second)

    at_7 = (1 / resistance("XR1") + sum(1 / (resistance(f"XRT{bit}") + parallel(resistance(f"XRS{bit}"), switch))
                                        for bit in range(3)))
    assert core.r1_conductance(7) == pytest.approx(at_7, rel=1e-9)


def test_step_table_is_its_generators():
    assert max(abs(a - b) for a, b in zip(RATIOS, budget.step_ratios())) < 1e-6
    assert len(RATIOS) == 32 and RATIOS[DEFAULT_CODE] == 1.0


def test_step_table_meets_the_rows():
    vout = 1.2 * np.array(RATIOS)
    span, largest, nonmonotonic = measure.code_steps(np.array(CODES), vout, 1.2)
    assert nonmonotonic == 0
    assert all(later > earlier for earlier, later in zip(RATIOS, RATIOS[1:]))

    # the codes bench gives 12.16% of span and 0.3975% as the largest step
    assert span == pytest.approx(12.16, abs=0.05) and span >= 12
    assert largest == pytest.approx(0.3975, abs=0.002) and largest <= 0.4


def test_step_mismatch_is_largest_at_the_carry(core):
    steps = budget.step_sigmas(core)
    assert len(steps) == 31 and min(steps) > 0
    assert max(steps) == steps[15]
    assert 0.01 < steps[15] < 0.06


def test_nearest_code_either_side():
    # 1.2 lies between codes 20 and 21 of the table
    low, high = 1.2 / RATIOS[20], 1.2 / RATIOS[21]
    assert nearest_code(low + (high - low) * 0.3) == 20
    assert nearest_code(low + (high - low) * 0.7) == 21
    assert nearest_code(1.2) == DEFAULT_CODE
    with pytest.raises(ValueError):
        nearest_code(1.2, ratios=RATIOS[:31])


def test_quantisation_is_a_twelfth_root_of_a_step(core):
    rounding = budget.quantisation(core, RATIOS)
    step = (RATIOS[-1] - RATIOS[0]) / 31
    assert rounding[27.0] / core.vout(27) == pytest.approx(step / math.sqrt(12), rel=1e-3)
    assert rounding[125.0] > rounding[27.0] > rounding[-40.0]


def test_garbled_numbers_fail():
    assert kit.value("29.71u") == pytest.approx(29.71e-6)
    assert kit.value("1meg") == pytest.approx(1e6)
    for word in ("29.71x", "u", "", "1e"):
        with pytest.raises(ValueError):
            kit.value(word)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        kit.instances("bgr_core", tmp_path)


def test_core_without_a_switch_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (kit.ROOT / "cells" / "bgr_core.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XMT2 ")]
    (tmp_path / "cells" / "bgr_core.spice").write_text("\n".join(lines))
    with pytest.raises(ValueError, match="bits"):
        budget.Core(tmp_path)


def test_core_with_a_resized_switch_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (kit.ROOT / "cells" / "bgr_core.spice").read_text()
    (tmp_path / "cells" / "bgr_core.spice").write_text(text.replace("XMT3 tap3 DRIVE3 VSS VSS sg13_hv_nmos w=14u",
                                                                    "XMT3 tap3 DRIVE3 VSS VSS sg13_hv_nmos w=7u"))
    with pytest.raises(ValueError, match="XMT3"):
        budget.Core(tmp_path)


def test_model_file_without_a_parameter_fails(tmp_path):
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib"):
        shutil.copy(kit.MODELS / name, tmp_path / name)
    text = (tmp_path / "sg13g2_moshv_mismatch.lib").read_text()
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(text.replace("sg13g2_hv_nmos_delvto_mm", "removed"))
    with pytest.raises(ValueError, match="delvto"):
        kit.mos_mismatch("nmos", tmp_path)
    assert kit.mos_mismatch("pmos", tmp_path)["vth"] == pytest.approx(4.5e-3)

    text = (tmp_path / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    (tmp_path / "sg13g2_hbt_mod_mismatch.lib").write_text(text.replace("agauss(1, 0.1,", "(1, 0.1,"))
    with pytest.raises(ValueError, match="area"):
        kit.npn_area_sigma(tmp_path)


def test_unreadable_expression_fails(tmp_path):
    library = tmp_path / "card.lib"
    library.write_text(".subckt part a b\n+ is = '4.81E-17*(Nx*0.25)*unknown'\n.ends\n")
    with pytest.raises(ValueError, match="evaluate"):
        kit.card(library, ("is",), "part", {"Nx": 1.0})
    assert kit.card(library, ("is",), "part", {"Nx": 1.0, "unknown": 2.0})["is"] == pytest.approx(2.405e-17)


def test_command_line(capsys):
    assert budget.main(["--bogus"]) == 2
    assert budget.main(["--table"]) == 0
    assert capsys.readouterr().out.startswith("RATIOS = (")


def test_box_drift_known_answer_in_both_orders():
    temperatures = [-40, 27, 125]
    assert budget.box_drift(temperatures, [1.001, 1.0, 0.999]) == pytest.approx(0.002 / 165 * 1e6)
    assert budget.box_drift(temperatures, [0.999, 1.0, 1.001]) == pytest.approx(0.002 / 165 * 1e6)
    assert budget.box_drift(temperatures, [1.0, 1.0, 1.003]) == pytest.approx(0.003 / 165 * 1e6)


def test_interpolation_through_three_points():
    table = {-40.0: 103.1, 27.0: 133.7, 125.0: 187.2}
    for temperature, value in table.items():
        assert budget.interpolate(table, temperature) == pytest.approx(value)
    assert table[27.0] < budget.interpolate(table, 80.0) < table[125.0]
