"""Extracted netlist of a drawn cell without its dummies and with its parallel fingers joined.

Magic extracts every dummy and every finger of the core as a device of its own, which made the
regulator's benches three to four times slower than on the schematic. A device whose terminals all sit
on one net carries no current and is dropped. Devices with the same model, nets and sizes become one
instance with m, which ngspice multiplies exactly. Every capacitor stays.

    python3 layout/lean_netlist.py IN.spice OUT.spice
"""

import sys

TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "npn13g2": 4, "rppd": 3}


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


def lean(lines):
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
        key = (model, tuple(nets), tuple(kept))
        if key in joined:
            joined[key][1] += multiplier
            continue
        joined[key] = [len(out), multiplier]
        out.append((line.split()[0], key))

    for (model, nets, params), (index, multiplier) in joined.items():
        name = out[index][0]
        words = [name, *nets, model, *params] + ([f"m={multiplier}"] if multiplier > 1 else [])
        out[index] = " ".join(words) + "\n"
    return out, dropped


def main(source, target):
    lines = open(source).readlines()
    out, dropped = lean(lines)
    if not any(device(line) for line in out):
        raise SystemExit(f"{source}: no devices")
    with open(target, "w") as handle:
        handle.writelines(out)
    kept = sum(1 for line in out if device(line))
    print(f"{target}: {kept} devices, {dropped} dummies dropped")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
