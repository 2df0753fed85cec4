"""Datasheet curves of the model with each corner's recorded parameters and transistor points."""

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc/data"
BUILD = ROOT / "build/curves"
CORNERS = {"tt": 3.3, "slow": 3.135, "fast": 3.465, "slow_hot": 3.135, "fast_cold": 3.465}
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def model_curves(corner, vdd):
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    params = DATA / f"model-{corner}.svh"
    if not params.is_file():
        raise SystemExit(f"curves: no recorded parameters {params}")
    (folder / "params.svh").write_text(params.read_text())
    sources = [ROOT / "rtl/revku_cal.sv", ROOT / "rtl/revku_model.sv", ROOT / "benches/model/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "tb_model", "-o", str(folder / "tb.vvp")]
                   + [str(source) for source in sources], check=True)
    out = subprocess.run(["vvp", "-N", str(folder / "tb.vvp"), f"+vdd={vdd}", "+vref=2.88", "+curves"], check=True, capture_output=True,
                         text=True).stdout
    curves = {"noise": [], "amplitude": [], "frequency": []}
    found = {}
    for line in out.splitlines():
        fields = line.split()
        if fields and fields[0] in curves:
            curves[fields[0]].append([float(field) for field in fields[1:]])
        elif len(fields) == 3 and fields[1] == "=":
            found[fields[0]] = float(fields[2])
    if not all(curves.values()) or "pn_band" not in found or "pn_vtune_v" not in found:
        raise SystemExit(f"curves: the model bench printed no curve or no worst point at {corner}")
    curves["worst"] = (int(found["pn_band"]), found["pn_vtune_v"])
    return curves


def transistor_points(corner):
    path = DATA / f"model-{corner}-points.csv"
    if not path.is_file():
        raise SystemExit(f"curves: no recorded points {path}")
    with open(path) as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


def main():
    curves = {corner: model_curves(corner, vdd) for corner, vdd in CORNERS.items()}

    # FREQUENCY AGAINST VTUNE
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(3.3 * len(CORNERS), 3.4), sharey=True)
    for axis, (corner, vdd) in zip(axes, CORNERS.items()):
        for band in range(4):
            rows = [row for row in curves[corner]["frequency"] if row[0] == band]
            axis.plot([row[1] for row in rows], [row[2] / 1e9 for row in rows], color=COLOURS[band],
                      label=f"band {band}")
        for point in transistor_points(corner):
            band = int(point["band"])
            axis.plot(float(point["vtune_share"]) * vdd, float(point["transistor_ghz"]), "o", color=COLOURS[band],
                      markerfacecolor="none")
        axis.axhspan(13.2, 13.8, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/frequency_vtune.png", dpi=80)

    # AMPLITUDE AGAINST CODE, a panel for each band
    figure, axes = plt.subplots(1, 4, figsize=(13, 3.4), sharey=True)
    for band, axis in enumerate(axes):
        for index, corner in enumerate(CORNERS):
            rows = [row for row in curves[corner]["amplitude"] if row[0] == band]
            colour = f"C{index}"
            axis.plot([row[1] for row in rows], [row[2] for row in rows], color=colour, label=corner)
            for point in transistor_points(corner):
                if int(point["band"]) == band:
                    axis.plot(int(point["code"]), float(point["transistor_amp_v"]), "o", color=colour,
                              markerfacecolor="none")
        axis.axhspan(0.8, 1.1, color="0.9", zorder=0)
        axis.set_title(f"band {band}")
        axis.set_xlabel("tail code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential amplitude (V)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/amplitude_code.png", dpi=80)

    # PHASE NOISE AGAINST OFFSET at each corner's worst point, with its three terms
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(3.3 * len(CORNERS), 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = curves[corner]["noise"]
        offsets = [row[0] for row in rows]
        for column, label, style in ((1, "tank", ":"), (2, "varactor bias", "--"), (3, "tail current", "-.")):
            axis.semilogx(offsets, [row[column] for row in rows], style, label=label)
        axis.semilogx(offsets, [row[4] for row in rows], "k", label="total")
        axis.axhline(-95, color="0.5", linewidth=0.8)
        worst = curves[corner]["worst"]
        axis.set_title(f"{corner}: band {worst[0]}, {worst[1]:.2f} V", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-160, -40)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("phase noise (dBc/Hz)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/phase_noise.png", dpi=80)


if __name__ == "__main__":
    sys.exit(main())
