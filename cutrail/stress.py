"""Peak device voltages of cutrail_ldo, run by signoff as a command bench.

The bench runs the transients where voltages peak: the 10 us start-up ramp at no load and
5 mA, VDD stepping between 2.7 and 3.6 V with 10 ns edges at both loads, the restart from
the zero-current state, and EN falling in regulation and rising again at 2.7 and 3.6 V. It
maps every MOS and npn instance of the flattened netlist to its terminal nets and reports the
largest voltage across each junction and gate.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from cutrail.checks import check_kick_fired, check_point, check_reaches_zero_state, check_zero_state, corner_temperature
from cutrail.post import format_figure
from cutrail.tables import BenchError, Table, read_table
from cutrail.trim import FAILURE, PARENT_CELLS

NODESETS = "benches/nodeset.spice"
TOP = "XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo"
DEVICES = {"sg13_hv_nmos": ("hv_nmos", ("d", "g", "s", "b")),
           "sg13_hv_pmos": ("hv_pmos", ("d", "g", "s", "b")),
           "npn13g2": ("npn", ("c", "b", "e", "bn"))}
PASSIVES = {"rppd", "cap_cmim"}
GATE_RATING = 3.3

PROBES = {
    "vsup": "v(vsup)",
    "vdd": "v(vdd)",
    "vout": "v(vout)",
    "vref": "v(xdut.vref)",
    "vptat": "v(xdut.xbgr.ptat)",
    "vkick": "v(xdut.xbgr.kick)",
}

# EN's cases, by the supply they run at
ENABLE_CASES = {"enable_2v7": 2.7, "enable_3v6": 3.6}

MOS_FIGURES = ("vgs", "vgd", "vds")
NPN_FIGURES = ("vbe", "veb", "vbc", "vcb", "vce")


# netlist

def _logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation before any line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(texts):
    """Subcircuits by name: their ports and their instance lines (X only)."""
    subcircuits, current = {}, None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BenchError(f"subcircuit {words[1]} inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                current[2].append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, top=TOP):
    """Every MOS and npn under the top instance: (path, kind, {terminal: net})."""
    devices = []

    def expand(words, prefix, nets):
        name, *rest = words
        positional = [word for word in rest if "=" not in word]
        if not positional:
            raise BenchError(f"instance {name} names no subcircuit")
        model, connections = positional[-1], [nets.get(net, net if net == "0" else prefix + net) for net in positional[:-1]]
        path = prefix + name
        if model in DEVICES:
            kind, terminals = DEVICES[model]
            if len(connections) != len(terminals):
                raise BenchError(f"{path}: {len(connections)} nets for {model}, expected {len(terminals)}")
            devices.append((path, kind, dict(zip(terminals, connections))))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(connections):
                raise BenchError(f"{path}: {len(connections)} nets for {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, connections))
            for line in body:
                expand(line, path + ".", inner)
        elif model not in PASSIVES:
            raise BenchError(f"{path}: no rule for {model}")

    words = top.lower().split()
    expand(words, "", {net: net for net in words[1:-1]})
    if not devices:
        raise BenchError("no MOS or npn under the top instance")
    return devices


def nets_of(devices):
    return sorted({net for _, _, terminals in devices for net in terminals.values() if net != "0"})


# decks

def _common(header, netlist, root, supply, load, enable="VSUP"):
    cells = [f'.include "{Path(root, cell)}"' for cell in PARENT_CELLS]
    return [f'.include "{header}"', f'.include "{netlist}"', *cells, "",
            f"VSUP VSUP 0 {supply}", "RSUP VSUP VDD 1",
            "RT4 VSUP TRIM4 1k", *(f"RT{bit} TRIM{bit} 0 1k" for bit in range(4)), f"REN {enable} EN 1k",
            TOP, "XCL VOUT 0 cap_cmim w=816u l=816u", load]


def saved_vectors(nets):
    """The probes of the operating-point check, then every other device net."""
    probes = list(PROBES.values())
    return probes + [f"v({net})" for net in nets if f"v({net})" not in probes]


def _control(name, nets, setup, analysis):
    probes = saved_vectors(nets)
    return [".control", "set wr_singlescale", "set wr_vecnames", *setup, f"save {' '.join(probes)}",
            analysis, f"wrdata {name}.dat {' '.join(probes)}", ".endc", ".end"]


def decks(header, netlist, root, nets):
    """Each case's deck by name."""
    ramp = "PWL(0 0 10u {vdd})"
    step = "PWL(0 3.6 10u 3.6 10.01u 2.7 60u 2.7 60.01u 3.6)"
    # XMR's gigaohms at slow against ngspice's default gmin sent the supply steps' operating point of the
    # schematic regulator to the transient fallback.
    hints = [f'.include "{Path(root, NODESETS)}"', ".option gmin=1e-15"]
    at_corner = ["alterparam nodeset_temp = $temp", "alterparam vdd = 3.6", "reset"]
    cases = {
        "startup_0ma": (_common(header, netlist, root, ramp, "RLOAD VOUT 0 1e9"), [], "tran 0.1u 110u"),
        "startup_5ma": (_common(header, netlist, root, ramp, "RLOAD VOUT 0 240"), [], "tran 0.1u 110u"),
        "supply_0ma": (_common(header, netlist, root, step, "ILOAD VOUT 0 DC 0") + hints, at_corner, "tran 5n 110u"),
        # the load ramps up after the operating point at no load, which alone solves at slow and 3.6 V
        "supply_5ma": (_common(header, netlist, root, step, "ILOAD VOUT 0 PWL(0 0 1u 0 2u 5m)") + hints, at_corner, "tran 5n 110u"),
    }

    # The restart bench's start: clamps hold the gates at VDD through the operating point.
    restart = _common(header, netlist, root, "DC {vdd}", "RLOAD VOUT 0 1e9") + [
        "VRELEASE RELEASE 0 PWL(0 0 2u 0 3u {vdd})",
        "XCLP VDD RELEASE xdut.xbgr.gp VDD sg13_hv_pmos w=10u l=0.5u",
        "XCLC VDD RELEASE xdut.xbgr.gc VDD sg13_hv_pmos w=10u l=0.5u",
        "XCLG VDD RELEASE xdut.gate VDD sg13_hv_pmos w=10u l=0.5u",
        ".option rshunt=1e12"]
    cases["restart"] = (restart, [], "tran 0.1u 152u")

    # EN falls in regulation at 5 us and rises at 100 us, with 1 ns edges from a source at VDD.
    # The step of 10 ns resolves the peaks that follow each edge within tens of nanoseconds.
    for name, supply in ENABLE_CASES.items():
        enable = _common(header, netlist, root, "DC {vdd}", "RLOAD VOUT 0 1e9", enable="ENPIN") + hints + [
            "VEN ENPIN 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 100u 0 100.001u {vdd})"]
        setup = ["alterparam nodeset_temp = $temp", f"alterparam vdd = {supply}", "reset"]
        cases[name] = (enable, setup, "tran 10n 170u")

    return {name: "\n".join([f"* cutrail_ldo stress, {name}", *body, *_control(name, nets, setup, analysis)]) + "\n"
            for name, (body, setup, analysis) in cases.items()}


def run_case(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"{log}: {text[failure.start():].splitlines()[0].strip()}")


def read_case(folder, name, nets, temperature):
    """The case's waveforms by net, after the checks of its operating points."""
    path = Path(folder, f"{name}.dat")
    table = read_table(path)
    columns = saved_vectors(nets)
    if table.names[1:] != columns:
        raise BenchError(f"{path}: its columns are not the saved vectors")
    probes = Table(path, ["time", *PROBES], table.data[:, :1 + len(PROBES)])
    if name == "restart":
        check_zero_state(probes)
        check_kick_fired(probes)
    if name in ENABLE_CASES:
        check_point(probes, 0, temperature)
        check_reaches_zero_state(probes)
        check_kick_fired(probes)
    check_point(probes, -1, temperature)
    waves = {column[2:-1]: table.data[:, 1 + index] for index, column in enumerate(columns)}
    waves["0"] = np.zeros(len(table))
    return waves


# peaks

def device_peaks(kind, terminals, waves):
    """Largest of each figure over one case's waveforms, in volts."""
    v = {terminal: waves[net] for terminal, net in terminals.items()}
    if kind == "npn":
        vbe, vbc = v["b"] - v["e"], v["b"] - v["c"]
        values = {"vbe": vbe, "veb": -vbe, "vbc": vbc, "vcb": -vbc, "vce": np.abs(v["c"] - v["e"])}
    else:
        values = {"vgs": np.abs(v["g"] - v["s"]), "vgd": np.abs(v["g"] - v["d"]), "vds": np.abs(v["d"] - v["s"])}
    return {name: float(np.max(value)) + 0.0 for name, value in values.items()}


def merge_peaks(table, devices, case, waves):
    """Fold one case's peaks into the table of each device's worst figures and their cases."""
    for path, kind, terminals in devices:
        worst = table.setdefault(path, (kind, {}))[1]
        for name, value in device_peaks(kind, terminals, waves).items():
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, case)
    return table


def summarise(devices, cases):
    """The per-device table over every case, and the figures, with EN's cases also taken alone.

    cases yields (name, waves) pairs, so that one case's waveforms are read at a time.
    """
    table, enable_table = {}, {}
    for name, waves in cases:
        merge_peaks(table, devices, name, waves)
        if name in ENABLE_CASES:
            merge_peaks(enable_table, devices, name, waves)
    if not enable_table:
        raise BenchError("no case lets EN fall")
    return table, {**figures(table), "npn_vce_enable_max_v": figures(enable_table)["npn_vce_max_v"]}


def figures(table):
    out = {}
    for kind, names in (("hv_nmos", MOS_FIGURES), ("hv_pmos", MOS_FIGURES), ("npn", NPN_FIGURES)):
        rows = [worst for device_kind, worst in table.values() if device_kind == kind]
        if not rows:
            raise BenchError(f"no {kind} device")
        for name in names:
            out[f"{kind}_{name}_max_v"] = max(worst[name][0] for worst in rows)
    for kind in ("hv_nmos", "hv_pmos"):
        out[f"{kind}_gate_max_v"] = max(out[f"{kind}_vgs_max_v"], out[f"{kind}_vgd_max_v"])
    gates = [worst for kind, worst in table.values() if kind != "npn"]
    out["hv_gate_over_rating_count"] = sum(1 for worst in gates if max(worst["vgs"][0], worst["vgd"][0]) > GATE_RATING)
    return out


def write_table(path, table):
    """One line per device, worst first, with the case that gave each figure."""
    lines = []
    for kind, names in (("hv_nmos", MOS_FIGURES), ("hv_pmos", MOS_FIGURES), ("npn", NPN_FIGURES)):
        rows = sorted(((path, worst) for path, (device_kind, worst) in table.items() if device_kind == kind),
                      key=lambda row: -max(row[1][name][0] for name in names))
        lines.append(" ".join(["device", "kind", *(f"{name}_v {name}_case" for name in names)]))
        for device, worst in rows:
            lines.append(" ".join([device, kind, *(f"{worst[name][0]:.4f} {worst[name][1]}" for name in names)]))
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set")
        folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        temperature = corner_temperature()

        texts = [netlist.read_text(), *(Path(root, cell).read_text() for cell in PARENT_CELLS)]
        devices = flatten(read_subcircuits(texts))
        nets = nets_of(devices)

        def cases():
            for name, deck in decks(header, netlist, root.resolve(), nets).items():
                run_case(folder, name, deck)
                yield name, read_case(folder, name, nets, temperature)

        table, results = summarise(devices, cases())
        write_table(folder / "stress_devices.txt", table)
        lines = [format_figure(name, value) for name, value in results.items()]
    except BenchError as error:
        print(f"cutrail.stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
