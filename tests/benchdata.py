"""Run folders with known waveforms for the measurement tests."""

from pathlib import Path

import numpy as np

from cutrail.checks import expected_vptat

TEMPERATURE = 27


def write_table(path, columns):
    """Write columns (a dict of equal-length sequences) as a wrdata table."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def drop_last_rows(path, count):
    """Cut the last count rows off a table, as a run stopped early would leave it."""
    lines = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(lines[:-count]) + "\n")


def good_point(length=1, temperature=TEMPERATURE):
    """Operating-point columns of a running regulator."""
    return {name: np.full(length, value) for name, value in
            (("vptat", expected_vptat(temperature)), ("vref", 0.6), ("vout", 1.2), ("vkick", 0.0), ("vdd", 3.3))}


def run_folder(path, log="Circuit: cutrail bench\n"):
    folder = Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    return folder


def write_op(folder, name="op_psrr.dat", **changes):
    columns = {"v1": [1.0], **good_point(), **{key: [value] for key, value in changes.items()}}
    return write_table(Path(folder, name), columns)


def two_pole(frequency, gain, first_pole, second_pole):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def two_pole_answer(gain, first_pole, second_pole):
    """Crossover frequency and phase margin of the two-pole loop gain, solved exactly."""
    a, b = first_pole ** 2, second_pole ** 2
    linear = 1 / a + 1 / b
    square = (-linear + np.sqrt(linear ** 2 - 4 * (1 - gain ** 2) / (a * b))) / (2 / (a * b))
    crossover = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))
    return crossover, margin


def write_injection(folder, label, frequency, loop):
    """Write the voltage and current injection files that a loop gain would give.

    The driver is a source -A·vx behind Zy and the driven side is Zx to ground, so the
    true loop gain is A·Zx/(Zx + Zy). Both injections are solved for that circuit.
    """
    omega = 2 * np.pi * frequency
    driven = 1 / (1 / 10e3 + 1j * omega * 10e-12)
    driver = 1e3 + 1j * omega * 1e-6
    amplifier = loop * (driven + driver) / driven
    voltage_ratio = amplifier + driver / driven
    current_ratio = (1 + amplifier) * driven / driver
    vx, vy = 1 / (1 + voltage_ratio), -voltage_ratio / (1 + voltage_ratio)
    ix, iy = 1 / (1 + current_ratio), current_ratio / (1 + current_ratio)
    write_table(Path(folder, f"loop_{label}_v.dat"),
                {"frequency": frequency, "vx_re": vx.real, "vx_im": vx.imag, "vy_re": vy.real, "vy_im": vy.imag})
    write_table(Path(folder, f"loop_{label}_i.dat"),
                {"frequency": frequency, "ix_re": ix.real, "ix_im": ix.imag, "iy_re": iy.real, "iy_im": iy.imag})
