"""Write the configurations of the four crossings that stay outside the lock.

The lock pairs ss devices with wcs passives and ff devices with bcs passives. The crossings pair ss
devices with bcs passives and ff devices with wcs passives, each at -40 C and 85 C, with the supply of
their device corner. This script writes build/crossings/revku.toml (the cal bench in band 1 at mid
tuning, on the extracted core) and build/crossings/revku_core.toml (the core start-up bench) with those
four corners and the locked rows of those benches, for `make crossings`; nothing here runs in CI.
"""
import re
import sys
from pathlib import Path

CROSSINGS = [
    # name, the locked corner whose devices and supplies it keeps, temperature, passives and HBT card
    ("ss_bcs_cold", "slow", -40, "bcs"),
    ("ss_bcs_hot", "slow", 85, "bcs"),
    ("ff_wcs_cold", "fast", -40, "wcs"),
    ("ff_wcs_hot", "fast", 85, "wcs"),
]

# The rows of the cal and core benches that hold at every corner.
ROWS = {
    "revku": ["function", "amplitude", "vce_peak", "vbc_forward", "cal_cycles", "settling", "power", "core_current", "vce_run", "vbc_run"],
    "revku_core": ["core_startup"],
}


def corners(locked):
    """The locked tt corner, which signoff asks every configuration to have, and the four crossings, each
    a copy of a locked corner with its name, temperature and cards changed; make crossings runs only the four."""
    # a table's text runs to the next one, so it ends with the comments that head the next
    table = {name_of(corner): re.sub(r"(?m)^#.*\n", "", corner) for corner in tables(locked, "corner")}
    missing = [name for name in ["tt"] + [base for _, base, _, _ in CROSSINGS] if name not in table]
    if missing:
        raise SystemExit(f"crossings: the lock has no corner {', '.join(missing)}")
    text = "\n" + table["tt"]
    for name, base, temp, card in CROSSINGS:
        corner = re.sub(r'(?m)^name = "[^"]+"', f'name = "{name}"', table[base])
        corner = re.sub(r"(?m)^temp = \S+", f"temp = {temp}", corner)
        corner = re.sub(r'(?m)^(res|cap|hbt) = "\w+"', rf'\1 = "{card}"', corner)
        text += "\n" + corner
    return text


def tables(text, header):
    """The [[header]] tables of a TOML text, each as its own text, in order."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return [part for part in parts if part.startswith(f"[[{header}]]")]


def name_of(table):
    found = re.search(r'(?m)^name = "([^"]+)"', table)
    if not found:
        raise SystemExit(f"crossings: a table has no name:\n{table}")
    return found.group(1)


def write(config, bench, out):
    source = Path("signoff") / f"{config}.toml"
    limits = Path("signoff") / f"{config}.limits.toml"
    project = source.read_text()
    locked = limits.read_text()
    kind = re.search(r'(?m)^kind = "(\w+)"', locked).group(1)
    head = f'kind = "{kind}"\nkit = "ihp-sg13g2"\n'
    if kind == "models":
        head += '\n[models]\nno_liberty = "Crossings of the cal bench; no Liberty view."\n'
    rows = {name_of(table): table for table in tables(locked, "spec") + tables(project, "spec")}
    missing = [name for name in ROWS[config] if name not in rows]
    if missing:
        raise SystemExit(f"crossings: {source} and {limits} lack the rows {', '.join(missing)}")
    benches = [table for table in tables(project, "bench") if name_of(table) == bench]
    if len(benches) != 1:
        raise SystemExit(f"crossings: {source} has no bench {bench}")
    # [library], [[cell]] and [spice] as the project has them
    keep = "".join(part for part in re.split(r"(?m)^(?=\[)", project)
                   if re.match(r"\[(library|spice)\]|\[\[cell\]\]", part))
    body = head + corners(locked) + "\n" + keep + benches[0] + "".join(rows[name] for name in ROWS[config])
    out.write_text(f"# Written by scripts/crossings.py from {source} and {limits}.\n" + body)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    write("revku", "cal", folder / "revku.toml")
    write("revku_core", "core", folder / "revku_core.toml")


if __name__ == "__main__":
    main()
