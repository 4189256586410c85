"""Error budget of VOUT, and the trim step table, from the kit's cards and the cells' sizes.

A DC model of the bandgap core with the kit's VBIC temperature law and rppd law gives VOUT
against temperature, trim code and each mismatch contributor. Each contributor's sigma comes
from the kit's mismatch cards and the device sizes in cells/. The one-temperature trim is
applied to the model exactly as production applies it to silicon, so each row shows what is
left of its error at -40, 27 and 125 C. `python3 -m cutrail.budget` prints the table.
"""

import math
import sys

import numpy as np

from cutrail import kit
from cutrail.trim_table import CODES, DEFAULT_CODE

TRIM_TEMPERATURE = 27.0
TEMPERATURES = (-40.0, 27.0, 125.0)
DIVIDER_GAIN = 2.0
KELVIN = 273.15
BOLTZMANN_OVER_CHARGE = 1.380662e-23 / 1.602189e-19

# Operating points of the schematic regulator at tt, 3.3 V and code 16 (ngspice op with
# @n[gm] and @n[ids] of each device), as transconductance and drain current in S and A.
# The switch is XMT4 with its gate at VDD, read as Vds over Ids.
SWITCH_ON_RESISTANCE = {-40.0: 103.1, 27.0: 133.7, 125.0: 187.2}
SWITCH_SIZE = {"w": 14e-6, "l": 0.6e-6, "ng": 2}
CORE_MIRRORS = {
    "XMP1": {-40.0: (30.44e-6, 3.119e-6), 27.0: (30.23e-6, 4.023e-6), 125.0: (29.06e-6, 5.321e-6)},
    "XMP6": {-40.0: (80.10e-6, 8.640e-6), 27.0: (64.24e-6, 7.641e-6), 125.0: (45.86e-6, 6.099e-6)},
}
BGR_AMP = {"XMI1": (8.492e-6, 1.645e-6), "XML1": (8.992e-6, 1.645e-6)}
ERROR_AMPLIFIER = {
    0.0: {"XMIP": (34.79e-6, 1.441e-6), "XMSP": (14.88e-6, 2.639e-6), "XMSAP": (29.16e-6, 1.380e-6),
          "XMMP": (52.98e-6, 2.579e-6)},
    5e-3: {"XMIP": (313.5e-6, 20.45e-6), "XMSP": (14.73e-6, 2.626e-6), "XMSAP": (388.1e-6, 65.60e-6),
           "XMMP": (408.7e-6, 47.79e-6)},
}


def kelvin(temperature):
    return temperature + KELVIN


def interpolate(table, temperature):
    """A quantity known at -40, 27 and 125 C, on the parabola through the three points."""
    points = sorted(table)
    return float(np.polyval(np.polyfit(points, [table[point] for point in points], 2), temperature))


class Npn:
    """One diode-connected npn13G2 unit on the kit's VBIC card and temperature law."""

    def __init__(self, figures=None, area=1.0):
        self.card = figures or kit.npn_card()
        self.area = area

    def _law(self, saturation, exponent, energy, emission, ratio, thermal):
        return saturation * self.area * (ratio ** exponent * math.exp(-energy * (1 - ratio) / thermal)) ** (1 / emission)

    def vbe(self, current, temperature):
        """Base-emitter voltage at a total current into the joined collector and base."""
        c = self.card
        absolute = kelvin(temperature)
        ratio = absolute / kelvin(c["tnom"])
        thermal = BOLTZMANN_OVER_CHARGE * absolute
        emission = c["nf"] * (1 + c["tnf"] * (absolute - kelvin(c["tnom"])))
        saturation = self._law(c["is"], c["xis"], c["ea"], c["nf"], ratio, thermal)
        ideal = self._law(c["ibei"], c["xii"], c["eaie"], c["nei"], ratio, thermal)
        leak = self._law(c["iben"], c["xin"], c["eane"], c["nen"], ratio, thermal)

        # the base current is a small part, so a few passes settle the split
        collector, base = current, 0.0
        for _ in range(10):
            inner = emission * thermal * math.log(collector / saturation + 1)
            base = ideal * math.expm1(inner / (c["nei"] * thermal)) + leak * math.expm1(inner / (c["nen"] * thermal))
            if abs(current - base - collector) < 1e-9 * current:
                break
            collector = current - base
        emitter_resistance = c["re"] / self.area * ratio ** c["xre"]
        base_resistance = (c["rbx"] + c["rbi"]) / self.area * ratio ** c["xrb"]
        return inner + current * emitter_resistance + base * base_resistance


class Core:
    """bgr_core as a DC model, read from cells/bgr_core.spice.

    Errors are passed by their mismatch_sigmas() names, each as a value at 27 C, or as a
    function of temperature where its shape matters.
    """

    def __init__(self, root=kit.ROOT, rppd=None, npn=None):
        self.root = root
        self.rppd = rppd or kit.Rppd()
        self.npn_card = npn or kit.npn_card()
        self.devices = kit.instances("bgr_core", root)
        self.units = self._stack_units()
        self.resistors = {name: kit.size("bgr_core", name, "rppd", root) for name in ("XR2", "XR3")}
        self.network, self.switches = self._trim_network()
        self.geometry = {name: kit.size("bgr_core", name, "rppd", root) for name in self.network if name not in self.switches}

    def _stack_units(self):
        """Unit npn13G2 instances per level: stack A's top and foot, stack B's top and foot."""
        levels = {"A": ("A", "AM"), "B": ("B", "BM")}
        counts = {}
        for stack, (top, middle) in levels.items():
            upper = [name for name, (nets, model, _) in self.devices.items() if model == "npn13G2" and nets[:2] == (top, top)]
            lower = [name for name, (nets, model, _) in self.devices.items()
                     if model == "npn13G2" and nets[:2] == (middle, middle)]
            counts[stack] = (len(upper), len(lower))
        if not all(all(count) for count in counts.values()):
            raise ValueError(f"bgr_core: npn13G2 stacks not found, levels {counts}")
        if counts["A"][0] != counts["A"][1] or counts["B"][0] != counts["B"][1]:
            raise ValueError(f"bgr_core: unequal levels {counts}")
        return {"A": counts["A"][0], "B": counts["B"][0]}

    def _trim_network(self):
        """R1's resistors and switches between PTAT and VSS, and which trim bit drives each switch."""
        network, switches, reached, frontier = {}, {}, {"PTAT"}, ["PTAT"]
        while frontier:
            node = frontier.pop()
            for name, (nets, model, _) in self.devices.items():
                if model == "rppd":
                    ends = nets[:2]
                elif model == "sg13_hv_nmos" and nets[1].startswith("DRIVE"):
                    ends = (nets[0], nets[2])
                else:
                    continue
                if node not in ends or name in network:
                    continue
                network[name] = ends
                if model == "sg13_hv_nmos":
                    switches[name] = int(nets[1][len("DRIVE"):])
                for other in ends:
                    if other not in reached and other != "VSS":
                        reached.add(other)
                        frontier.append(other)
        if not switches or len(set(switches.values())) != 5:
            raise ValueError(f"bgr_core: R1 network has switches for bits {sorted(switches.values())}, expected 0 to 4")
        for name in switches:
            geometry = kit.size("bgr_core", name, "sg13_hv_nmos", self.root)
            if any(not math.isclose(geometry[key], SWITCH_SIZE[key], rel_tol=1e-6) for key in SWITCH_SIZE):
                raise ValueError(f"bgr_core: {name} is not the size whose on-resistance the budget holds")
        return network, switches

    def branch_conductance(self, name, code, temperature, errors):
        """One element of R1's network, or None for a switch that the code leaves open."""
        if name in self.switches:
            if not code >> self.switches[name] & 1:
                return None
            return 1 / interpolate(SWITCH_ON_RESISTANCE, temperature)
        geometry = self.geometry[name]
        resistance = self.rppd.resistance(geometry["w"], geometry["l"], geometry["b"], temperature)
        return 1 / (resistance * (1 + errors.get(name, 0.0)))

    def r1_conductance(self, code, temperature=TRIM_TEMPERATURE, resistor_errors=None):
        """Conductance from PTAT to VSS at a code, by nodal analysis of the network."""
        errors = resistor_errors or {}
        elements = [(ends, self.branch_conductance(name, code, temperature, errors)) for name, ends in self.network.items()]
        elements = [(ends, conductance) for ends, conductance in elements if conductance is not None]
        nodes = sorted({node for ends, _ in elements for node in ends} - {"PTAT", "VSS"})
        index = {node: position for position, node in enumerate(nodes)}

        # inner nodes with PTAT at 1 V
        matrix = np.zeros((len(nodes), len(nodes)))
        drive = np.zeros(len(nodes))
        for (first, second), conductance in elements:
            for node, other in ((first, second), (second, first)):
                if node not in index:
                    continue
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
                elif other == "PTAT":
                    drive[index[node]] += conductance
        voltages = np.linalg.solve(matrix, drive) if nodes else np.zeros(0)

        # current out of PTAT
        current = 0.0
        for (first, second), conductance in elements:
            if "PTAT" in (first, second):
                other = second if first == "PTAT" else first
                current += conductance * (1 - (voltages[index[other]] if other in index else 0.0))
        return current

    def resistance(self, name, temperature):
        geometry = self.resistors[name]
        return self.rppd.resistance(geometry["w"], geometry["l"], geometry["b"], temperature)

    def vout(self, temperature, code=DEFAULT_CODE, conductance_scale=1.0, r2_over_r1=None, **errors):
        """VOUT of the regulator with this core, an ideal error amplifier and a gain-of-two divider."""
        def error(name):
            setting = errors.get(name, 0.0)
            return setting(temperature) if callable(setting) else setting

        conductance = self.r1_conductance(code, temperature) * conductance_scale / (1 + error("r1_error"))
        r2 = self.resistance("XR2", temperature) * (1 + error("r2_error"))
        if r2_over_r1 is not None:
            r2 = r2_over_r1 / self.r1_conductance(DEFAULT_CODE, TRIM_TEMPERATURE) * r2 / self.resistance("XR2", TRIM_TEMPERATURE)
        r3 = self.resistance("XR3", temperature) * (1 + error("r3_error"))
        # An area error is summed over both levels, so each level takes half of it.
        stack_a = Npn(self.npn_card, 1 + error("area_a") / 2)
        stack_b = Npn(self.npn_card, 1 + error("area_error") / 2 + error("area_a") / 2)

        # The PTAT loop holds A and B equal. M1 feeds stack A and M2 feeds stack B with R1.
        def imbalance(current):
            into_b = current / (1 + error("ptat_mirror_error"))
            top_a = 2 * stack_a.vbe(current / self.units["A"], temperature)
            top_b = 2 * stack_b.vbe(into_b / self.units["B"], temperature) + into_b / conductance
            return top_a - top_b - error("ptat_offset")

        low, high = 1e-8, 1e-3
        if not imbalance(low) > 0 > imbalance(high):
            raise ValueError(f"no PTAT current between {low:g} and {high:g} A balances the core at {temperature:g} C")
        for _ in range(64):
            middle = math.sqrt(low * high)
            if imbalance(middle) > 0:
                low = middle
            else:
                high = middle
        ptat = middle / (1 + error("ptat_mirror_error"))

        # the CTAT loop copies node A onto R2, and M3 and M7 copy both currents into R3
        ctat = (2 * stack_a.vbe(middle / self.units["A"], temperature) + error("ctat_offset")) / r2
        vref = r3 * (ptat * (1 + error("ptat_copy_error")) + ctat * (1 + error("ctat_copy_error")))
        return DIVIDER_GAIN * (1 + error("divider_error")) * (vref + error("ea_offset"))

    def trim(self, **errors):
        """The continuous change of R1's conductance that brings VOUT back to nominal at 27 C."""
        target = self.vout(TRIM_TEMPERATURE)
        scale = 1.0
        for _ in range(20):
            here = self.vout(TRIM_TEMPERATURE, conductance_scale=scale, **errors)
            if abs(here - target) < 1e-9:
                return scale
            slope = (self.vout(TRIM_TEMPERATURE, conductance_scale=scale * 1.001, **errors) - here) / (scale * 0.001)
            scale -= (here - target) / slope
        raise ValueError(f"the trim of R1 did not bring VOUT back to {target:.6f} V")

    def residual(self, temperature, trimmed_with=None, **errors):
        """VOUT's error at a temperature after the one-temperature trim, against nominal.

        trimmed_with holds the errors present at the trim where they differ from those at the
        measurement, as for the error amplifier's offset, which is trimmed at no load.
        """
        scale = self.trim(**(errors if trimmed_with is None else trimmed_with))
        return self.vout(temperature, conductance_scale=scale, **errors) - self.vout(temperature)


def step_ratios(core=None):
    """VOUT at each code over VOUT at code 16, at 27 C."""
    core = core or Core()
    default = core.vout(TRIM_TEMPERATURE, DEFAULT_CODE)
    return tuple(core.vout(TRIM_TEMPERATURE, code) / default for code in CODES)


def step_sigmas(core=None):
    """One sigma of each code step from the mismatch of R1's rppd, relative to the nominal step."""
    core = core or Core()

    def steps(errors):
        return np.diff([core.r1_conductance(code, resistor_errors=errors) for code in CODES])

    nominal = steps({})
    variance = np.zeros_like(nominal)
    for name, geometry in core.geometry.items():
        sigma = core.rppd.sigma(geometry["w"], geometry["l"], geometry["b"])
        variance += (steps({name: sigma}) - nominal) ** 2
    return tuple(np.sqrt(variance) / nominal)


def box_drift(temperatures, values):
    """Drift by the box method, in ppm/C of the value at 27 C."""
    values = np.asarray(values, dtype=float)
    middle = float(np.interp(TRIM_TEMPERATURE, temperatures, values))
    return (values.max() - values.min()) / middle / (max(temperatures) - min(temperatures)) * 1e6


def zero_drift_ratio(core=None, temperatures=np.linspace(-40, 125, 12)):
    """R2/R1 at code 16 that gives the least box drift of VOUT over -40 to 125 C."""
    core = core or Core()

    def drift(ratio):
        return box_drift(temperatures, [core.vout(temperature, r2_over_r1=ratio) for temperature in temperatures])

    # golden-section search, the drift has one minimum between these ratios
    low, high = 4.0, 12.0
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if drift(left) < drift(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def pair_sigmas(cell, name, kind, root=kit.ROOT, models=kit.MODELS):
    """Sigma of the difference between two matched devices: Vth in V and current factor, relative."""
    figures = kit.mos_mismatch(kind, models)
    geometry = kit.size(cell, name, f"sg13_hv_{kind}", root)
    area = geometry["w"] * geometry["l"] * 1e12
    factor = math.sqrt((figures["factor"] / math.sqrt(area)) ** 2 + (figures["w"] / geometry["w"]) ** 2
                       + (figures["l"] / geometry["l"]) ** 2)
    return math.sqrt(2) * figures["vth"] / math.sqrt(area), math.sqrt(2) * factor


def offset_terms(cell, pairs, operating_point, input_device, root=kit.ROOT, models=kit.MODELS):
    """Input-referred offset of each pair's Vth and current-factor difference, in V, by device name.

    A pair's Vth difference reaches the input scaled by its gm over the input pair's gm, and its
    current-factor difference as its drain current over the input pair's gm.
    """
    input_gm = operating_point[input_device][0]
    terms = {}
    for name, kind in pairs.items():
        vth, factor = pair_sigmas(cell, name, kind, root, models)
        gm, current = operating_point[name]
        terms[f"{name} Vth"] = vth * gm / input_gm
        terms[f"{name} factor"] = factor * current / input_gm
    return terms


def amplifier_offset_terms(root=kit.ROOT, models=kit.MODELS):
    return offset_terms("bgr_amp", {"XMI1": "nmos", "XML1": "pmos"}, BGR_AMP, "XMI1", root, models)


def error_amplifier_terms(load, root=kit.ROOT, models=kit.MODELS):
    pairs = {"XMIP": "pmos", "XMSP": "nmos", "XMSAP": "nmos", "XMMP": "pmos"}
    return offset_terms("ldo_ea", pairs, ERROR_AMPLIFIER[load], "XMIP", root, models)


def rss(values):
    values = list(values)
    if not values:
        raise ValueError("no values to sum")
    return math.sqrt(sum(float(value) ** 2 for value in values))


def mirror_parts(name, master, root=kit.ROOT, models=kit.MODELS, degeneration=None):
    """A copy's current error against its master as parts, each a function of temperature at one sigma.

    The Vth part follows the master's gm/Id over temperature, and with degeneration its
    resistor's mismatch is a part of its own. The current-factor part is a constant ratio.
    """
    vth, factor = pair_sigmas("bgr_core", name, "pmos", root, models)
    point = CORE_MIRRORS[master]
    if degeneration is None:
        return [lambda temperature: vth * interpolate({t: gm / current for t, (gm, current) in point.items()}, temperature),
                lambda temperature: factor]

    rppd = kit.Rppd(kit.rppd_card(models))
    geometry = kit.size("bgr_core", degeneration, "rppd", root)
    resistor = math.sqrt(2) * rppd.sigma(geometry["w"], geometry["l"], geometry["b"])

    def loop(temperature):
        gm = interpolate({t: gm for t, (gm, _) in point.items()}, temperature)
        return gm * rppd.resistance(geometry["w"], geometry["l"], geometry["b"], temperature)

    def density(temperature):
        return interpolate({t: gm / current for t, (gm, current) in point.items()}, temperature)

    return [lambda temperature: vth * density(temperature) / (1 + loop(temperature)),
            lambda temperature: resistor * loop(temperature) / (1 + loop(temperature)),
            lambda temperature: factor / (1 + loop(temperature))]


def r1_sigma(core):
    """Relative sigma of R1's conductance at code 16 from each rppd of its network."""
    nominal = core.r1_conductance(DEFAULT_CODE)
    terms = []
    for name, geometry in core.geometry.items():
        sigma = core.rppd.sigma(geometry["w"], geometry["l"], geometry["b"])
        terms.append(core.r1_conductance(DEFAULT_CODE, resistor_errors={name: sigma}) / nominal - 1)
    return rss(terms)


def divider_sigma(root=kit.ROOT, models=kit.MODELS):
    """Relative sigma of the divider's gain from its four rppd units, XRD1 and XRD2 above VFB."""
    rppd = kit.Rppd(kit.rppd_card(models))
    units = {name: kit.size("ldo_pass", name, "rppd", root) for name in ("XRD1", "XRD2", "XRD3", "XRD4")}
    values = {name: rppd.resistance(g["w"], g["l"], g["b"]) for name, g in units.items()}
    top, bottom = values["XRD1"] + values["XRD2"], values["XRD3"] + values["XRD4"]
    gain = 1 + top / bottom
    terms = []
    for name, g in units.items():
        share = rppd.sigma(g["w"], g["l"], g["b"]) * values[name]
        upper, lower = (top + share, bottom) if name in ("XRD1", "XRD2") else (top, bottom + share)
        terms.append((1 + upper / lower) / gain - 1)
    return rss(terms)


def stack_sigmas(core, models=kit.MODELS):
    """Sigma of stack A's and stack B's area, each summed over its two levels."""
    unit = kit.npn_area_sigma(models)
    return {stack: math.sqrt(2) * unit / math.sqrt(count) for stack, count in core.units.items()}


def mismatch_sigmas(root=kit.ROOT, models=kit.MODELS):
    """One-sigma value of each contributor, in the units that the behavioural model takes."""
    core = Core(root, kit.Rppd(kit.rppd_card(models)), kit.npn_card(models))
    stacks = stack_sigmas(core, models)
    rppd = core.rppd
    mirrors = {key: rss(part(TRIM_TEMPERATURE) for part in parts) for key, parts in (
        ("ptat_mirror_error", mirror_parts("XMP2", "XMP1", root, models)),
        ("ptat_copy_error", mirror_parts("XMP3", "XMP1", root, models)),
        ("ctat_copy_error", mirror_parts("XMP7", "XMP6", root, models, "XRD7")))}
    amplifier = rss(amplifier_offset_terms(root, models).values())
    return {
        "area_error": rss(stacks.values()),
        "ptat_offset": amplifier,
        "ctat_offset": amplifier,
        **mirrors,
        "r1_error": r1_sigma(core),
        "r2_error": rppd.sigma(**{k: core.resistors["XR2"][k] for k in ("w", "l", "b")}),
        "r3_error": rppd.sigma(**{k: core.resistors["XR3"][k] for k in ("w", "l", "b")}),
        "ea_offset_0ma": rss(error_amplifier_terms(0.0, root, models).values()),
        "ea_offset_5ma": rss(error_amplifier_terms(5e-3, root, models).values()),
        "divider_error": divider_sigma(root, models),
    }


class Row:
    """One contributor: its sigma in its own unit and its independent parts as model errors.

    Each part is a dict of Core.vout errors at one sigma of one random variable, with an
    optional 'trimmed_with' dict for the errors present at the trim.
    """

    def __init__(self, name, key, sigma, unit, parts, sensitivity_key=None):
        self.name, self.key, self.sigma, self.unit, self.parts = name, key, sigma, unit, parts
        self.sensitivity_key = sensitivity_key or key

    def sensitivity(self, core):
        """dVOUT over the row's own quantity at 27 C, V per its unit."""
        step = self.sigma * 1e-3
        up = core.vout(TRIM_TEMPERATURE, **{self.sensitivity_key: step})
        down = core.vout(TRIM_TEMPERATURE, **{self.sensitivity_key: -step})
        return (up - down) / (2 * step)

    def untrimmed(self, core):
        nominal = core.vout(TRIM_TEMPERATURE)
        errors = [core.vout(TRIM_TEMPERATURE, **{k: v for k, v in part.items() if k != "trimmed_with"}) - nominal
                  for part in self.parts]
        return rss(errors)

    def _residuals(self, core, temperature):
        for part in self.parts:
            present = {k: v for k, v in part.items() if k != "trimmed_with"}
            yield core.residual(temperature, trimmed_with=part.get("trimmed_with"), **present)

    def trimmed(self, core, temperature):
        return rss(self._residuals(core, temperature))

    def span(self, core):
        """Sigma of the trimmed error's change from -40 to 125 C, which sets a sample's drift."""
        cold, hot = min(TEMPERATURES), max(TEMPERATURES)
        return rss(h - c for h, c in zip(self._residuals(core, hot), self._residuals(core, cold)))


def constant(value):
    return lambda temperature: value


def rows(core=None, root=kit.ROOT, models=kit.MODELS):
    """The budget's contributors in the order of the table."""
    core = core or Core(root, kit.Rppd(kit.rppd_card(models)), kit.npn_card(models))
    sigmas = mismatch_sigmas(root, models)
    stacks = stack_sigmas(core, models)
    amplifier = amplifier_offset_terms(root, models)
    load_terms = {load: error_amplifier_terms(load, root, models) for load in ERROR_AMPLIFIER}

    def mirror(key, parts):
        return [{key: part} for part in parts]

    return [
        Row("npn area, stack B over stack A", "area_error", sigmas["area_error"], "",
            [{"area_error": stacks["B"]}, {"area_error": -stacks["A"], "area_a": stacks["A"]}]),
        Row("PTAT amplifier offset", "ptat_offset", sigmas["ptat_offset"], "V",
            [{"ptat_offset": value} for value in amplifier.values()]),
        Row("CTAT amplifier offset", "ctat_offset", sigmas["ctat_offset"], "V",
            [{"ctat_offset": value} for value in amplifier.values()]),
        Row("PTAT mirror M1:M2", "ptat_mirror_error", sigmas["ptat_mirror_error"], "",
            mirror("ptat_mirror_error", mirror_parts("XMP2", "XMP1", root, models))),
        Row("PTAT copy M3:M2", "ptat_copy_error", sigmas["ptat_copy_error"], "",
            mirror("ptat_copy_error", mirror_parts("XMP3", "XMP1", root, models))),
        Row("CTAT copy M7:M6", "ctat_copy_error", sigmas["ctat_copy_error"], "",
            mirror("ctat_copy_error", mirror_parts("XMP7", "XMP6", root, models, "XRD7"))),
        Row("R1 at code 16", "r1_error", sigmas["r1_error"], "", [{"r1_error": sigmas["r1_error"]}]),
        Row("R2", "r2_error", sigmas["r2_error"], "", [{"r2_error": sigmas["r2_error"]}]),
        Row("R3", "r3_error", sigmas["r3_error"], "", [{"r3_error": sigmas["r3_error"]}]),
        Row("error amplifier offset, no load", "ea_offset_0ma", sigmas["ea_offset_0ma"], "V",
            [{"ea_offset": value} for value in load_terms[0.0].values()], "ea_offset"),
        Row("error amplifier offset, 5 mA", "ea_offset_5ma", sigmas["ea_offset_5ma"], "V",
            [{"ea_offset": load_terms[5e-3][name], "trimmed_with": {"ea_offset": load_terms[0.0][name]}}
             for name in load_terms[0.0]], "ea_offset"),
        Row("divider", "divider_error", sigmas["divider_error"], "", [{"divider_error": sigmas["divider_error"]}]),
    ]


def quantisation(core, ratios):
    """VOUT's error from the code's half-step rounding, as a sigma at each temperature.

    The rounding is uniform over one mean step, and it is an error of R1's conductance, so
    its shape over temperature is the trim's own.
    """
    nominal = core.vout(TRIM_TEMPERATURE)
    step = (ratios[-1] - ratios[0]) / (len(ratios) - 1)
    sigma = step / math.sqrt(12)
    scale = 1 + sigma / (core.vout(TRIM_TEMPERATURE, conductance_scale=1.001) / nominal - 1) * 0.001
    return {temperature: abs(core.vout(temperature, conductance_scale=scale) - core.vout(temperature))
            for temperature in TEMPERATURES}


def budget(root=kit.ROOT, models=kit.MODELS):
    """Each row's figures, and the totals with no load and at 5 mA."""
    core = Core(root, kit.Rppd(kit.rppd_card(models)), kit.npn_card(models))
    nominal = core.vout(TRIM_TEMPERATURE)
    table = []
    for row in rows(core, root, models):
        table.append({"name": row.name, "key": row.key, "sigma": row.sigma, "unit": row.unit,
                      "sensitivity": row.sensitivity(core), "untrimmed": row.untrimmed(core),
                      "trimmed": {temperature: row.trimmed(core, temperature) for temperature in TEMPERATURES},
                      "span": row.span(core)})
    rounding = quantisation(core, step_ratios(core))
    table.append({"name": "trim quantisation", "key": None, "sigma": None, "unit": "", "sensitivity": None,
                  "untrimmed": 0.0, "trimmed": rounding, "span": rounding[max(TEMPERATURES)] - rounding[min(TEMPERATURES)]})

    totals = {}
    for load, left_out in (("no load", "ea_offset_5ma"), ("5 mA", "ea_offset_0ma")):
        kept = [entry for entry in table if entry["key"] != left_out]
        totals[load] = {"untrimmed": rss(entry["untrimmed"] for entry in kept),
                        "trimmed": {temperature: rss(entry["trimmed"][temperature] for entry in kept)
                                    for temperature in TEMPERATURES},
                        "span": rss(entry["span"] for entry in kept)}
    return {"nominal": nominal, "rows": table, "totals": totals}


def format_sigma(value, unit):
    if unit == "V":
        return f"{value * 1e3:.3g} mV"
    return f"{value * 100:.3g} %"


def format_table(result):
    nominal = result["nominal"]
    header = ("Contributor", "Sigma", "dVOUT/dx", "Untrimmed", "-40 C", "27 C", "125 C", "125 less -40 C")
    lines = []
    for entry in result["rows"]:
        sigma = format_sigma(entry["sigma"], entry["unit"]) if entry["sigma"] is not None else "half step"
        sensitivity = f"{entry['sensitivity']:.4g} V/{entry['unit'] or '1'}" if entry["sensitivity"] is not None else ""
        trimmed = [f"{entry['trimmed'][t] / nominal * 100:.3f} %" for t in TEMPERATURES]
        lines.append((entry["name"], sigma, sensitivity, f"{entry['untrimmed'] / nominal * 100:.3f} %", *trimmed,
                      f"{entry['span'] / nominal * 100:.3f} %"))
    for load, total in result["totals"].items():
        trimmed = [f"{total['trimmed'][t] / nominal * 100:.3f} %" for t in TEMPERATURES]
        lines.append((f"total, {load}", "", "", f"{total['untrimmed'] / nominal * 100:.3f} %", *trimmed,
                      f"{total['span'] / nominal * 100:.3f} %"))
    widths = [max(len(line[column]) for line in (header, *lines)) for column in range(len(header))]
    rule = "  ".join("-" * width for width in widths)
    text = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)), rule]
    text += ["  ".join(word.ljust(width) for word, width in zip(line, widths)) for line in lines]
    return "\n".join([*text, rule])


def format_ratios(ratios):
    rows = [", ".join(f"{ratio:.6f}" for ratio in ratios[start:start + 8]) for start in range(0, len(ratios), 8)]
    return "RATIOS = (\n" + "".join(f"    {row},\n" for row in rows) + ")"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--table"]):
        print("usage: python3 -m cutrail.budget [--table]", file=sys.stderr)
        return 2
    try:
        if arguments:
            print(format_ratios(step_ratios()))
            return 0
        result = budget()
    except ValueError as error:
        print(f"cutrail.budget: {error}", file=sys.stderr)
        return 1
    print(f"VOUT {result['nominal']:.4f} V at 27 C and code 16 in the model, one sigma as a share of it")
    print(format_table(result))
    steps = step_sigmas()
    worst = int(np.argmax(steps))
    print(f"R1's mismatch moves a trim step by up to {steps[worst] * 100:.2f}% of itself at one sigma, "
          f"from code {worst} to {worst + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
