"""Figures of the cal and tune benches, computed from the ngspice raw files that the decks write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hbt_probes import ProbeError, simulated

CLOCK_PERIOD_S = 10e-9
MIN_PERIODS = 100
SETTLE_DELAY_S = 20e-9
FINAL_WINDOW_S = 10e-9
PUSH_STEP_V = 0.1
TUNE_START_S = 2e-9
TUNE_HOLD_SHARE = 0.9
START_SHARE = 0.9
START_LIMIT_S = 20e-9
START_FINAL_WINDOW_S = 3e-9
START_FLOOR_V = 0.01
DECAY_S = 10e-9
EARLY_S = 2e-9
HOLD_S = 5e-9
LATE_S = 1e-9
CAL_SETTLE_S = 10e-9
STATE_SETTLE_S = 4e-9
STATE_MIN_S = 5e-9
STILL_V = 1e-6
SHARE_TOLERANCE = 0.02
TUNE_LABELS = {0.0: "tune0", 0.5: "tunemid", 1.0: "tunevcc"}


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """{vector name in lower case: values} of a binary ngspice raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: only real plots are read, not {fields.get('Flags', '').strip()!r}")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise MeasureError(f"{path}: the variable list does not match its count of {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {count} vectors of {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the data holds nan or inf")
    # ngspice writes a saved device quantity as v(@q...[vbe]) or i(@q...[ic])
    plain = [(index, re.sub(r"^[vi]\((@.*)\)$", r"\1", name.lower())) for index, name in names]
    vectors = {name: table[:, int(index)].copy() for index, name in plain}
    time = vectors.get("time")
    if time is None or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: no rising time vector")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name}") from None


# WAVEFORMS

def crossings(time, values, level=0.0, rising=True):
    """Times at which the waveform crosses level in one direction, interpolated linearly."""
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_edge(time, values, level, rising=True, after=-math.inf):
    found = [edge for edge in crossings(time, values, level, rising) if edge > after]
    if not found:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {after:g} s")
    return found[0]


def frequency(time, values, start, stop, min_periods=MIN_PERIODS):
    """Mean frequency over whole periods between the first and last rising zero crossing in the window."""
    edges = [edge for edge in crossings(time, values) if start <= edge <= stop]
    periods = len(edges) - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} periods between {start:g} and {stop:g} s, fewer than {min_periods}")
    return periods / (edges[-1] - edges[0])


def amplitude(time, values, start, stop, min_periods=3):
    """Peak amplitude: half the mean peak-to-peak swing of the whole periods in the window."""
    edges = [edge for edge in crossings(time, values) if start <= edge <= stop]
    if len(edges) - 1 < min_periods:
        raise MeasureError(f"{max(len(edges) - 1, 0)} periods between {start:g} and {stop:g} s, fewer than {min_periods}")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        swings.append(values[inside].max() - values[inside].min())
    return float(np.mean(swings)) / 2


def largest(time, waveforms, windows):
    """(name, value) of the waveform with the highest sample in any of the windows (start, stop)."""
    mask = np.zeros(time.shape, dtype=bool)
    for start, stop in windows:
        mask |= (time >= start) & (time <= stop)
    if not waveforms or not mask.any():
        raise MeasureError("no waveform or no sample in the windows")
    best = max(((float(values[mask].max()), name) for name, values in waveforms.items()), key=lambda pair: pair[0])
    return best[1], best[0]


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def time_average(time, values, start, stop):
    """Mean over time between start and stop, so that crowded time points weigh no more than sparse ones."""
    inside = (time > start) & (time < stop)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"no samples to average between {start:g} and {stop:g} s")
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def swing_at(time, values, moment):
    """Half the peak-to-peak swing of the whole period that holds moment."""
    edges = crossings(time, values)
    later = np.flatnonzero(edges > moment)
    if len(later) == 0 or later[0] == 0:
        raise MeasureError(f"no whole period around {moment:g} s")
    begin, end = edges[later[0] - 1], edges[later[0]]
    inside = (time >= begin) & (time <= end)
    return float(values[inside].max() - values[inside].min()) / 2


# CAL BENCH

def code_reader(time, vectors, threshold):
    def code_at(moment):
        bits = [level_at(time, vector(vectors, f"v(code[{bit}])"), moment) > threshold for bit in range(5)]
        return sum(bit << index for index, bit in enumerate(bits))
    return code_at


def junctions(vectors, devices):
    """{device: (vbe, vbc)} of every HBT of the simulated netlist; each must be saved and must move."""
    if not devices:
        raise MeasureError("the simulated netlist lists no HBT")
    saved = {match[1] for name in vectors if (match := re.fullmatch(r"@(q\S+)\[vb[ec]\]", name))}
    missing = [device for device in devices if f"@{device}[vbe]" not in vectors or f"@{device}[vbc]" not in vectors]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(devices)} HBTs of the simulated netlist have no junction vectors, "
                           f"first {missing[0]}; the probe list must be built for this view (make probes)")
    stray = sorted(saved - set(devices))
    if stray:
        raise MeasureError(f"{len(stray)} saved junction vectors name no HBT of the simulated netlist, first {stray[0]}")
    found = {}
    for device in devices:
        vbe, vbc = vectors[f"@{device}[vbe]"], vectors[f"@{device}[vbc]"]
        if np.ptp(vbe) == 0 or np.ptp(vbc) == 0:
            raise MeasureError(f"the junction vectors of {device} are constant over the run")
        found[device] = (vbe, vbc)
    return found


def search_trials(time, tank, clock, code, threshold, t_on, t_done):
    """(code, swing at the strobe, EARLY_S before it, LATE_S before it) of every trial between on and done.

    A trial is applied at a rising clock edge and read by the comparator at the next falling edge, where
    the logic already switches on the next trial's bit. So the trial is read between its edge and its
    strobe, and its settling from the swing over the last LATE_S before the strobe.
    """
    rising = crossings(time, clock, threshold)
    falling = crossings(time, clock, threshold, rising=False)
    trials = []
    for edge in rising[(rising > t_on + CLOCK_PERIOD_S) & (rising < t_done - CLOCK_PERIOD_S / 4)]:
        later = falling[falling > edge]
        if len(later) == 0:
            raise MeasureError(f"no strobe after the trial edge at {edge:g} s")
        strobe = later[0]
        trials.append((int(code((edge + strobe) / 2)), swing_at(time, tank, strobe),
                       swing_at(time, tank, strobe - EARLY_S), swing_at(time, tank, strobe - LATE_S)))
    if not trials:
        raise MeasureError("no search trial between on and done")
    return trials


def cal_figures(vectors, vddd, devices):
    time = vector(vectors, "time")
    threshold = vddd / 2
    tank = vector(vectors, "v(xdut.outp)") - vector(vectors, "v(xdut.outn)")
    clock = vector(vectors, "v(clk)")
    t_enable = first_edge(time, vector(vectors, "v(en)"), threshold)
    t_on = first_edge(time, vector(vectors, "v(xdut.on)"), threshold, after=t_enable)
    t_done = first_edge(time, vector(vectors, "v(done)"), threshold, after=t_on)
    clock_edges = [edge for edge in crossings(time, clock, threshold) if edge >= t_on - CLOCK_PERIOD_S]
    if len(clock_edges) < 3:
        raise MeasureError("too few clock edges after enable")
    period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    t_end = time[-1]
    if t_end < t_done + SETTLE_DELAY_S + FINAL_WINDOW_S:
        raise MeasureError(f"the run ends {t_end:g} s, before the settling and final windows after done at {t_done:g} s")

    code_at = code_reader(time, vectors, threshold)
    final_start = t_end - FINAL_WINDOW_S
    final_amplitude = amplitude(time, tank, final_start, t_end)
    settle_amplitude = amplitude(time, tank, t_done + SETTLE_DELAY_S - 0.5e-9, t_done + SETTLE_DELAY_S + 0.5e-9)

    found = junctions(vectors, devices)
    vce = {name: vbe - vbc for name, (vbe, vbc) in found.items()}
    vbc = {name: values for name, (_, values) in found.items()}
    idle = (min(2e-9, t_enable / 2), t_enable)
    calibrated = (t_done, t_end)
    startup = (t_on, t_on + 2 * period)
    vce_device, vce_max = largest(time, vce, [idle, calibrated])
    vbc_device, vbc_max = largest(time, vbc, [idle, calibrated])
    vce_run_device, vce_run = largest(time, vce, [(t_enable, t_end)])
    vbc_run_device, vbc_run = largest(time, vbc, [(t_enable, t_end)])
    supply = vector(vectors, "v(vcc)") * vector(vectors, "i(vcc)") + vector(vectors, "v(vddd)") * vector(vectors, "i(vddd)")
    core = sum(vector(vectors, f"@q.xdut.xcore.xcolpitts.xqh{side}.qnpn13g2[ic]") for side in "pn")

    idle_mask = (time >= idle[0]) & (time <= t_on)
    figures = {
        "f_ghz": frequency(time, tank, final_start, t_end) / 1e9,
        "code": code_at(t_end),
        "amp_diff_v": final_amplitude,
        "vce_max_v": vce_max,
        "vbc_max_v": vbc_max,
        "vce_startup_v": largest(time, vce, [startup])[1],
        "vbc_startup_v": largest(time, vbc, [startup])[1],
        "vce_idle_v": largest(time, vce, [idle])[1],
        "vce_run_v": vce_run,
        "vbc_run_v": vbc_run,
        "cycles": round((t_done - t_on) / period),
        "settle_pct": 100 * (1 - abs(settle_amplitude - final_amplitude) / final_amplitude),
        "power_mw": -time_average(time, supply, final_start, t_end) * 1e3,
        "core_ma": time_average(time, core, final_start, t_end) * 1e3,
        "idle_amp_v": float(np.abs(tank[idle_mask]).max()),
    }
    trials = search_trials(time, tank, clock, code_at, threshold, t_on, t_done)
    for index, (code, strobe, early, late) in enumerate(trials, start=1):
        figures[f"trial{index}_code"] = code
        figures[f"trial{index}_amp_v"] = strobe
        figures[f"trial{index}_early_v"] = early
        figures[f"trial{index}_late_v"] = late
    figures["trial_min_amp_v"] = min(strobe for _, strobe, _, _ in trials)
    # change over the last EARLY_S and over the last LATE_S before the strobe
    figures["trial_drift_pct"] = max(100 * abs(strobe - early) / strobe for _, strobe, early, _ in trials)
    figures["trial_final_drift_pct"] = max(100 * abs(strobe - late) / strobe for _, strobe, _, late in trials)
    notes = {"vce_max_device": vce_device, "vbc_max_device": vbc_device,
             "vce_run_device": vce_run_device, "vbc_run_device": vbc_run_device}
    return figures, notes


# STATES AFTER CALIBRATION

def plateaus(time, levels, least=STATE_MIN_S):
    """(start, stop) of every stretch of at least least seconds over which none of the levels moves."""
    moving = np.zeros(len(time) - 1, dtype=bool)
    for values in levels:
        moving |= np.abs(np.diff(values)) > STILL_V
    found, begin = [], 0
    for index in np.flatnonzero(moving):
        if time[index] - time[begin] >= least:
            found.append((float(time[begin]), float(time[index])))
        begin = index + 1
    if time[-1] - time[begin] >= least:
        found.append((float(time[begin]), float(time[-1])))
    return found


def held_states(time, tank, tune, supply, t_held, first_settle=CAL_SETTLE_S):
    """[(label, swing, (start, stop))] of every state of vtune from t_held on.

    The state that holds at t_held is read from t_held + first_settle, each later one from
    STATE_SETTLE_S after its step. Each is labelled by vtune's share of the supply: 0, 1/2 or 1.
    """
    states = [(start, stop) for start, stop in plateaus(time, [tune, supply]) if stop > t_held + first_settle]
    if not states or states[0][0] > t_held:
        raise MeasureError(f"vtune or the supply moves at {t_held:g} s, where the held states should begin")
    found = []
    for index, (start, stop) in enumerate(states):
        begin = t_held + first_settle if index == 0 else start + STATE_SETTLE_S
        if stop - begin < STATE_MIN_S - STATE_SETTLE_S:
            raise MeasureError(f"the state from {start:g} to {stop:g} s is too short to read")
        share = time_average(time, tune, begin, stop) / time_average(time, supply, begin, stop)
        nearest = min(TUNE_LABELS, key=lambda value: abs(value - share))
        if abs(nearest - share) > SHARE_TOLERANCE:
            raise MeasureError(f"vtune sits at {share:.3f} of the supply from {start:g} s, not at 0, 1/2 or 1")
        label = TUNE_LABELS[nearest]
        if any(label == other for other, _, _ in found):
            raise MeasureError(f"the state {label} comes twice")
        found.append((label, amplitude(time, tank, begin, stop), (begin, stop)))
    return found


def swing_figures(states, reference):
    """Swing in each state, the least and most, and their change from reference in per cent."""
    figures = {f"amp_{label}_v": swing for label, swing, _ in states}
    low, high = min(swing for _, swing, _ in states), max(swing for _, swing, _ in states)
    figures.update({"amp_min_v": low, "amp_max_v": high,
                    "swing_drop_pct": 100 * (1 - low / reference), "swing_rise_pct": 100 * (high / reference - 1)})
    return figures


# MOVED BENCH

def moved_figures(vectors, vddd, devices):
    """Search at mid tuning, then vtune moved with the code held: swing and stress in each state."""
    time = vector(vectors, "time")
    threshold = vddd / 2
    tank = vector(vectors, "v(xdut.outp)") - vector(vectors, "v(xdut.outn)")
    t_enable = first_edge(time, vector(vectors, "v(en)"), threshold)
    t_on = first_edge(time, vector(vectors, "v(xdut.on)"), threshold, after=t_enable)
    t_done = first_edge(time, vector(vectors, "v(done)"), threshold, after=t_on)
    states = held_states(time, tank, vector(vectors, "v(tune_source)"), vector(vectors, "v(vcc)"), t_done)
    if states[0][0] != "tunemid":
        raise MeasureError(f"the search ran at {states[0][0]}, not at vtune = vcc/2")
    code_at = code_reader(time, vectors, threshold)
    codes = {code_at(sum(window) / 2) for _, _, window in states}
    if len(codes) != 1:
        raise MeasureError(f"the code moved after done: {sorted(codes)}")

    found = junctions(vectors, devices)
    vce = {name: vbe - vbc for name, (vbe, vbc) in found.items()}
    vbc = {name: values for name, (_, values) in found.items()}
    vce_device, vce_moved = largest(time, vce, [(t_done, time[-1])])
    vbc_device, vbc_moved = largest(time, vbc, [(t_done, time[-1])])
    calibrated = states[0][1]
    figures = {"code": codes.pop(), "amp_cal_v": calibrated}
    figures.update(swing_figures(states[1:], calibrated))
    figures.update({"vce_moved_v": vce_moved, "vbc_moved_v": vbc_moved})
    return figures, {"vce_moved_device": vce_device, "vbc_moved_device": vbc_device}


# DISABLE BENCH

def disable_figures(vectors, vddd, devices):
    """en dropped in mid-search, raised again, then dropped after done: stress over the whole run, amplitudes around each drop."""
    time = vector(vectors, "time")
    threshold = vddd / 2
    tank = vector(vectors, "v(xdut.outp)") - vector(vectors, "v(xdut.outn)")
    enable = vector(vectors, "v(en)")
    t_enable = first_edge(time, enable, threshold)
    t_drop = first_edge(time, enable, threshold, rising=False, after=t_enable)
    t_again = first_edge(time, enable, threshold, after=t_drop)
    t_done = first_edge(time, vector(vectors, "v(done)"), threshold, after=t_again)
    t_last = first_edge(time, enable, threshold, rising=False, after=t_done)
    if t_last < t_done + HOLD_S:
        raise MeasureError(f"en falls at {t_last:g} s, less than {HOLD_S:g} s after done at {t_done:g} s")
    if time[-1] < t_last + DECAY_S:
        raise MeasureError(f"the run ends {time[-1]:g} s, within {DECAY_S:g} s of the last drop at {t_last:g} s")

    found = junctions(vectors, devices)
    vce = {name: vbe - vbc for name, (vbe, vbc) in found.items()}
    vbc = {name: values for name, (_, values) in found.items()}
    whole = [(t_enable, time[-1])]
    vce_device, vce_run = largest(time, vce, whole)
    vbc_device, vbc_run = largest(time, vbc, whole)
    drops = [(t_drop, t_drop + DECAY_S), (t_last, t_last + DECAY_S)]
    # en gates the code outputs, so the code is read just before they fall with it
    code = [level_at(time, vector(vectors, f"v(code[{bit}])"), t_last - 1e-9) > threshold for bit in range(5)]
    after = time >= time[-1] - DECAY_S / 2
    figures = {
        "amp_before_v": amplitude(time, tank, t_drop - 3e-9, t_drop),
        "amp_after_v": amplitude(time, tank, t_last - HOLD_S, t_last),
        "code": sum(bit << index for index, bit in enumerate(code)),
        "vce_run_v": vce_run,
        "vbc_run_v": vbc_run,
        "vce_drop_v": largest(time, vce, drops)[1],
        "vbc_drop_v": largest(time, vbc, drops)[1],
        "off_amp_v": float(np.abs(tank[after]).max()),
    }
    notes = {"vce_run_device": vce_device, "vbc_run_device": vbc_device}
    return figures, notes


# TUNE BENCH

def tune_figures(runs, step_v):
    """runs: {label: (time, tank)} with labels b0_hi .. b3_lo (band, vtune at vcc or 0) and push_hi, push_lo."""

    def hertz(label):
        if label not in runs:
            raise MeasureError(f"the tune run {label} is missing")
        time, tank = runs[label]
        # A kicked tank that does not oscillate still rings at its frequency while it decays, so the
        # swing over the last nanosecond must hold at least TUNE_HOLD_SHARE of the swing after the kick.
        early = amplitude(time, tank, TUNE_START_S, TUNE_START_S + 1e-9)
        late = amplitude(time, tank, time[-1] - 1e-9, time[-1])
        if late < TUNE_HOLD_SHARE * early or late < START_FLOOR_V:
            raise MeasureError(f"the tune run {label} does not hold its oscillation: {early:.3g} V after the kick, {late:.3g} V at the end")
        return frequency(time, tank, TUNE_START_S, time[-1])

    found = {label: hertz(label) for label in [f"b{band}_{end}" for band in range(4) for end in ("lo", "hi")] + ["push_hi", "push_lo"]}
    overlaps = [found[f"b{band + 1}_hi"] - found[f"b{band}_lo"] for band in range(3)]
    figures = {
        "f_min_ghz": found["b3_lo"] / 1e9,
        "f_max_ghz": found["b0_hi"] / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "pushing_mhz_v": abs(found["push_hi"] - found["push_lo"]) / (2 * step_v) / 1e6,
    }
    return figures, {label: value / 1e9 for label, value in found.items()}


# CORE BENCH

def envelope(time, values):
    """(start of each whole period, half its peak-to-peak swing) between rising zero crossings."""
    edges = crossings(time, values)
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        swings.append((values[inside].max() - values[inside].min()) / 2)
    return edges[:-1], np.array(swings)


def start_time(time, tank, on, threshold):
    """Seconds from on to the first period at START_SHARE of the final swing, or None if it never oscillates."""
    t_on = first_edge(time, on, threshold)
    starts, swings = envelope(time, tank)
    final = starts >= time[-1] - START_FINAL_WINDOW_S
    if final.sum() < 3 or swings[final].mean() < START_FLOOR_V:
        return None
    reached = np.flatnonzero((starts >= t_on) & (swings >= START_SHARE * swings[final].mean()))
    return float(starts[reached[0]] - t_on)


def core_figures(runs, vddd):
    """runs: {band label: vectors} of the core bench, each with v(outp), v(outn) and v(on)."""
    figures, notes = {}, {}
    for label in ("band3", "band0"):
        if label not in runs:
            raise MeasureError(f"the core run {label} is missing")
        vectors = runs[label]
        time = vector(vectors, "time")
        tank = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
        found = start_time(time, tank, vector(vectors, "v(on)"), vddd / 2)
        if found is None:
            notes[f"{label}"] = "no oscillation at the end of the run"
        else:
            figures[f"start_{label}_ns"] = found * 1e9
    started = all(f"start_{label}_ns" in figures for label in ("band3", "band0"))
    figures["start_ok"] = int(started and max(figures.values()) <= START_LIMIT_S * 1e9)
    return figures, notes


# COMMAND LINE

def report(notes, figures):
    for name, value in notes.items():
        print(f"{name}: {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    benches = ("cal", "disable", "moved", "tune", "core")
    if len(argv) != 2 or argv[1] not in benches:
        raise MeasureError(f"usage: measure.py {'|'.join(benches)}, with SIGNOFF_DIR set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[1] in ("cal", "disable", "moved"):
        devices, dummies = simulated(folder / "run.sp", "xdut")
        vectors = read_raw(folder / f"{argv[1]}.raw")
        measure = {"cal": cal_figures, "disable": disable_figures, "moved": moved_figures}[argv[1]]
        figures, notes = measure(vectors, float(os.environ["SIGNOFF_VDDD"]), devices)
        notes["hbts_scanned"] = f"{len(devices)}, and {len(dummies)} dummies with collector, base and emitter on one net"
    elif argv[1] == "core":
        runs = {path.stem[len("core_"):]: read_raw(path) for path in sorted(folder.glob("core_*.raw"))}
        figures, notes = core_figures(runs, float(os.environ["SIGNOFF_VDDD"]))
    else:
        runs = {}
        for path in sorted(folder.glob("tune_*.raw")):
            vectors = read_raw(path)
            runs[path.stem[len("tune_"):]] = (vector(vectors, "time"), vector(vectors, "v(outp)") - vector(vectors, "v(outn)"))
        figures, notes = tune_figures(runs, PUSH_STEP_V)
    report(notes, figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ProbeError, KeyError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
