"""Figures read from the kit's model files and from the cells' instance lines.

The error budget and the trim step table take every device size from cells/ and every
mismatch, resistor and bipolar figure from the kit's ngspice library, so that a change in
either reaches the budget without a second copy to edit.
"""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
EXPRESSION = re.compile(r"^[0-9eE.+\-*/() ]+$")


def value(word):
    """A SPICE number with its scale suffix, such as 29.71u."""
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"'{word}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def instances(cell, root=ROOT):
    """Instance lines of one cell as name -> (nets, model, parameters), names in upper case."""
    path = Path(root) / "cells" / f"{cell}.spice"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        text = line.split(";")[0].strip()
        if not text or text[0] in "*.+" or text[0].upper() not in "XRC":
            continue
        words = text.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, setting = word.partition("=")
                parameters[key.lower()] = setting
        found[words[0].upper()] = (tuple(net.upper() for net in positional[:-1]), positional[-1], parameters)
    if not found:
        raise ValueError(f"{path}: no instances")
    return found


def instance(cell, name, model=None, root=ROOT):
    """One instance of a cell, checked against the model it must use."""
    found = instances(cell, root)
    if name.upper() not in found:
        raise ValueError(f"{cell}: no instance {name}")
    nets, used, parameters = found[name.upper()]
    if model and used != model:
        raise ValueError(f"{cell}: {name} is a {used}, not a {model}")
    return nets, parameters


def size(cell, name, model=None, root=ROOT):
    """Width, length and bends or fingers of one instance, in metres and counts."""
    _, parameters = instance(cell, name, model, root)
    try:
        return {"w": value(parameters["w"]), "l": value(parameters["l"]), "b": int(parameters.get("b", 0)),
                "ng": int(parameters.get("ng", 1))}
    except KeyError as missing:
        raise ValueError(f"{cell}: {name} has no {missing.args[0]}") from None


def card(path, names, block=None, variables=None):
    """Numeric model parameters from a library file, as name -> value.

    A block limits the search to the lines between '.subckt BLOCK' or '.lib BLOCK' and
    its end. Expressions in quotes are evaluated with the variables given, so that a card
    written for Nx or a corner multiplier reads at Nx = 1 and the typical corner.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if block:
        start = next((index for index, line in enumerate(lines)
                      if re.match(rf"^\.(subckt|lib)\s+{re.escape(block)}\b", line.strip(), re.I)), None)
        if start is None:
            raise ValueError(f"{path}: no block {block}")
        stop = next((index for index in range(start + 1, len(lines))
                     if re.match(r"^\.(ends|endl)\b", lines[index].strip(), re.I)), len(lines))
        lines = lines[start:stop]
    found = {}
    wanted = {name.lower() for name in names}
    for line in lines:
        for key, setting in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line.split(";")[0]):
            if key.lower() in wanted and key.lower() not in found:
                found[key.lower()] = evaluate(setting.strip("'"), variables or {}, path)
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"{path}: no {' '.join(sorted(missing))}")
    return found


def evaluate(text, variables, path):
    for name, setting in sorted(variables.items(), key=lambda item: -len(item[0])):
        text = re.sub(rf"\b{name}\b", repr(setting), text)
    if not EXPRESSION.match(text):
        raise ValueError(f"{path}: cannot evaluate '{text}'")
    try:
        return float(eval(text, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ValueError(f"{path}: cannot evaluate '{text}': {error}") from None


def mos_mismatch(kind, models=MODELS):
    """One device's sigma of Vth (V um) and of the current factor (um), and of W and L (m)."""
    names = [f"sg13g2_hv_{kind}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
    figures = card(Path(models) / "sg13g2_moshv_mismatch.lib", names)
    vth, factor, width, length = (figures[name] for name in names)
    return {"vth": vth, "factor": factor, "w": width, "l": length}


def npn_area_sigma(models=MODELS):
    """The relative area sigma that the kit draws for every npn13G2 instance."""
    text = (Path(models) / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not match:
        raise ValueError("sg13g2_hbt_mod_mismatch.lib: no agauss area draw for npn13G2")
    return float(match.group(1))


def npn_card(models=MODELS, corner="hbt_typ"):
    """The npn13G2 VBIC parameters at Nx = 1 for one corner of cornerHBT.lib."""
    multipliers = card(Path(models) / "cornerHBT.lib", ("vbic_is", "vbic_ibei", "vbic_re", "vbic_rbx"), corner)
    variables = {"Nx": 1.0, **{name: setting for name, setting in multipliers.items()}}
    names = ("is", "nf", "ibei", "nei", "iben", "nen", "re", "rbx", "rbi", "ea", "eaie", "eane", "xis", "xii",
             "xin", "tnf", "xre", "xrb", "tnom")
    return card(Path(models) / "sg13g2_hbt_mod.lib", names, "npn13G2", variables)


def rppd_card(models=MODELS, corner="res_typ"):
    """The rppd length law, sheet resistance, temperature law and mismatch figures."""
    law = card(Path(models) / "resistors_mod.lib", ("kappa", "ps", "rzspec", "xw", "tc1", "tc2", "tc1rc"), "rppd",
               {"w": 1.0})
    sheet = card(Path(models) / "cornerRES.lib", ("rsh_rppd",), corner)
    mismatch = card(Path(models) / "resistors_mod_mismatch.lib", ("smm_rsh", "smm_w", "smm_l"), "rppd")
    text = (Path(models) / "resistors_mod.lib").read_text(errors="replace")
    offset = re.search(r"\.subckt\s+rppd\b.*?weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", text, re.S | re.I)
    if not offset:
        raise ValueError("resistors_mod.lib: no width offset for rppd")
    return {**law, "rsh": sheet["rsh_rppd"], **mismatch, "width_offset": float(offset.group(1))}


class Rppd:
    """The kit's rppd law: a serpentine's resistance and its local mismatch."""

    def __init__(self, figures=None):
        self.figures = figures or rppd_card()

    def geometry(self, w, l, b):
        """Drawn width and effective length, in um, as the model passes them to r3_cmc."""
        f = self.figures
        width = (w + f["width_offset"]) * 1e6
        length = ((b + 1) * l + (2 / f["kappa"] * (w + f["width_offset"]) + f["ps"]) * b) * 1e6
        return width, length

    def parts(self, w, l, b, temperature=27.0):
        """Body and end resistance at a temperature, in Ohm."""
        f = self.figures
        width, length = self.geometry(w, l, b)
        rise = temperature - 27.0
        body = f["rsh"] * length / (width + f["xw"]) * (1 + rise * (f["tc1"] + rise * f["tc2"]))
        ends = 2 * f["rzspec"] / w * (1 + rise * f["tc1rc"])
        return body, ends

    def resistance(self, w, l, b, temperature=27.0):
        return sum(self.parts(w, l, b, temperature))

    def sigma(self, w, l, b):
        """Relative one-sigma mismatch of one instance, from the sheet, width and length terms."""
        f = self.figures
        width, length = self.geometry(w, l, b)
        sheet = f["smm_rsh"] / 100 / math.sqrt(length * width)
        narrow = f["smm_w"] / math.sqrt(length) / (width + f["xw"])
        short = f["smm_l"] / math.sqrt(width) / length
        body, ends = self.parts(w, l, b)
        return math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2) * body / (body + ends)
