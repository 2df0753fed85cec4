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
    for line in out.splitlines():
        fields = line.split()
        if fields and fields[0] in curves:
            curves[fields[0]].append([float(field) for field in fields[1:]])
    if not all(curves.values()):
        raise SystemExit(f"curves: the model bench printed no curve at {corner}")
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

    # AMPLITUDE AGAINST CODE
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        rows = curves[corner]["amplitude"]
        axis.plot([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axis.axhspan(0.8, 1.1, color="0.9", zorder=0)
    axis.set_xlabel("tail code")
    axis.set_ylabel("differential amplitude (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/amplitude_code.png", dpi=80)

    # PHASE NOISE
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        rows = curves[corner]["noise"]
        axis.semilogx([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axis.axhline(-95, color="0.5", linestyle="--")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/phase_noise.png", dpi=80)


if __name__ == "__main__":
    sys.exit(main())
