"""Hold bench: the code that the search finds at the corner, held at the other temperature and supply ends."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hbt_probes import ProbeError, simulated  # noqa: E402
from measure import (MeasureError, amplitude, code_reader, first_edge, held_states, junctions, largest,  # noqa: E402
                     read_raw, report, swing_figures, vector)

SEARCH_STOP = "90n"
SEARCH_WINDOW_S = 8e-9
HELD_AT_S = 10e-9
HELD_SETTLE_S = 8e-9
COLD_C, HOT_C = -40.0, 85.0
LOW_V, HIGH_V = 3.135, 3.465


def other_end(value, low, high, middle):
    """The end of a range away from value; a value in the middle goes to the high end."""
    return low if value > middle else high


def cases(temp, vdd):
    """{label: (temperature, supply)} at which the code is held: the other temperature at both supplies,
    and the corner's temperature at the other supply."""
    other_temp = other_end(temp, COLD_C, HOT_C, 27)
    other_vdd = other_end(vdd, LOW_V, HIGH_V, 3.3)
    return {"temp": (other_temp, vdd), "temp_supply": (other_temp, other_vdd), "supply": (temp, other_vdd)}


def flattened(path, skip=(), root="."):
    """Lines of a deck with its own includes inlined, kit paths made absolute and $ROOT set to root."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            name = words[1].strip("'\"").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            if Path(name).name in skip:
                continue
            if Path(name).is_absolute():
                lines.append(f".include {name}")
            else:
                lines += flattened(path.parent / name, skip, root)
        else:
            lines.append(line.replace("$ROOT", root))
    return lines


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"the header holds {temps} .temp and {supplies} vdd lines, not one of each")
    return text


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^(Error|ERROR)", result.stdout + result.stderr):
        raise MeasureError(f"ngspice failed on {deck} in {folder}")


def search(folder, band):
    """(code, swing) at the end of the moved bench's search, run at the corner."""
    run = folder / "search"
    run.mkdir(exist_ok=True)
    lines = flattened(Path("benches/moved.sp"), skip={"revku_hbt.sp"})
    stops = [index for index, line in enumerate(lines) if re.match(r"^tran 2p \S+ 0 2p$", line.strip())]
    if len(stops) != 1:
        raise MeasureError("the moved bench has no single tran line to shorten")
    lines[stops[0]] = f"tran 2p {SEARCH_STOP} 0 2p"
    deck = ["Revku hold: search at the corner", ".include header.spice", ".include cells.spice",
            f".param band={band}"]
    deck += [line for line in lines[1:] if not re.match(r"^\.param band=", line)]
    for name in ("header.spice", "cells.spice"):
        shutil.copy(folder / name, run / name)
    # ngspice lowercases a .model line, so d_cosim must reach the logic by a relative path.
    link = run / "build"
    if not link.exists():
        link.symlink_to(Path.cwd() / "build")
    (run / "search.sp").write_text("\n".join(deck) + "\n")
    ngspice(run, "search.sp")

    vectors = read_raw(run / "moved.raw")
    time = vector(vectors, "time")
    threshold = float(os.environ["SIGNOFF_VDDD"]) / 2
    t_done = first_edge(time, vector(vectors, "v(done)"), threshold)
    if time[-1] - t_done < SEARCH_WINDOW_S:
        raise MeasureError(f"the search ends at {t_done:g} s, too late for its window")
    tank = vector(vectors, "v(xdut.outp)") - vector(vectors, "v(xdut.outn)")
    code_at = code_reader(time, vectors, threshold)
    return code_at(time[-1]), amplitude(time, tank, time[-1] - SEARCH_WINDOW_S, time[-1])


def held(folder, label, band, code, temp, vdd):
    """[(state, swing, window)] and the stress of the code held at temp and vdd, vtune moved as in the moved bench."""
    run = folder / f"held_{label}"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text(header_at((folder / "header.spice").read_text(), temp, vdd))
    shutil.copy(folder / "cells.spice", run / "cells.spice")
    for source in ("spice/core.sp", "spice/coil.sp", "benches/moves.sp"):
        shutil.copy(source, run / Path(source).name)
    text = Path("benches/hold/held.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (run / "held.sp").write_text(text)
    (run / "point.spice").write_text(f".param band={band} code={code}\n")
    (run / "probes.spice").write_text("")
    devices, _ = simulated(run / "held.sp", "xdut")
    (run / "probes.spice").write_text("".join(f".save @{name}[vbe] @{name}[vbc]\n" for name in devices))
    ngspice(run, "held.sp")

    vectors = read_raw(run / "held.raw")
    time = vector(vectors, "time")
    tank = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
    states = held_states(time, tank, vector(vectors, "v(tune_source)"), vector(vectors, "v(vcc)"),
                         HELD_AT_S, HELD_SETTLE_S)
    threshold = float(os.environ["SIGNOFF_VDDD"]) / 2
    code_at = code_reader(time, vectors, threshold)
    codes = {code_at(sum(window) / 2) for _, _, window in states}
    if codes != {code}:
        raise MeasureError(f"the held code reads {sorted(codes)}, not {code}")
    found = junctions(vectors, devices)
    start = states[0][2][0]
    vce = largest(time, {name: vbe - vbc for name, (vbe, vbc) in found.items()}, [(start, time[-1])])
    vbc = largest(time, {name: vbc for name, (_, vbc) in found.items()}, [(start, time[-1])])
    return states, vce, vbc, len(devices)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    band = int(float(os.environ.get("SIGNOFF_BAND", "1")))
    code, swing = search(folder, band)
    states, vce, vbc, notes = [], [], [], {}
    for label, (temp, vdd) in cases(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])).items():
        found, worst_vce, worst_vbc, count = held(folder, label, band, code, temp, vdd)
        states += [(f"{label}_{state}", value, window) for state, value, window in found]
        vce.append((worst_vce[1], f"{worst_vce[0]} at {label}"))
        vbc.append((worst_vbc[1], f"{worst_vbc[0]} at {label}"))
        notes[f"held_{label}"] = f"{temp:g} C, {vdd:g} V, {count} HBTs scanned"
    notes["vce_hold_device"], notes["vbc_hold_device"] = max(vce)[1], max(vbc)[1]
    figures = {"code": code, "amp_search_v": swing}
    figures.update(swing_figures(states, swing))
    figures.update({"vce_hold_v": max(vce)[0], "vbc_hold_v": max(vbc)[0]})
    report(notes, figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ProbeError, KeyError, ValueError, OSError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
