import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 2e-12


def write_raw(path, vectors):
    """A binary raw file in ngspice's layout."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def sine(frequency, peak, stop, offset=0.0, step=STEP):
    time = np.arange(0, stop, step)
    return time, offset + peak * np.sin(2 * np.pi * frequency * time)


# WAVEFORMS

def test_frequency_known_sine():
    time, wave = sine(13.5e9, 0.5, 10e-9)
    assert measure.frequency(time, wave, 0, 10e-9) == pytest.approx(13.5e9, rel=1e-4)


def test_frequency_double_reads_double():
    time, wave = sine(27e9, 0.5, 10e-9)
    assert measure.frequency(time, wave, 0, 10e-9) == pytest.approx(27e9, rel=1e-4)


def test_frequency_needs_100_periods():
    time, wave = sine(13.5e9, 0.5, 7e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, wave, 0, 7e-9)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    wave = np.where(time < 2, time - 1, 3 - time)
    assert measure.crossings(time, wave, rising=True) == pytest.approx([1.0])
    assert measure.crossings(time, wave, rising=False) == pytest.approx([3.0])


def test_amplitude_known_sine_with_offset():
    time, wave = sine(13.5e9, 0.45, 5e-9, offset=0.2)
    assert measure.amplitude(time, wave - 0.2, 0, 5e-9) == pytest.approx(0.45, rel=5e-3)


def test_amplitude_is_peak_not_peak_to_peak():
    time, wave = sine(13.5e9, 1.0, 5e-9)
    assert measure.amplitude(time, wave, 0, 5e-9) == pytest.approx(1.0, rel=5e-3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_largest_picks_the_higher_in_either_order(order):
    time = np.linspace(0, 1, 101)
    shapes = {"low": 1.2 * np.ones(101), "high": 1.4 * np.ones(101)}
    name, value = measure.largest(time, {key: shapes[key] for key in order}, [(0, 1)])
    assert (name, value) == ("high", pytest.approx(1.4))


def test_largest_ignores_peaks_outside_the_windows():
    time = np.linspace(0, 1, 101)
    spike = np.where(time > 0.9, 3.0, 1.0)
    flat = 1.5 * np.ones(101)
    assert measure.largest(time, {"spike": spike, "flat": flat}, [(0, 0.5)]) == ("flat", pytest.approx(1.5))
    assert measure.largest(time, {"spike": spike, "flat": flat}, [(0, 0.5), (0.95, 1)])[0] == "spike"


# RAW FILES

def test_raw_round_trip(tmp_path):
    time, wave = sine(1e9, 1.0, 2e-9)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": wave})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["v(out)"], wave)


def test_raw_device_vectors_lose_their_wrapper(tmp_path):
    time, wave = sine(1e9, 1.0, 2e-9)
    write_raw(tmp_path / "a.raw", {"time": time, "v(@q.xdut.xq1.qnpn13g2[vbe])": wave, "i(@q.xdut.xq1.qnpn13g2[ic])": -wave})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["@q.xdut.xq1.qnpn13g2[vbe]"], wave)
    assert np.allclose(vectors["@q.xdut.xq1.qnpn13g2[ic]"], -wave)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_raw_truncated_fails(tmp_path):
    time, wave = sine(1e9, 1.0, 2e-9)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": wave})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-12])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_garbled_fails():
    with pytest.raises(MeasureError):
        measure.read_raw(CASES / "garbled_header.txt")


def test_raw_nan_fails(tmp_path):
    time, wave = sine(1e9, 1.0, 2e-9)
    wave[10] = np.nan
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": wave})
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_written_by_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to write the raw file"
    subprocess.run([ngspice, "-b", str(CASES / "sine.sp")], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    vectors = measure.read_raw(tmp_path / "sine.raw")
    frequency = measure.frequency(vectors["time"], vectors["v(out)"], 0, vectors["time"][-1])
    assert frequency == pytest.approx(13.5e9, rel=1e-3)
    assert measure.amplitude(vectors["time"], vectors["v(out)"], 0, vectors["time"][-1]) == pytest.approx(0.5, rel=1e-2)


# CAL FIGURES

DEVICES = ["q.xdut.xa.q1", "q.xdut.xb.q2"]


def cal_vectors(code=9, vce_peaks=(1.3, 1.1), settled=1.0, power_sign=-1):
    time = np.arange(0, 125e-9, STEP)
    vddd = 1.2

    def step(at):
        return np.where(time >= at, vddd, 0.0)

    envelope = np.where(time < 12.2e-9, 0.0, np.where(time < 105e-9, 0.45 * settled, 0.45))
    tank = envelope * np.sin(2 * np.pi * 13.5e9 * time)
    vectors = {"time": time, "v(xdut.outp)": 3.3 + tank, "v(xdut.outn)": 3.3 - tank,
               "v(clk)": np.where(((time - 2e-9) % 10e-9) < 5e-9, vddd, 0.0), "v(en)": step(7e-9),
               "v(xdut.on)": step(12.2e-9), "v(done)": step(82.2e-9)}
    for bit in range(5):
        vectors[f"v(code[{bit}])"] = step(82.2e-9) if code >> bit & 1 else np.zeros_like(time)
    for name, peak in zip(DEVICES, vce_peaks):
        vbc = np.where(time < 12.2e-9, -0.3, -0.2)
        vectors[f"@{name}[vbe]"] = vbc + peak * np.where(time > 100e-9, 1.0, 0.5)
        vectors[f"@{name}[vbc]"] = vbc
    vectors["v(vcc)"] = 3.3 * np.ones_like(time)
    vectors["i(vcc)"] = power_sign * 0.015 * np.ones_like(time)
    vectors["v(vddd)"] = vddd * np.ones_like(time)
    vectors["i(vddd)"] = power_sign * 0.0002 * np.ones_like(time)
    vectors["@q.xdut.xcore.xcolpitts.xqhp.qnpn13g2[ic]"] = 1.7e-3 * np.ones_like(time)
    vectors["@q.xdut.xcore.xcolpitts.xqhn.qnpn13g2[ic]"] = 1.7e-3 * np.ones_like(time)
    return vectors


def test_cal_figures_known_answers():
    figures, notes = measure.cal_figures(cal_vectors(), 1.2, DEVICES)
    assert figures["code"] == 9
    assert figures["cycles"] == 7
    assert figures["f_ghz"] == pytest.approx(13.5, rel=1e-3)
    assert figures["amp_diff_v"] == pytest.approx(0.9, rel=1e-2)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert notes["vce_max_device"] == "q.xdut.xa.q1"
    assert figures["vbc_max_v"] == pytest.approx(-0.2)
    assert figures["settle_pct"] == pytest.approx(100, abs=1)
    assert figures["power_mw"] == pytest.approx(3.3 * 15 + 1.2 * 0.2, rel=1e-6)
    assert figures["core_ma"] == pytest.approx(3.4)
    assert figures["idle_amp_v"] == pytest.approx(0, abs=1e-9)


def test_cal_figures_other_code_and_device_order():
    figures, notes = measure.cal_figures(cal_vectors(code=22, vce_peaks=(1.1, 1.45)), 1.2, DEVICES)
    assert figures["code"] == 22
    assert notes["vce_max_device"] == "q.xdut.xb.q2"
    assert figures["vce_max_v"] == pytest.approx(1.45)


def test_cal_figures_settling_shortfall():
    figures, _ = measure.cal_figures(cal_vectors(settled=0.8), 1.2, DEVICES)
    assert figures["settle_pct"] == pytest.approx(80, abs=1)


def test_cal_figures_power_sign():
    figures, _ = measure.cal_figures(cal_vectors(power_sign=+1), 1.2, DEVICES)
    assert figures["power_mw"] < 0


def test_cal_figures_missing_vector_fails():
    vectors = cal_vectors()
    del vectors["v(done)"]
    with pytest.raises(MeasureError):
        measure.cal_figures(vectors, 1.2, DEVICES)


def test_cal_figures_without_done_fails():
    vectors = cal_vectors()
    vectors["v(done)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        measure.cal_figures(vectors, 1.2, DEVICES)


# TUNE FIGURES

def tune_runs(frequencies):
    runs = {}
    for label, frequency in frequencies.items():
        runs[label] = sine(frequency, 0.5, 13e-9, step=1e-12)
    return runs


BANDS = {"b0_lo": 14.0e9, "b0_hi": 14.8e9, "b1_lo": 13.2e9, "b1_hi": 14.1e9, "b2_lo": 12.8e9, "b2_hi": 13.3e9,
         "b3_lo": 12.4e9, "b3_hi": 12.9e9, "push_hi": 13.52e9, "push_lo": 13.50e9}


def test_tune_figures_known_answers():
    figures, _ = measure.tune_figures(tune_runs(BANDS), 0.1)
    assert figures["f_min_ghz"] == pytest.approx(12.4, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(14.8, rel=1e-4)
    assert figures["overlap_min_mhz"] == pytest.approx(100, abs=2)
    assert figures["pushing_mhz_v"] == pytest.approx(100, abs=2)


def test_tune_figures_gap_is_negative_and_pushing_a_magnitude():
    frequencies = dict(BANDS, b2_hi=13.0e9, push_hi=13.50e9, push_lo=13.52e9)
    figures, _ = measure.tune_figures(tune_runs(frequencies), 0.1)
    assert figures["overlap_min_mhz"] == pytest.approx(-200, abs=2)
    assert figures["pushing_mhz_v"] == pytest.approx(100, abs=2)


def test_tune_figures_missing_run_fails():
    frequencies = dict(BANDS)
    del frequencies["b2_lo"]
    with pytest.raises(MeasureError):
        measure.tune_figures(tune_runs(frequencies), 0.1)


def with_envelope(frequency, peak, stop, per_ns, step=1e-12):
    """A sine whose swing falls by per_ns each nanosecond (grows when per_ns is negative)."""
    time, wave = sine(frequency, peak, stop, step=step)
    return time, wave * np.exp(-per_ns * time / 1e-9)


def test_tune_figures_decaying_ringing_fails():
    # A tank that rings down after its kick has the right frequency but no oscillation.
    runs = tune_runs(BANDS)
    runs["b1_hi"] = with_envelope(BANDS["b1_hi"], 0.5, 13e-9, per_ns=0.5)
    with pytest.raises(MeasureError, match="b1_hi"):
        measure.tune_figures(runs, 0.1)


def test_tune_figures_slow_decay_fails_and_growth_passes():
    # 0.02 per ns loses about 18 % over the 10 ns between the two windows, more than the share allowed;
    # a growing swing is kept.
    runs = tune_runs(BANDS)
    runs["push_lo"] = with_envelope(BANDS["push_lo"], 0.5, 13e-9, per_ns=0.02)
    with pytest.raises(MeasureError, match="push_lo"):
        measure.tune_figures(runs, 0.1)
    runs["push_lo"] = with_envelope(BANDS["push_lo"], 0.2, 13e-9, per_ns=-0.05)
    figures, _ = measure.tune_figures(runs, 0.1)
    assert figures["pushing_mhz_v"] == pytest.approx(100, abs=2)


def test_tune_figures_tiny_steady_swing_fails():
    runs = tune_runs(BANDS)
    runs["b3_lo"] = sine(BANDS["b3_lo"], 0.005, 13e-9, step=1e-12)
    with pytest.raises(MeasureError, match="b3_lo"):
        measure.tune_figures(runs, 0.1)


def test_tune_figures_average_starts_after_the_kick():
    # 2 ns at 10 GHz before the averaging starts, then the band's own frequency
    runs = tune_runs(BANDS)
    time, _ = sine(BANDS["b0_hi"], 0.5, 13e-9, step=1e-12)
    start = measure.TUNE_START_S
    phase = np.where(time < start, 2 * np.pi * 10e9 * time,
                     2 * np.pi * (10e9 * start + BANDS["b0_hi"] * (time - start)))
    runs["b0_hi"] = (time, 0.5 * np.sin(phase))
    figures, _ = measure.tune_figures(runs, 0.1)
    assert figures["f_max_ghz"] == pytest.approx(14.8, rel=1e-4)


def test_tune_figures_run_too_short_for_100_periods_fails():
    # 99 periods of the lowest edge after the start of the average
    runs = tune_runs(BANDS)
    stop = measure.TUNE_START_S + 99.5 / BANDS["b3_lo"]
    runs["b3_lo"] = sine(BANDS["b3_lo"], 0.5, stop, step=1e-12)
    with pytest.raises(MeasureError, match="fewer than 100"):
        measure.tune_figures(runs, 0.1)
    runs["b3_lo"] = sine(BANDS["b3_lo"], 0.5, stop + 2 / BANDS["b3_lo"], step=1e-12)
    figures, _ = measure.tune_figures(runs, 0.1)
    assert figures["f_min_ghz"] == pytest.approx(12.4, rel=1e-4)


# STRESS OVER THE WHOLE RUN

def with_search_spike(vectors, device, peak):
    """Raise one device's Vce to peak during the search, between on and done."""
    time = vectors["time"]
    search = (time > 40e-9) & (time < 41e-9)
    vectors[f"@{device}[vbe]"] = np.where(search, vectors[f"@{device}[vbc]"] + peak, vectors[f"@{device}[vbe]"])
    return vectors


@pytest.mark.parametrize("device, other", [("q.xdut.xa.q1", "q.xdut.xb.q2"), ("q.xdut.xb.q2", "q.xdut.xa.q1")])
def test_cal_run_stress_sees_the_search(device, other):
    vectors = with_search_spike(cal_vectors(vce_peaks=(1.3, 1.3)), device, 1.62)
    vectors = with_search_spike(vectors, other, 1.55)
    figures, notes = measure.cal_figures(vectors, 1.2, DEVICES)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert figures["vce_run_v"] == pytest.approx(1.62)
    assert notes["vce_run_device"] == device


def test_cal_run_stress_forward_junction():
    vectors = cal_vectors()
    time = vectors["time"]
    vectors["@q.xdut.xb.q2[vbc]"] = np.where((time > 12.5e-9) & (time < 13e-9), 0.6, -0.2)
    figures, notes = measure.cal_figures(vectors, 1.2, DEVICES)
    assert figures["vbc_run_v"] == pytest.approx(0.6)
    assert notes["vbc_run_device"] == "q.xdut.xb.q2"
    assert figures["vbc_max_v"] == pytest.approx(-0.2)


# CORE FIGURES

def core_run(start, rise=2e-9, peak=0.5, stop=40e-9, on_at=5e-9):
    """Tank swing that grows linearly from on + start - rise and is flat from on + start."""
    time = np.arange(0, stop, STEP)
    growth = np.clip((time - (on_at + start - rise)) / rise, 0.0, 1.0)
    tank = peak * growth * np.sin(2 * np.pi * 13.5e9 * time)
    return {"time": time, "v(outp)": 3.3 + tank / 2, "v(outn)": 3.3 - tank / 2,
            "v(on)": np.where(time >= on_at, 1.2, 0.0)}


def test_core_known_start_times():
    figures, _ = measure.core_figures({"band3": core_run(12e-9), "band0": core_run(6e-9)}, 1.2)
    assert figures["start_band3_ns"] == pytest.approx(12 - 0.2, abs=0.2)
    assert figures["start_band0_ns"] == pytest.approx(6 - 0.2, abs=0.2)
    assert figures["start_ok"] == 1


@pytest.mark.parametrize("slow", ["band3", "band0"])
def test_core_late_start_in_either_band_fails(slow):
    runs = {"band3": core_run(8e-9), "band0": core_run(8e-9)}
    runs[slow] = core_run(25e-9)
    figures, _ = measure.core_figures(runs, 1.2)
    assert figures[f"start_{slow}_ns"] == pytest.approx(25 - 0.2, abs=0.2)
    assert figures["start_ok"] == 0


def test_core_start_is_counted_from_on():
    figures, _ = measure.core_figures({"band3": core_run(10e-9, on_at=9e-9), "band0": core_run(10e-9)}, 1.2)
    assert figures["start_band3_ns"] == pytest.approx(figures["start_band0_ns"], abs=0.1)


def test_core_no_oscillation_is_no_start():
    quiet = core_run(10e-9, peak=1e-4)
    figures, notes = measure.core_figures({"band3": quiet, "band0": core_run(10e-9)}, 1.2)
    assert figures["start_ok"] == 0
    assert "start_band3_ns" not in figures and "band3" in notes


def test_core_missing_run_fails():
    with pytest.raises(MeasureError):
        measure.core_figures({"band3": core_run(10e-9)}, 1.2)


def test_core_missing_on_fails():
    run = core_run(10e-9)
    del run["v(on)"]
    with pytest.raises(MeasureError):
        measure.core_figures({"band3": run, "band0": core_run(10e-9)}, 1.2)


# PROBE LIST AGAINST THE SIMULATED NETLIST

def test_cal_device_without_vectors_fails():
    with pytest.raises(MeasureError, match="no junction vectors"):
        measure.cal_figures(cal_vectors(), 1.2, DEVICES + ["q.xdut.xc.x74.qnpn13g2"])


def test_cal_constant_junction_fails():
    vectors = cal_vectors()
    vectors["@q.xdut.xb.q2[vbe]"] = np.zeros_like(vectors["time"])
    vectors["@q.xdut.xb.q2[vbc]"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="constant"):
        measure.cal_figures(vectors, 1.2, DEVICES)


def test_cal_saved_device_outside_the_netlist_fails():
    with pytest.raises(MeasureError, match="name no HBT"):
        measure.cal_figures(cal_vectors(), 1.2, DEVICES[:1])


def test_cal_empty_device_list_fails():
    with pytest.raises(MeasureError):
        measure.cal_figures(cal_vectors(), 1.2, [])


# TIME AVERAGES

def test_time_average_weighs_by_time_not_by_sample():
    # 1 mA for 9 ns in ten points, then 10 mA for 1 ns in a hundred points: 1.9 mA over time, 9.2 mA by sample
    time = np.concatenate([np.linspace(0, 9e-9, 10), np.linspace(9.01e-9, 10e-9, 100)])
    current = np.where(time <= 9e-9, 1e-3, 10e-3)
    assert measure.time_average(time, current, 0, 10e-9) == pytest.approx(1.9e-3, rel=0.01)
    assert np.mean(current) > 2 * 1.9e-3


def test_time_average_of_a_ramp_is_its_middle():
    time = np.sort(np.random.default_rng(1).uniform(0, 1, 500))
    time = np.concatenate([[0], time, [1]])
    assert measure.time_average(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2, rel=1e-6)


def test_time_average_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.time_average(time, time, 0.5, 1.5)


def test_cal_core_current_is_averaged_over_time():
    vectors = cal_vectors()
    time = vectors["time"]
    # crowd the final window's pulses: a point every 2 ps at 10 mA for the last 1 ns, 1 mA before
    pulse = np.where(time > 124e-9, 10e-3, 1e-3)
    vectors["@q.xdut.xcore.xcolpitts.xqhp.qnpn13g2[ic]"] = pulse
    vectors["@q.xdut.xcore.xcolpitts.xqhn.qnpn13g2[ic]"] = pulse
    figures, _ = measure.cal_figures(vectors, 1.2, DEVICES)
    assert figures["core_ma"] == pytest.approx(2 * (1 + 9 * 0.1), rel=0.02)


# SEARCH TRIALS

# code, swing at the strobe, 2 ns before it and 1 ns before it
TRIALS = [(16, 0.40, 0.44, 0.41), (24, 0.52, 0.50, 0.52), (20, 0.47, 0.47, 0.47), (18, 0.45, 0.46, 0.36),
          (19, 0.46, 0.43, 0.46)]


def trial_vectors(trials):
    """cal_vectors with a code and a tank swing of its own in each trial: the early level up to 1.5 ns
    before the strobe, the late level to 0.5 ns before it, then the strobe level. From the strobe on, the
    code already holds the next trial's bit."""
    vectors = cal_vectors(code=trials[-1][0])
    time = vectors["time"]
    envelope = np.where(time < 12.2e-9, 0.0, 0.45)
    codes = np.zeros_like(time, dtype=int)
    for index, (code, strobe, early, late) in enumerate(trials):
        edge = 32e-9 + 10e-9 * index
        envelope = np.where((time >= edge) & (time < edge + 3.5e-9), early / 2, envelope)
        envelope = np.where((time >= edge + 3.5e-9) & (time < edge + 4.5e-9), late / 2, envelope)
        envelope = np.where((time >= edge + 4.5e-9) & (time < edge + 10e-9), strobe / 2, envelope)
        codes = np.where(time >= edge, code, codes)
        codes = np.where(time >= edge + 5.2e-9, code | 1, codes)
    codes = np.where(time >= 82.2e-9, trials[-1][0], codes)
    tank = envelope * np.sin(2 * np.pi * 13.5e9 * time)
    vectors["v(xdut.outp)"], vectors["v(xdut.outn)"] = 3.3 + tank, 3.3 - tank
    for bit in range(5):
        vectors[f"v(code[{bit}])"] = np.where(codes >> bit & 1, 1.2, 0.0)
    return vectors


@pytest.mark.parametrize("trials", [TRIALS, TRIALS[::-1]])
def test_cal_trials_known_answers(trials):
    figures, _ = measure.cal_figures(trial_vectors(trials), 1.2, DEVICES)
    for index, (code, strobe, early, late) in enumerate(trials, start=1):
        assert figures[f"trial{index}_code"] == code
        assert figures[f"trial{index}_amp_v"] == pytest.approx(strobe, rel=0.01)
        assert figures[f"trial{index}_early_v"] == pytest.approx(early, rel=0.01)
        assert figures[f"trial{index}_late_v"] == pytest.approx(late, rel=0.01)
    assert figures["trial_min_amp_v"] == pytest.approx(0.40, rel=0.01)
    assert figures["trial_drift_pct"] == pytest.approx(100 * 0.04 / 0.40, rel=0.02)
    # the trial at 18 reads 0.45 V at its strobe and 0.36 V 1 ns before it
    assert figures["trial_final_drift_pct"] == pytest.approx(100 * 0.09 / 0.45, rel=0.02)
    assert "trial6_code" not in figures


def test_trial_without_a_strobe_fails():
    # one trial applied at the rising edge at 12 ns; the clock never falls again
    time = np.arange(0, 30e-9, STEP)
    clock = np.where(time >= 12e-9, 1.2, 0.0)
    tank = 0.2 * np.sin(2 * np.pi * 13.5e9 * time)
    with pytest.raises(MeasureError):
        measure.search_trials(time, tank, clock, lambda moment: 16, 0.6, 0.0, 29e-9)


# DISABLE BENCH

def disable_vectors(late_peak=1.3, drop_peak=1.3):
    """en high at 2.5 ns, low 27.5 to 37.5 ns, done at 115.2 ns, en low again at 125 ns; swing 0.45 V, then 0.48 V."""
    time = np.arange(0, 136e-9, STEP)
    enable = np.where(((time >= 2.5e-9) & (time < 27.5e-9)) | ((time >= 37.5e-9) & (time < 125e-9)), 1.2, 0.0)
    envelope = np.where((time >= 12.2e-9) & (time < 27.5e-9), 0.225, 0.0)
    envelope = np.where((time >= 52.2e-9) & (time < 125e-9), 0.24, envelope)
    tank = envelope * np.sin(2 * np.pi * 13.5e9 * time)
    vectors = {"time": time, "v(xdut.outp)": 3.3 + tank, "v(xdut.outn)": 3.3 - tank, "v(en)": enable,
               "v(done)": np.where((time >= 20e-9) & (time < 27.5e-9) | (time >= 115.2e-9) & (time < 125e-9), 1.2, 0.0)}
    for bit in range(5):
        vectors[f"v(code[{bit}])"] = np.where((time >= 115.2e-9) & (time < 125e-9) & bool(13 >> bit & 1), 1.2, 0.0)
    for name in DEVICES:
        vbc = np.where(time < 12.2e-9, -0.3, -0.2)
        vectors[f"@{name}[vbc]"] = vbc
        vectors[f"@{name}[vbe]"] = vbc + 1.2
    late = (time > 80e-9) & (time < 81e-9)
    vectors[f"@{DEVICES[1]}[vbe]"] = np.where(late, vectors[f"@{DEVICES[1]}[vbc]"] + late_peak, vectors[f"@{DEVICES[1]}[vbe]"])
    drop = (time > 126e-9) & (time < 127e-9)
    vectors[f"@{DEVICES[0]}[vbe]"] = np.where(drop, vectors[f"@{DEVICES[0]}[vbc]"] + drop_peak, vectors[f"@{DEVICES[0]}[vbe]"])
    return vectors


def test_disable_known_answers():
    figures, notes = measure.disable_figures(disable_vectors(late_peak=1.45, drop_peak=1.52), 1.2, DEVICES)
    assert figures["amp_before_v"] == pytest.approx(0.45, rel=0.01)
    assert figures["amp_after_v"] == pytest.approx(0.48, rel=0.01)
    assert figures["code"] == 13
    assert figures["vce_run_v"] == pytest.approx(1.52)
    assert notes["vce_run_device"] == DEVICES[0]
    assert figures["vce_drop_v"] == pytest.approx(1.52)
    assert figures["off_amp_v"] == pytest.approx(0, abs=1e-9)


def test_disable_worst_device_in_either_order():
    figures, notes = measure.disable_figures(disable_vectors(late_peak=1.55, drop_peak=1.41), 1.2, DEVICES)
    assert figures["vce_run_v"] == pytest.approx(1.55)
    assert notes["vce_run_device"] == DEVICES[1]
    assert figures["vce_drop_v"] == pytest.approx(1.41)


def test_disable_without_the_second_drop_fails():
    vectors = disable_vectors()
    vectors["v(en)"] = np.where(vectors["time"] >= 37.5e-9, 1.2, vectors["v(en)"])
    with pytest.raises(MeasureError):
        measure.disable_figures(vectors, 1.2, DEVICES)
