"""Writes the .save cards that give the cal bench the junction voltages of every HBT under one instance."""

import re
import sys
from pathlib import Path

HBT_MODELS = {"npn13g2"}


class ProbeError(Exception):
    pass


def subcircuits(paths):
    """{name: [(instance, model)]} of the X lines of every .subckt in the files, .include followed."""
    found, seen = {}, set()

    def read(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        if not path.is_file():
            raise ProbeError(f"no netlist {path}")
        text = re.sub(r"\n\+", " ", path.read_text())
        inside = None
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first.startswith(".inc"):
                name = words[1].strip("'\"")
                if name.startswith("$PDK_ROOT/"):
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
                inside = None
            elif inside and first.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if not plain:
                    raise ProbeError(f"{path}: instance {words[0]} names no subcircuit")
                found[inside].append((first, plain[-1].lower()))

    for path in paths:
        read(path)
    return found


def hbts(circuits, top, prefix):
    """Flattened ngspice names of the HBTs under top, instantiated as prefix."""
    if top.lower() not in circuits:
        raise ProbeError(f"no .subckt {top}")
    names = []

    def walk(name, path):
        for instance, model in circuits[name]:
            if model in HBT_MODELS:
                names.append("q." + ".".join([*path, instance, "q" + model]))
            elif model in circuits:
                walk(model, [*path, instance])
            elif not model.startswith("sg13g2_") and model not in KIT_PARTS:
                raise ProbeError(f"{name} uses {model}, which no netlist defines")

    walk(top.lower(), [prefix.lower()])
    if not names:
        raise ProbeError(f"{top} holds no HBT")
    return names


KIT_PARTS = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic", "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
             "sg13_hv_nmos", "sg13_hv_pmos"}


def main(argv):
    if len(argv) < 5:
        raise ProbeError("usage: hbt_probes.py TOP PREFIX OUTPUT NETLIST...")
    top, prefix, output, *paths = argv[1:]
    names = hbts(subcircuits(paths), top, prefix)
    lines = [f"* Written by scripts/hbt_probes.py from the netlists under {top}; do not edit."]
    lines += [f".save @{name}[vbe] @{name}[vbc]" for name in names]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ProbeError as error:
        print(f"hbt_probes: {error}", file=sys.stderr)
        sys.exit(1)
