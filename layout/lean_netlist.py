"""Extracted netlist of a drawn cell without its dummies and with its parallel fingers joined.

Magic extracts every dummy and every finger of the core as a device of its own, which made the
regulator's benches three to four times slower than on the schematic. A device whose terminals all sit
on one net carries no current and is dropped. MOS fingers with the same nets and sizes become one
instance with m, which ngspice multiplies exactly and the kit's mismatch model scales with. Each
npn13G2 stays a device of its own, since the kit draws its area mismatch once an instance. Every wiring
capacitor stays. Instance options that no layout carries, such as selft, come from the schematic where
all its devices of a model agree.

    python3 layout/lean_netlist.py IN.spice SCHEMATIC.spice OUT.spice
"""

import sys

TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "npn13g2": 4, "rppd": 3}
SIMULATION_ONLY = ("selft",)
JOINED = ("sg13_hv_nmos", "sg13_hv_pmos")


def device(line):
    """(nets, model, parameters) of a device line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    model = next((word for word in words if word.lower() in TERMINALS), None)
    if model is None:
        return None
    at = words.index(model)
    return words[1:at], model, words[at + 1:]


def schematic_order(lines):
    """Models in the order the schematic first uses them."""
    order = []
    for line in lines:
        parsed = device(line.split(";")[0])
        if parsed and parsed[1].lower() not in order:
            order.append(parsed[1].lower())
    return order


def in_order(lines, order):
    """Device lines grouped by model in the given order, each group kept as it was, all in the place
    of the first device line.

    The operating point of the bgloop bench at slow converged with the devices in the schematic's
    order and fell back to a transient operating point with the same netlist in Magic's order."""
    devices = [line for line in lines if device(line)]
    if not devices:
        return lines
    rank = {model: i for i, model in enumerate(order)}
    devices.sort(key=lambda line: rank.get(device(line)[1].lower(), len(rank)))
    first = next(i for i, line in enumerate(lines) if device(line))
    rest = [line for line in lines[first:] if not device(line)]
    return lines[:first] + devices + rest


def schematic_options(lines):
    """model -> {option: value} for the simulation-only options that every instance of it shares."""
    seen = {}
    for line in lines:
        parsed = device(line.split(";")[0])
        if parsed is None:
            continue
        _, model, params = parsed
        values = dict(param.lower().split("=", 1) for param in params if "=" in param)
        options = seen.setdefault(model.lower(), [])
        options.append({name: values.get(name) for name in SIMULATION_ONLY})
    shared = {}
    for model, options in seen.items():
        for name in SIMULATION_ONLY:
            values = {option[name] for option in options}
            if len(values) == 1 and None not in values:
                shared.setdefault(model, {})[name] = values.pop()
    return shared


def lean(lines, options=None):
    options = options or {}
    out = []
    joined = {}
    dropped = 0
    for line in lines:
        parsed = device(line)
        if parsed is None:
            out.append(line)
            continue
        nets, model, params = parsed
        if len(nets) != TERMINALS[model.lower()]:
            raise SystemExit(f"unexpected terminals in: {line.strip()}")
        # a resistor's body terminal may differ, its two ends decide
        ends = nets[:2] if model.lower() == "rppd" else nets
        if len(set(ends)) == 1:
            dropped += 1
            continue
        multiplier = 1
        kept = []
        for param in params:
            if param.lower().startswith("m="):
                multiplier = int(param[2:])
            else:
                kept.append(param)
        present = {param.lower().split("=", 1)[0] for param in kept}
        kept += [f"{name}={value}" for name, value in options.get(model.lower(), {}).items()
                 if name not in present]
        key = (model, tuple(nets), tuple(kept))
        if model.lower() not in JOINED:
            out.append(" ".join([line.split()[0], *nets, model, *kept]
                                + ([f"m={multiplier}"] if multiplier > 1 else [])) + "\n")
            continue
        if key in joined:
            joined[key][1] += multiplier
            continue
        joined[key] = [len(out), multiplier]
        out.append((line.split()[0], key))

    for (model, nets, params), (index, multiplier) in joined.items():
        name = out[index][0]
        words = [name, *nets, model, *params] + ([f"m={multiplier}"] if multiplier > 1 else [])
        out[index] = " ".join(words) + "\n"
    return drop_floating(out), dropped


def drop_floating(lines):
    """Lines without the capacitors and ties of nets that reach no port and no device.

    Magic leaves the poly body of each rppd as a net of its own, tied to ground through 1e15 Ohm. Its
    capacitance to the substrate is already in the kit's rppd model, and the nearly open nodes stopped
    the operating point of the bgloop bench at slow."""
    connected = {"0"}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            connected.update(words[2:])
        parsed = device(line)
        if parsed:
            connected.update(parsed[0])
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "CcRr" and not set(words[1:3]) <= connected:
            continue
        kept.append(line)
    return kept


def main(source, schematic, target):
    lines = open(source).readlines()
    reference = open(schematic).readlines()
    out, dropped = lean(lines, schematic_options(reference))
    out = in_order(out, schematic_order(reference))
    if not any(device(line) for line in out):
        raise SystemExit(f"{source}: no devices")
    with open(target, "w") as handle:
        handle.writelines(out)
    kept = sum(1 for line in out if device(line))
    print(f"{target}: {kept} devices, {dropped} dummies dropped")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
