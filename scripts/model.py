"""Model bench: block runs set the parameters of revku_model, which is then checked against transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, amplitude, frequency, read_raw, vector  # noqa: E402

BOLTZMANN = 1.380649e-23
TRAN_START_S = 2.5e-9
RESISTOR_NOISE_TOLERANCE = 0.05
REFERENCE_V = 2.88
MIN_SWING_V = 0.05

# Band points: (band, vtune as a share of vcc), where each band calibrates. Every point runs a transient
# at LOW_CODE and a shorter one at HIGH_CODE, whose frequency agrees with a full-length run within a few
# ppm (tt, band 0). The band 1 pair fixes the rest capacitance, and each pair
# fixes its band's amplitude law and the slope of the rest capacitance against tail current. The LOW_CODE
# runs of bands 0, 2 and 3 are the frequency check points.
BAND_POINTS = [(0, 1.0), (1, 0.5), (2, 0.5), (3, 0.0)]
REFERENCE_BAND = 1
LOW_CODE, HIGH_CODE = 12, 24
FULL_STOP_S, SHORT_STOP_S = 11.5e-9, 8e-9
SHORT_PERIODS = 50


# ECHOED FIGURES

def tagged(text, tag, count):
    """Rows of numbers that a deck echoed after tag, each with count fields."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 1:
            raise MeasureError(f"garbled {tag} line: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise MeasureError(f"garbled {tag} line: {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"no {tag} line in the simulator output")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"a {tag} line holds nan or inf")
    return np.array(rows)


# VARACTOR CURVE

def varactor_curve(p, v):
    """Two-slope capacitance: a floor and a sharp and a wide tanh step."""
    floor, sharp, v_sharp, w_sharp, wide, v_wide, w_wide = p
    return (floor + sharp * (1 + np.tanh((v - v_sharp) / w_sharp)) / 2
            + wide * (1 + np.tanh((v - v_wide) / w_wide)) / 2)


def fit_varactor(v, c):
    """Levenberg-Marquardt fit of varactor_curve; returns parameters in F, V and the worst error in F."""
    v = np.asarray(v, float)
    scale = float(np.max(c))
    c = np.asarray(c, float) / scale
    if len(v) < 10 or np.ptp(c) < 0.05:
        raise MeasureError("the varactor sweep has too few points or no span")
    span = c[-1] - c[0] if c[-1] > c[0] else c[0] - c[-1]
    middle = v[np.argmax(np.abs(np.gradient(c, v)))]
    p = np.array([min(c), 0.3 * span, middle, 0.3, 0.7 * span, middle, 1.0])
    damping = 1e-2

    def residual(q):
        with np.errstate(over="ignore", invalid="ignore"):
            return varactor_curve(q, v) - c

    for _ in range(400):
        r = residual(p)
        jacobian = np.empty((len(v), len(p)))
        for j in range(len(p)):
            step = np.zeros_like(p)
            step[j] = 1e-6 * max(1.0, abs(p[j]))
            jacobian[:, j] = (residual(p + step) - residual(p - step)) / (2 * step[j])
        if not np.all(np.isfinite(jacobian)):
            raise MeasureError("the varactor fit ran out of range")
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ r)
        trial = p + move
        if np.sum(residual(trial) ** 2) < np.sum(r ** 2):
            p, damping = trial, damping * 0.3
        elif damping > 1e8:
            break
        else:
            damping *= 10
    if p[3] < 0 or p[6] < 0:
        raise MeasureError("the varactor fit ran to a negative width")
    p[[0, 1, 4]] *= scale
    worst = float(np.max(np.abs(varactor_curve(p, v) - c * scale)))
    return p, worst


def swing_capacitance(p, v, a, points=32):
    """First harmonic of the capacitance under a swing a, as the model computes it."""
    theta = (np.arange(points) + 0.5) * math.pi / points
    return 2 * np.sum(varactor_curve(p, v + a * np.cos(theta)) * np.sin(theta) ** 2) / points


# THERMAL NOISE

def thermal_ratio(density, resistance, kelvin, name):
    """Noise voltage density over sqrt(4kTR); fails outside RESISTOR_NOISE_TOLERANCE of 1."""
    if not resistance > 0 or not density > 0:
        raise MeasureError(f"{name}: no resistance or no noise")
    ratio = density / math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    if abs(ratio - 1) > RESISTOR_NOISE_TOLERANCE:
        raise MeasureError(f"{name} makes {ratio:.3f} of its thermal noise in .noise")
    return ratio


# TANK

def tank_loss(hertz, impedance):
    """Resonance, parallel resistance and loaded Q of a tank from its impedance sweep."""
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(hertz) - 1):
        raise MeasureError("the tank resonance lies at the edge of the sweep")
    level = magnitude[peak] / math.sqrt(2)

    def crossing(indices):
        for i in indices:
            j = i + 1 if indices[0] < indices[-1] else i - 1
            if (magnitude[i] - level) * (magnitude[j] - level) <= 0:
                share = (level - magnitude[i]) / (magnitude[j] - magnitude[i])
                return hertz[i] + share * (hertz[j] - hertz[i])
        raise MeasureError("the -3 dB points of the tank lie outside the sweep")

    upper = crossing(list(range(peak, len(hertz) - 1)))
    lower = crossing(list(range(peak, 0, -1)))
    resonance = hertz[peak]
    return resonance, float(impedance[peak].real), resonance / (upper - lower)


# TAIL AND AMPLITUDE

def tail_line(codes, currents):
    """Fixed current and LSB of a straight-line fit, with the worst deviation from it in LSB."""
    codes = np.asarray(codes, float)
    if sorted(codes) != list(range(32)):
        raise MeasureError("the tail run lacks some of the 32 codes")
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise MeasureError("the tail current does not rise with the code")
    worst = float(np.max(np.abs(currents - (intercept + slope * codes))) / slope)
    return intercept, slope, worst


def amplitude_law(currents, amplitudes, resistance):
    """K_FUND and I_KNEE of A = K_FUND * R_P * (I - I_KNEE) through two points."""
    (i1, i2), (a1, a2) = currents, amplitudes
    if i2 == i1 or (a2 - a1) / (i2 - i1) <= 0:
        raise MeasureError("the amplitude does not rise with the tail current")
    slope = (a2 - a1) / (i2 - i1)
    return slope / resistance, i1 - a1 / slope


def worst_error_pct(model, transistor):
    """Largest |model - transistor| / transistor in percent."""
    if len(model) != len(transistor) or not model:
        raise MeasureError("model and transistor points do not pair up")
    return max(abs(m - t) / t * 100 for m, t in zip(model, transistor))


# RUNS

class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.root = Path.cwd()

    def spice(self, deck, point=None, tag=None, extra=""):
        """Run a deck of benches/model in its own folder and return its standard output."""
        folder = self.folder / (tag or deck)
        folder.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice"):
            shutil.copy(self.folder / name, folder / name)
        shutil.copy(self.root / "benches/model" / f"{deck}.sp", folder / f"{deck}.sp")
        if point is not None:
            band, share, code = point
            (folder / "point.spice").write_text(
                f".param band1={band // 2} band0={band % 2} tune={share} code={code}\n{extra}")
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?m)^(Error|ERROR)", result.stdout + result.stderr):
            raise MeasureError(f"ngspice failed on {deck} in {folder}")
        return result.stdout, folder

    def oscillation(self, point, tag, short=False):
        stop = SHORT_STOP_S if short else FULL_STOP_S
        _, folder = self.spice("tran", point, tag, f".csparam stop={stop:g}\n")
        vectors = read_raw(folder / "tran.raw")
        time = vector(vectors, "time")
        tank = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
        swing = amplitude(time, tank, time[-1] - 2e-9, time[-1])
        if swing < MIN_SWING_V:
            raise MeasureError(f"the core does not oscillate at {point}: {swing:.3g} V at the end of the run")
        periods = {"min_periods": SHORT_PERIODS} if short else {}
        return frequency(time, tank, TRAN_START_S, time[-1], **periods), swing

    def icarus(self, parameters, vdd, points):
        """Figures and the raw output of the logic bench around the model."""
        folder = self.folder / "icarus"
        folder.mkdir(exist_ok=True)
        (folder / "params.svh").write_text(
            f"// Written by scripts/model.py from the model bench's block runs at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}.\n"
            + "".join(f"defparam dut.{name} = {float(value):.9g};\n" for name, value in parameters.items()))
        plusargs = [f"+vdd={vdd}", f"+vref={REFERENCE_V}"]
        for index, (band, share, code) in enumerate(points):
            plusargs += [f"+band{index}={band}", f"+tune{index}={share}", f"+code{index}={code}"]
        sources = [self.root / "rtl/revku_cal.sv", self.root / "rtl/revku_model.sv", self.root / "benches/model/tb_model.sv"]
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "tb_model",
                                "-o", str(folder / "tb_model.vvp")] + [str(s) for s in sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
        result = subprocess.run(["vvp", "-N", str(folder / "tb_model.vvp")] + plusargs, capture_output=True, text=True)
        (folder / "vvp.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasureError("the model bench failed in vvp")
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
        try:
            return {name: float(value) for name, value in found.items()}, result.stdout
        except ValueError:
            raise MeasureError("garbled figure in the model bench") from None


def need(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"the model bench printed no {name}")
    return figures[name]


def band_codes(text):
    """Calibrated code of the model at each band point, from its band_code lines."""
    rows = tagged(text, "band_code", 2)
    codes = {int(band): int(code) for band, code in rows}
    if sorted(codes) != [band for band, _ in BAND_POINTS] or len(rows) != len(BAND_POINTS):
        raise MeasureError("the model bench did not calibrate every band point exactly once")
    return codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    bench = Bench(folder)
    notes = {}

    # POLY RESISTOR NOISE
    out, _ = bench.spice("resistors")
    for name in ("high", "ppd", "sil"):
        resistance, density = tagged(out, f"resistor_{name}", 2)[0]
        notes[f"noise_ratio_r{name}"] = thermal_ratio(density, resistance, kelvin, f"r{name}")

    # TUNING BLOCK NOISE at the carrier
    out, _ = bench.spice("varnoise")
    notes["noise_ratio_tuning_worst"] = max(
        (thermal_ratio(density, resistance, kelvin, f"the tuning block at {bias:g} V gate to well")
         for bias, resistance, density in tagged(out, "varactor_noise", 3)), key=lambda ratio: abs(ratio - 1))

    # COIL, TUNING BLOCK, TAIL
    out, _ = bench.spice("coil")
    inductance = float(tagged(out, "coil", 1)[0, 0])

    out, _ = bench.spice("tuning")
    sweep = tagged(out, "sweep", 2)
    curve, fit_error = fit_varactor(sweep[:, 0], sweep[:, 1])
    bank = tagged(out, "bank", 3)
    if list(bank[:, 0]) != [0, 1, 2, 3]:
        raise MeasureError("the bank run lacks a band")
    bit0, bit1 = bank[1, 1] - bank[0, 1], bank[2, 1] - bank[0, 1]
    ratio = float(bank[0, 2])
    notes["varactor_fit_error_ff"] = fit_error * 1e15
    notes["bank_band3_error_ff"] = (bank[3, 1] - bank[0, 1] - bit0 - bit1) * 1e15

    out, _ = bench.spice("tail")
    tail = tagged(out, "tail", 2)
    fixed, lsb, inl = tail_line(tail[:, 0], tail[:, 1])
    notes["tail_inl_lsb"] = inl
    bands = tagged(out, "tail_band", 2)
    if sorted(bands[:, 0]) != [1, 2, 3]:
        raise MeasureError("the tail run lacks a band segment")
    band_current = {0: 0.0}
    band_current.update({int(band): current - tail[0, 1] for band, current in bands})
    if band_current[3] <= 0:
        raise MeasureError("the band 3 tail segment adds no current")

    def current(band, code):
        return fixed + lsb * code + band_current[band]

    # TANK OF EACH BAND POINT
    tank = {}
    for band, share in BAND_POINTS:
        out, tank_folder = bench.spice("tank", (band, share, 0), f"tank{band}")
        gate_bias = float(tagged(out, "gate_bias", 1)[0, 0])
        data = np.loadtxt(tank_folder / "tank_impedance.txt")
        if data.ndim != 2 or data.shape[1] < 3:
            raise MeasureError("garbled tank impedance table")
        tank[band] = tank_loss(data[:, 0], data[:, 1] + 1j * data[:, 2])

    # TRANSIENT PAIRS
    runs = {}
    for band, share in BAND_POINTS:
        for code in (LOW_CODE, HIGH_CODE):
            runs[band, code] = bench.oscillation((band, share, code), f"band{band}_code{code}", code == HIGH_CODE)

    def rest(band, share, hertz, swing):
        total = 1 / (inductance * (2 * math.pi * hertz) ** 2)
        banked = (band % 2) * bit0 + (band // 2) * bit1
        return total - banked - swing_capacitance(curve, gate_bias - share * vdd, ratio * swing / 2)

    parameters = {"L_TANK": inductance, "C_BIT0": bit0, "C_BIT1": bit1}
    transistor_push = {}
    for band, share in BAND_POINTS:
        low, high = runs[band, LOW_CODE], runs[band, HIGH_CODE]
        currents = [current(band, LOW_CODE), current(band, HIGH_CODE)]
        resistance = tank[band][1]
        k_fund, i_knee = amplitude_law(currents, [low[1], high[1]], resistance)
        rests = [rest(band, share, *low), rest(band, share, *high)]
        parameters.update({f"R_P{band}": resistance, f"Q_LOADED{band}": tank[band][2], f"K_FUND{band}": k_fund,
                           f"I_KNEE{band}": i_knee, f"C_PUSH{band}": (rests[1] - rests[0]) / (currents[1] - currents[0])})
        transistor_push[band] = (high[0] - low[0]) / (currents[1] - currents[0])
        if band == REFERENCE_BAND:
            parameters.update({"C_REST": float(np.mean(rests)), "I_REST": float(np.mean(currents))})
    parameters.update({
        "C_TUNE_MIN": curve[0], "C_SHARP": curve[1], "V_SHARP": curve[2], "W_SHARP": curve[3],
        "C_WIDE": curve[4], "V_WIDE": curve[5], "W_WIDE": curve[6],
        "VG_VAR": gate_bias, "SWING_RATIO": ratio,
        "I_FIXED": fixed, "I_LSB": lsb,
        "I_BAND1": band_current[1], "I_BAND2": band_current[2], "I_BAND3": band_current[3],
        "TEMP_C": kelvin - 273.15,
    })

    # CALIBRATED CODES, then the noise at each band point
    quiet = {f"NOISE_FACTOR{band}": 1.0 for band, _ in BAND_POINTS}
    quiet.update({f"SI_REL{band}": 0.0 for band, _ in BAND_POINTS})
    quiet["SV_BIAS"] = 0.0
    _, text = bench.icarus({**parameters, **quiet}, vdd, [])
    codes = band_codes(text)

    tail_noise = {}
    for band, share in BAND_POINTS:
        point = (band, share, codes[band])
        carrier = runs[band, LOW_CODE][0]
        out, _ = bench.spice("noise", point, f"noise{band}", f".csparam carrier={carrier:.6g}\n")
        density = float(tagged(out, "tank_noise", 1)[0, 0])
        parameters[f"NOISE_FACTOR{band}"] = 1 + density ** 2 / (4 * BOLTZMANN * kelvin / tank[band][1])
        out, _ = bench.spice("tailnoise", point, f"tailnoise{band}")
        tail_current = float(tagged(out, "tail_current", 1)[0, 0])
        tail_noise[band] = float(tagged(out, "tail_noise", 1)[0, 0])
        parameters[f"SI_REL{band}"] = (tail_noise[band] / tail_current) ** 2
    out, _ = bench.spice("gatenoise")
    gate_density = float(tagged(out, "gate_noise", 1)[0, 0])
    parameters["SV_BIAS"] = gate_density ** 2

    # ESTIMATE AND CHECK POINTS
    checks = [(band, share, LOW_CODE) for band, share in BAND_POINTS if band != REFERENCE_BAND]
    model, text = bench.icarus(parameters, vdd, checks)
    model_hertz = [need(model, f"point{index}_freq_hz") for index in range(len(checks))]
    transistor = [runs[band, code][0] for band, _, code in checks]

    with open(folder / "points.csv", "w") as table:
        table.write("# Written by scripts/model.py: transistor transients of the model bench\n")
        table.write("kind,band,vtune_share,code,transistor_ghz,transistor_amp_v,model_ghz\n")
        for band, share in BAND_POINTS:
            for code in (LOW_CODE, HIGH_CODE):
                hertz, swing = runs[band, code]
                kind = "calibration" if band == REFERENCE_BAND else ("check" if code == LOW_CODE else "pair")
                model_value = model_hertz[checks.index((band, share, code))] / 1e9 if kind == "check" else ""
                model_text = f"{model_value:.5f}" if model_value != "" else ""
                table.write(f"{kind},{band},{share},{code},{hertz / 1e9:.5f},{swing:.4f},{model_text}\n")
    (folder / "estimate.txt").write_text(
        "# Written by scripts/model.py: the model's estimate at every band's vtune ends, mid range and steepest point\n"
        "# band vtune_v code amp_v freq_hz tuning_gain_hz_v pushing_hz_a tank_dbc bias_dbc tail_dbc total_dbc\n"
        + "".join(line[len("estimate "):] + "\n" for line in text.splitlines() if line.startswith("estimate ")))

    for name, value in parameters.items():
        print(f"parameter {name}: {value:.6g}")
    for name, value in notes.items():
        print(f"{name}: {value:.4g}")
    for index, (point, hertz, tran_hertz) in enumerate(zip(checks, model_hertz, transistor)):
        print(f"check point {index} (band, vtune share, code) = {point}: model {hertz / 1e9:.4f} GHz, "
              f"transistors {tran_hertz / 1e9:.4f} GHz")
    for band, share in BAND_POINTS:
        print(f"band {band} at vtune share {share}: code {codes[band]}, tail noise {tail_noise[band] * 1e9:.4g} nA/rtHz, "
              f"pushing {transistor_push[band] / 1e9:.4g} MHz/mA over codes {LOW_CODE} to {HIGH_CODE}, "
              f"amplitude {runs[band, LOW_CODE][1]:.3f} V and {runs[band, HIGH_CODE][1]:.3f} V")
    print("estimate: band vtune code amplitude frequency Kv Ki tank bias tail total")
    for line in text.splitlines():
        if line.startswith("estimate "):
            print(line)
    worst = (int(need(model, "pn_band")), need(model, "pn_vtune_v"), int(need(model, "pn_code")))
    print(f"worst estimate at band {worst[0]}, vtune {worst[1]:.3f} V, code {worst[2]}")

    print(f"q_loaded = {tank[REFERENCE_BAND][2]:.4g}")
    print(f"r_p_ohm = {tank[REFERENCE_BAND][1]:.4g}")
    print(f"noise_factor_db = {10 * math.log10(parameters[f'NOISE_FACTOR{REFERENCE_BAND}']):.4g}")
    print(f"gate_noise_nv = {gate_density * 1e9:.4g}")
    print(f"tail_noise_na = {tail_noise[REFERENCE_BAND] * 1e9:.4g}")
    for band, _ in BAND_POINTS:
        print(f"push_band{band}_mhz_ma = {transistor_push[band] / 1e9:.4g}")
    print(f"tuning_gain_mhz_v = {need(model, 'cal_gain_hz_v') / 1e6:.4g}")
    print(f"cal_code = {int(need(model, 'cal_code'))}")
    print(f"cal_amp_v = {need(model, 'cal_amp_v'):.4g}")
    print(f"pn_band = {worst[0]}")
    print(f"pn_vtune_v = {worst[1]:.4g}")
    print(f"pn_dbc_hz = {need(model, 'pn_dbc_hz'):.4g}")
    print(f"f_err_pct = {worst_error_pct(model_hertz, transistor):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
