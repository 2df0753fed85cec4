"""Lists the HBTs under one instance of a netlist and writes the .save cards of their junction voltages."""

import os
import re
import sys
from pathlib import Path

HBT_MODELS = {"npn13g2"}
TOP = ""  # instances outside every .subckt

KIT_PARTS = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic", "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
             "sg13_hv_nmos", "sg13_hv_pmos"}


class ProbeError(Exception):
    pass


def kit_file(name):
    if name.startswith("$PDK_ROOT/"):
        return True
    root = os.environ.get("PDK_ROOT")
    return bool(root) and Path(name).is_absolute() and Path(name).resolve().is_relative_to(Path(root).resolve())


def subcircuits(paths):
    """{name: [(instance, model, nodes)]} of the X lines of every .subckt in the files, .include followed.

    Instances outside every .subckt are kept under TOP.
    """
    found, seen = {TOP: []}, set()

    def read(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        if not path.is_file():
            raise ProbeError(f"no netlist {path}")
        text = re.sub(r"\n\+", " ", path.read_text())
        inside = TOP
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first.startswith(".inc"):
                name = words[1].strip("'\"")
                if kit_file(name):
                    continue  # kit netlists hold no HBT of the IP
                if "$" in name:
                    raise ProbeError(f"{path}: cannot follow .include {name}")
                read(path.parent / name)
            elif first == ".subckt":
                inside = words[1].lower()
                if inside in found:
                    raise ProbeError(f"{path}: .subckt {words[1]} is defined twice")
                found[inside] = []
            elif first.startswith(".ends"):
                inside = TOP
            elif first.startswith("x"):
                plain = [word.lower() for word in words[1:] if "=" not in word]
                if not plain:
                    raise ProbeError(f"{path}: instance {words[0]} names no subcircuit")
                found[inside].append((first, plain[-1], plain[:-1]))

    for path in paths:
        read(path)
    return found


def walk_hbts(circuits, top, prefix):
    """(live, dummies): flattened ngspice names of the HBTs under top, instantiated as prefix.

    A dummy has its collector, base and emitter on one net, so its junctions can never move.
    """
    if top.lower() not in circuits:
        raise ProbeError(f"no .subckt {top}")
    live, dummies = [], []

    def walk(name, path):
        for instance, model, nodes in circuits[name]:
            if model in HBT_MODELS:
                if len(nodes) < 3:
                    raise ProbeError(f"{name}: {instance} has {len(nodes)} nodes")
                device = "q." + ".".join([*path, instance, "q" + model])
                (dummies if len(set(nodes[:3])) == 1 else live).append(device)
            elif model in circuits:
                walk(model, [*path, instance])
            elif not model.startswith("sg13g2_") and model not in KIT_PARTS:
                raise ProbeError(f"{name} uses {model}, which no netlist defines")

    walk(top.lower(), [prefix.lower()])
    if not live:
        raise ProbeError(f"{top} holds no HBT")
    return live, dummies


def hbts(circuits, top, prefix):
    return walk_hbts(circuits, top, prefix)[0]


def simulated(deck, prefix):
    """(live, dummies) under the top-level instance prefix of a deck as it was simulated."""
    circuits = subcircuits([deck])
    models = [model for instance, model, _ in circuits[TOP] if instance == prefix.lower()]
    if len(models) != 1:
        raise ProbeError(f"{deck}: {len(models)} top-level instances named {prefix}")
    return walk_hbts(circuits, models[0], prefix)


def main(argv):
    if len(argv) < 5:
        raise ProbeError("usage: hbt_probes.py TOP PREFIX OUTPUT NETLIST...")
    top, prefix, output, *paths = argv[1:]
    live, dummies = walk_hbts(subcircuits(paths), top, prefix)
    lines = [f"* Written by scripts/hbt_probes.py from {' '.join(paths)}; do not edit.",
             f"* {len(live)} HBTs, and {len(dummies)} dummies with collector, base and emitter on one net."]
    lines += [f".save @{name}[vbe] @{name}[vbc]" for name in live]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ProbeError as error:
        print(f"hbt_probes: {error}", file=sys.stderr)
        sys.exit(1)
