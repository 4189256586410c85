"""Records too long for CI, from the Verilog-A model fitted at one corner.

The first is VOUT at every code and temperature with nominal devices. The second is the trimmed
accuracy over many mismatch samples, each trimmed at 27 C and 3.3 V with the step table and swept
from -40 to 125 C at 0 and 5 mA. Every sample is one model instance, so a few ngspice processes
cover them all.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from cutrail.checks import VOUT_NOMINAL
from cutrail.model import CODES, LOADS, SIDES, compile_model, model_card, model_deck, read_model
from cutrail.tables import BenchError, read_table
from cutrail.trim import TRIM_SUPPLY, TRIM_TEMPERATURE, load_resistance, run_deck
from cutrail.trim_table import DEFAULT_CODE, nearest_code

MISMATCH = ("area_error", "ptat_offset", "ctat_offset", "ptat_mirror_error", "ptat_copy_error", "ctat_copy_error",
            "r1_error", "r2_error", "r3_error", "ea_offset_0ma", "ea_offset_5ma", "divider_error")
SAMPLES = 10000
# the specification's band after trim, as a share of 1.20 V
LIMIT = 0.025
SEED = 1
CHUNK = 2500


def draw_samples(sigmas, count, seed=SEED, shared=None):
    """Normal draws of every mismatch parameter, one array of count values each, in a fixed order.

    The error amplifier's offsets at no load and at 5 mA come from the same devices. Given shared,
    pairs of one device's share of each offset, both offsets are drawn from one draw per device, so
    that the no-load trim removes what the two have in common, as it does in silicon.
    """
    unknown = sorted(set(sigmas) - set(MISMATCH))
    missing = sorted(set(MISMATCH) - set(sigmas))
    if unknown or missing:
        raise BenchError(f"the sigmas do not name the model's mismatch parameters (unknown {unknown}, missing {missing})")
    if any(not np.isfinite(sigmas[name]) or sigmas[name] < 0 for name in MISMATCH):
        raise BenchError("a sigma is negative or not finite")
    generator = np.random.default_rng(seed)
    samples = {name: generator.standard_normal(count) * sigmas[name] for name in MISMATCH}
    if shared is not None:
        pairs = np.array(list(shared), dtype=float)
        if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
            raise BenchError("the shared offsets are not pairs of numbers")
        for load, column in (("ea_offset_0ma", 0), ("ea_offset_5ma", 1)):
            if not np.isclose(np.sqrt(np.sum(pairs[:, column] ** 2)), sigmas[load], rtol=1e-6):
                raise BenchError(f"the shared offsets do not add up to the sigma of {load}")
        draws = generator.standard_normal((count, len(pairs)))
        samples["ea_offset_0ma"] = draws @ pairs[:, 0]
        samples["ea_offset_5ma"] = draws @ pairs[:, 1]
    return samples


def statistics(highest, lowest, nominal=VOUT_NOMINAL):
    """Mean, sigma and mean ± 3 sigma of each sample's highest and lowest VOUT, and the worst sample."""
    highest, lowest = np.asarray(highest, dtype=float), np.asarray(lowest, dtype=float)
    if highest.size < 2 or highest.size != lowest.size:
        raise BenchError("too few samples, or the highest and lowest VOUT differ in count")
    if not np.all(np.isfinite(highest)) or not np.all(np.isfinite(lowest)) or np.any(lowest > highest):
        raise BenchError("a sample's lowest VOUT lies above its highest")
    found = {}
    for name, values in (("highest", highest), ("lowest", lowest)):
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        found.update({f"{name}_mean_v": mean, f"{name}_sigma_v": sigma, f"{name}_plus_3sigma_v": mean + 3 * sigma,
                      f"{name}_minus_3sigma_v": mean - 3 * sigma})
    errors = np.maximum(highest - nominal, nominal - lowest)
    worst = int(np.argmax(errors))
    found.update({"worst_sample": worst, "worst_error_pct": float(errors[worst] / nominal * 100),
                  "outside_limit": int(np.count_nonzero(errors > LIMIT * nominal))})
    return found


def instance(name, output, code, parameters, supply="VDD"):
    pins = " ".join(supply if (code >> bit) & 1 else "0" for bit in range(5))
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f"N{name} {supply} 0 {output} {pins} fitted {values}"


def run(folder, name, text):
    """Run a deck of the model alone, and fail on any error in its log."""
    folder = Path(folder)

    # one thread a run, which ngspice reads only from its start-up file
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_deck(folder, name, text, {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})


def sample_values(samples, index):
    return {name: float(values[index]) for name, values in samples.items()}


def trim_points(folder, library, parameters, samples, code_sets, name):
    """VOUT of each sample at each of its codes at 27 C, 3.3 V and no load, one row per set of codes."""
    count = len(code_sets[0])
    lines = [f"* model samples at their codes, {name}", model_card(parameters), f"VDD VDD 0 DC {TRIM_SUPPLY}"]
    vectors = []
    for number, codes in enumerate(code_sets):
        for index in range(count):
            label = f"{number}_{index}"
            lines += [instance(f"s{label}", f"out{label}", int(codes[index]), sample_values(samples, index)),
                      f"R{label} out{label} 0 1e9"]
            vectors.append(f"v(out{label})")
    lines += [f".save {' '.join(vectors)}", ".control", f"pre_osdi {library}", "set wr_singlescale", "set wr_vecnames",
              f"option temp={TRIM_TEMPERATURE}", "op", f"wrdata {name}.dat {' '.join(vectors)}", ".endc", ".end"]
    run(folder, name, "\n".join(lines) + "\n")
    table = read_table(Path(folder) / f"{name}.dat")
    return np.array([[column(table, f"{number}_{index}")[0] for index in range(count)] for number in range(len(code_sets))])


def column(table, label):
    """A sample's VOUT, which wrdata names v(outX) or outX."""
    for name in (f"v(out{label})", f"out{label}"):
        if name in table:
            return table[name]
    raise BenchError(f"{table.path}: no column for out{label}")


def sweep_points(folder, library, parameters, samples, codes, name):
    """Highest and lowest VOUT of each sample at its code over temperature, at 3.3 V, 0 and 5 mA."""
    count = len(codes)
    lines = [f"* model samples swept, {name}", model_card(parameters), f"VDD VDD 0 DC {TRIM_SUPPLY}"]
    vectors = []
    for index in range(count):
        for load in LOADS:
            label = f"{index}_{load * 1e3:g}"
            lines += [instance(f"s{label}", f"out{label}", int(codes[index]), sample_values(samples, index)),
                      f"R{label} out{label} 0 {load_resistance(load):.9g}"]
            vectors.append(f"v(out{label})")
    lines += [f".save {' '.join(vectors)}", ".control", f"pre_osdi {library}", "set wr_singlescale", "set wr_vecnames"]
    for side, stop, steps in SIDES:
        step = (stop - TRIM_TEMPERATURE) / steps
        lines += [f"dc temp {TRIM_TEMPERATURE} {stop + step * 1e-6:.12g} {step:.12g}", f"wrdata {name}_{side}.dat {' '.join(vectors)}"]
    run(folder, name, "\n".join([*lines, ".endc", ".end"]) + "\n")

    highest, lowest = np.full(count, -np.inf), np.full(count, np.inf)
    for side, _, steps in SIDES:
        path = Path(folder) / f"{name}_{side}.dat"
        table = read_table(path)
        if len(table) != steps + 1:
            raise BenchError(f"{path}: {len(table)} points, expected {steps + 1}")
        for index in range(count):
            for load in LOADS:
                values = column(table, f"{index}_{load * 1e3:g}")
                highest[index] = max(highest[index], float(np.max(values)))
                lowest[index] = min(lowest[index], float(np.min(values)))
    return highest, lowest


def trimmed_samples(folder, library, parameters, samples):
    """Trim every sample as production does, then sweep it, and return its code, highest and lowest VOUT."""
    count = len(next(iter(samples.values())))
    untrimmed = trim_points(folder, library, parameters, samples, [np.full(count, DEFAULT_CODE)], "untrimmed")[0]
    candidates = np.array([nearest_code(value) for value in untrimmed])

    # candidate and its neighbours in the production deck's order, the first nearest 1.200 V kept
    trials = [np.clip(candidates + offset, 0, 31) for offset in (0, -1, 1)]
    misses = np.abs(trim_points(folder, library, parameters, samples, trials, "trials") - VOUT_NOMINAL)
    chosen = np.array([trials[int(np.argmin(misses[:, index]))][index] for index in range(count)])

    highest, lowest = sweep_points(folder, library, parameters, samples, chosen, "swept")
    return chosen, highest, lowest


def code_table(folder, library, parameters):
    """VOUT at every code against temperature, with nominal devices, at no load."""
    run(folder, "codes", model_deck(library, parameters, loads=(0,)))
    points = read_model(folder, loads=(0,))
    temperatures = points[(0, 0)]["tempc"]
    rows = [" ".join(["code", *(f"{temperature:g}C" for temperature in temperatures)])]
    for code in CODES:
        rows.append(" ".join([str(code), *(f"{value:.5f}" for value in points[(code, 0)]["vout"])]))
    return "\n".join(rows)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m cutrail.model_yield PARAMETERS.json FOLDER", file=sys.stderr)
        return 2
    from cutrail.budget import error_amplifier_terms, mismatch_sigmas

    try:
        parameters_path, folder = Path(arguments[0]), Path(arguments[1])
        if not parameters_path.is_file():
            raise BenchError(f"{parameters_path}: missing")
        parameters = json.loads(parameters_path.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        library = compile_model(Path.cwd(), folder)

        print("VOUT in V at each code and temperature, 3.3 V, no load")
        print(code_table(folder, library, parameters))

        terms = {load: error_amplifier_terms(load) for load in (0.0, 5e-3)}
        shared = [(terms[0.0][name], terms[5e-3][name]) for name in terms[0.0]]
        samples = draw_samples(mismatch_sigmas(), SAMPLES, shared=shared)
        codes, highest, lowest = [], [], []
        for start in range(0, SAMPLES, CHUNK):
            chunk = {name: values[start:start + CHUNK] for name, values in samples.items()}
            chunk_folder = folder / f"samples_{start}"
            chunk_folder.mkdir(exist_ok=True)
            found = trimmed_samples(chunk_folder, library, parameters, chunk)
            for collected, values in zip((codes, highest, lowest), found):
                collected.extend(values)
        figures = statistics(highest, lowest)
    except BenchError as error:
        print(f"cutrail.model_yield: {error}", file=sys.stderr)
        return 1
    print(f"\n{SAMPLES} samples, seed {SEED}, each trimmed at 27 C and 3.3 V, swept -40 to 125 C at 0 and 5 mA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    worst = figures["worst_sample"]
    print(f"worst sample code = {codes[worst]}, highest {highest[worst]:.5f} V, lowest {lowest[worst]:.5f} V")
    print(f"samples at code 0 or 31 = {sum(code in (min(CODES), max(CODES)) for code in codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
