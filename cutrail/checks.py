"""Checks that a run is worth measuring (design review R6).

A bench prints figures only from a run whose ngspice log shows no transient fallback and
whose operating point is the regulator's own: PTAT voltage near its expected value, VREF
and VOUT within the trim range, and the start-up kick released.
"""

import math
import os

import numpy as np

from cutrail.tables import BenchError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EMISSION_COEFFICIENT = 1.018
STACK_AREA_RATIO = 8

PTAT_TOLERANCE = 0.40
VREF_NOMINAL = 0.600
VOUT_NOMINAL = 1.200
TRIM_RANGE = 0.06

# The kick device is an NMOS whose gate is the start-up inverter's output. In operation that
# gate sits within microvolts of VSS, and 0.1 V keeps it far below any threshold.
KICK_OFF_VOLTS = 0.1

# A kick that fired drove its gate close to the rail.
KICK_FIRED_SHARE = 0.9

# The zero-current state leaves VOUT and the PTAT voltage at leakage levels.
ZERO_STATE_VOLTS = 0.05
ZERO_STATE_COLUMNS = ("vout", "vptat")

CHECK_COLUMNS = ("vptat", "vref", "vout", "vkick", "vdd")
REGULATOR_OUTPUTS = (("vref", VREF_NOMINAL), ("vout", VOUT_NOMINAL))


def check_log(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    if "Transient op started" in path.read_text(errors="replace"):
        raise BenchError(f"{path}: the operating point converged only through ngspice's transient fallback")


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{text}', not a number") from None


def expected_vptat(temperature):
    """The voltage that the PTAT loop forces across R1, 2·NF·VT·ln 8."""
    thermal_voltage = BOLTZMANN * (temperature + 273.15) / CHARGE
    return 2 * EMISSION_COEFFICIENT * thermal_voltage * math.log(STACK_AREA_RATIO)


def kick_is_off(vkick):
    return vkick < KICK_OFF_VOLTS


def check_kick_fired(table):
    """Raise unless KICK rose to near VDD somewhere in the table."""
    share = table["vkick"] / table["vdd"]
    if not np.max(share) >= KICK_FIRED_SHARE:
        raise BenchError(f"{table.path}: the start-up kick never fired (vkick at most {np.max(share):.0%} of vdd)")


def _above_zero_state(row):
    return [name for name in ZERO_STATE_COLUMNS if abs(row[name]) > ZERO_STATE_VOLTS]


def in_zero_state(row):
    return not _above_zero_state(row)


def check_zero_state(table):
    """Raise unless the first row is the regulator's zero-current state."""
    row = table.row(0)
    high = _above_zero_state(row)
    if high:
        raise BenchError(f"{table.path}: the run did not start from the zero-current state ({' '.join(f'{name} {row[name]:.4g} V' for name in high)})")


def check_reaches_zero_state(table):
    """Raise unless some row of the table is the regulator's zero-current state, as in a power-down."""
    level = np.max([np.abs(table[name]) for name in ZERO_STATE_COLUMNS], axis=0)
    if not np.min(level) <= ZERO_STATE_VOLTS:
        raise BenchError(f"{table.path}: the regulator never powered down (vout and vptat stayed above {np.min(level):.4g} V)")


def check_point(table, index, temperature=None, trimmed=True, outputs=REGULATOR_OUTPUTS):
    """Raise unless row index of the table is a running regulator's operating point.

    An untrimmed point, at an end code of the trim, may lie outside the trim range by design,
    so its reference and output are not held to it. outputs names the columns held to the trim
    range with their nominal values, and a bench of the bandgap alone gives VREF only.
    """
    row = table.row(index)
    where = f"{table.path} row {index % len(table) + 1}"
    required = ("vptat", *(name for name, _ in outputs), "vkick", "vdd")
    missing = [name for name in required if name not in row]
    if missing:
        raise BenchError(f"{table.path}: no column {' '.join(missing)} for the operating-point check")

    # temperature of the point
    if "tempc" in row:
        temperature = row["tempc"]
    if temperature is None:
        raise BenchError(f"{where}: no tempc column and no SIGNOFF_TEMP for the PTAT check")

    # PTAT voltage across R1
    expected = expected_vptat(temperature)
    if abs(row["vptat"] - expected) > PTAT_TOLERANCE * expected:
        raise BenchError(f"{where}: vptat is {row['vptat']:.4g} V, expected {expected:.4g} V ±{PTAT_TOLERANCE:.0%} at {temperature:g} C")

    # reference and output in the trim range
    for name, nominal in outputs if trimmed else ():
        if abs(row[name] - nominal) > TRIM_RANGE * nominal:
            raise BenchError(f"{where}: {name} is {row[name]:.4g} V, outside {nominal:.3f} V ±{TRIM_RANGE:.0%}")

    # start-up kick released
    if not kick_is_off(row["vkick"]):
        raise BenchError(f"{where}: the start-up kick is on (vkick {row['vkick']:.4g} V at vdd {row['vdd']:.4g} V)")
