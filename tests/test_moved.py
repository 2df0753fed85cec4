import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import hold  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 2e-12
VDDD = 1.2
DEVICES = ["q.xdut.xcore.xcolpitts.xqhp.qnpn13g2", "q.xdut.xbias.xq3.qnpn13g2"]

# STATE SCHEDULE of the moved bench: (start, vtune as a share of vcc, vcc, differential swing)
SCHEDULE = [(0, 0.5, 3.135, 0.96), (95e-9, 0.0, 3.135, 0.80), (107e-9, 1.0, 3.135, 1.12)]


def ramped(time, levels):
    """Piecewise-constant levels joined by 1 ns ramps, as the deck's sources are."""
    starts = [start for start, _ in levels]
    values = [value for _, value in levels]
    points_t, points_v = [0.0], [values[0]]
    for start, value in zip(starts[1:], values[1:]):
        points_t += [start, start + 1e-9]
        points_v += [points_v[-1], value]
    return np.interp(time, points_t, points_v)


def moved_vectors(schedule=SCHEDULE, code=12, code_after=None, vce_peak=1.45, peak_at=110e-9):
    time = np.arange(0, 119e-9, STEP)
    supply = ramped(time, [(start, vcc) for start, _, vcc, _ in schedule])
    tune = ramped(time, [(start, share * vcc) for start, share, vcc, _ in schedule])
    swing = ramped(time, [(start, amp) for start, _, _, amp in schedule])
    swing = np.where(time < 12e-9, 0.0, swing)
    tank = swing / 2 * np.sin(2 * np.pi * 13.5e9 * time)

    def step(at):
        return np.where(time >= at, VDDD, 0.0)

    vectors = {"time": time, "v(xdut.outp)": 3.3 + tank, "v(xdut.outn)": 3.3 - tank, "v(en)": step(2.6e-9),
               "v(xdut.on)": step(5.2e-9), "v(done)": step(75.2e-9), "v(vcc)": supply, "v(tune_source)": tune}
    for bit in range(5):
        high = step(75.2e-9) if code >> bit & 1 else np.zeros_like(time)
        if code_after is not None:
            high = np.where(time > 110e-9, VDDD if code_after >> bit & 1 else 0.0, high)
        vectors[f"v(code[{bit}])"] = high
    for index, name in enumerate(DEVICES):
        vbc = -0.2 + 0.05 * index + 0.01 * np.sin(1e9 * time)
        vce = 1.2 + (vce_peak - 1.2) * np.exp(-((time - peak_at) / 1e-9) ** 2) if index == 0 else 1.1 + 0 * time
        vectors[f"@{name}[vbc]"] = vbc
        vectors[f"@{name}[vbe]"] = vbc + vce
    return vectors


def read_states(schedule, t_held=75.2e-9):
    vectors = moved_vectors(schedule)
    tank = vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"]
    return measure.held_states(vectors["time"], tank, vectors["v(tune_source)"], vectors["v(vcc)"], t_held)


# PLATEAUS

def test_plateaus_between_ramps():
    time = np.arange(0, 40e-9, 0.1e-9)
    level = ramped(time, [(0, 1.0), (10e-9, 0.0), (25e-9, 2.0)])
    found = measure.plateaus(time, [level])
    assert len(found) == 3
    assert found[0][1] == pytest.approx(10e-9, abs=0.2e-9)
    assert found[1] == pytest.approx((11e-9, 25e-9), abs=0.2e-9)
    assert found[2][0] == pytest.approx(26e-9, abs=0.2e-9)


def test_plateaus_see_a_move_of_either_level():
    time = np.arange(0, 40e-9, 0.1e-9)
    still = np.ones_like(time)
    moving = ramped(time, [(0, 1.0), (20e-9, 1.3)])
    assert len(measure.plateaus(time, [still, moving])) == 2
    assert len(measure.plateaus(time, [moving, still])) == 2


# STATES

def test_held_states_known_swings_and_labels():
    states = read_states(SCHEDULE)
    labels = [label for label, _, _ in states]
    assert labels == ["tunemid", "tune0", "tunevcc"]
    for (_, swing, _), (_, _, _, expected) in zip(states, SCHEDULE):
        assert swing == pytest.approx(expected, rel=5e-3)
    assert states[0][2] == pytest.approx((85.2e-9, 95e-9), abs=1e-12)
    assert states[1][2][0] == pytest.approx(100e-9, abs=5e-12)


def test_held_states_share_follows_the_supply():
    schedule = [(0, 0.5, 3.135, 0.96), (95e-9, 0.5, 3.465, 1.0), (107e-9, 0.0, 3.465, 0.8)]
    with pytest.raises(MeasureError, match="tunemid comes twice"):
        read_states(schedule)


def test_held_states_vtune_between_the_labels_fails():
    schedule = list(SCHEDULE)
    schedule[1] = (95e-9, 0.3, 3.135, 0.8)
    with pytest.raises(MeasureError, match="0.300"):
        read_states(schedule)


def test_held_states_repeated_state_fails():
    schedule = list(SCHEDULE)
    schedule[2] = (107e-9, 0.5, 3.135, 1.12)
    with pytest.raises(MeasureError, match="tunemid comes twice"):
        read_states(schedule)


def test_held_states_order_follows_the_run():
    schedule = list(SCHEDULE)
    schedule[1], schedule[2] = (95e-9, 1.0, 3.135, 1.12), (107e-9, 0.0, 3.135, 0.8)
    states = read_states(schedule)
    assert [(label, round(swing, 2)) for label, swing, _ in states][:3] == [
        ("tunemid", 0.96), ("tunevcc", 1.12), ("tune0", 0.8)]


def test_held_states_move_before_the_window_fails():
    with pytest.raises(MeasureError):
        read_states(SCHEDULE, t_held=96e-9)


@pytest.mark.parametrize("order", [(0.8, 1.2), (1.2, 0.8)])
def test_swing_figures_in_either_order(order):
    states = [("a", order[0], (0, 1)), ("b", 1.0, (1, 2)), ("c", order[1], (2, 3))]
    figures = measure.swing_figures(states, 1.0)
    assert figures["amp_min_v"] == pytest.approx(0.8)
    assert figures["amp_max_v"] == pytest.approx(1.2)
    assert figures["swing_drop_pct"] == pytest.approx(20.0)
    assert figures["swing_rise_pct"] == pytest.approx(20.0)


def test_swing_figures_change_has_its_sign():
    figures = measure.swing_figures([("a", 1.05, (0, 1)), ("b", 1.1, (1, 2))], 1.0)
    assert figures["swing_drop_pct"] == pytest.approx(-5.0)
    assert figures["swing_rise_pct"] == pytest.approx(10.0)


# MOVED BENCH

def test_moved_figures_known_answers():
    figures, notes = measure.moved_figures(moved_vectors(), VDDD, DEVICES)
    assert figures["code"] == 12
    assert figures["amp_cal_v"] == pytest.approx(0.96, rel=5e-3)
    assert figures["amp_tune0_v"] == pytest.approx(0.80, rel=5e-3)
    assert figures["amp_tunevcc_v"] == pytest.approx(1.12, rel=5e-3)
    assert figures["amp_min_v"] == pytest.approx(0.80, rel=5e-3)
    assert figures["amp_max_v"] == pytest.approx(1.12, rel=5e-3)
    assert figures["swing_drop_pct"] == pytest.approx(100 * (1 - 0.80 / 0.96), abs=0.6)
    assert figures["vce_moved_v"] == pytest.approx(1.45, abs=1e-3)
    assert notes["vce_moved_device"] == DEVICES[0]
    assert figures["vbc_moved_v"] == pytest.approx(-0.14, abs=1e-3)


def test_moved_stress_before_done_is_not_counted():
    figures, _ = measure.moved_figures(moved_vectors(vce_peak=1.7, peak_at=40e-9), VDDD, DEVICES)
    assert figures["vce_moved_v"] == pytest.approx(1.2, abs=1e-3)


def test_moved_code_that_changes_fails():
    with pytest.raises(MeasureError, match="code moved"):
        measure.moved_figures(moved_vectors(code_after=13), VDDD, DEVICES)


def test_moved_search_away_from_mid_tuning_fails():
    schedule = list(SCHEDULE)
    schedule[0] = (0, 1.0, 3.135, 0.96)
    schedule[2] = (107e-9, 0.5, 3.135, 1.12)
    with pytest.raises(MeasureError, match="not at vtune"):
        measure.moved_figures(moved_vectors(schedule), VDDD, DEVICES)


def test_moved_missing_vector_fails():
    vectors = moved_vectors()
    del vectors["v(tune_source)"]
    with pytest.raises(MeasureError):
        measure.moved_figures(vectors, VDDD, DEVICES)


# HOLD BENCH

@pytest.mark.parametrize("temp, vdd, expected", [
    (-40, 3.135, {"temp": (85, 3.135), "temp_supply": (85, 3.465), "supply": (-40, 3.465)}),
    (85, 3.135, {"temp": (-40, 3.135), "temp_supply": (-40, 3.465), "supply": (85, 3.465)}),
    (-40, 3.465, {"temp": (85, 3.465), "temp_supply": (85, 3.135), "supply": (-40, 3.135)}),
    (27, 3.3, {"temp": (85, 3.3), "temp_supply": (85, 3.465), "supply": (27, 3.465)})])
def test_hold_cases(temp, vdd, expected):
    assert hold.cases(temp, vdd) == expected


def test_hold_header_temperature_and_supply_replaced():
    text = "* corner\n.option seed=1\n.temp 85\n.param vdd=3.135\n.param vddd=1.08\n"
    lines = hold.header_at(text, -40, 3.465).splitlines()
    assert lines[2:] == [".temp -40", ".param vdd=3.465", ".param vddd=1.08"]


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=3.3\n", ".temp 27\n.temp 85\n.param vdd=3.3\n",
                                  ".temp 27\n.param vddd=1.2\n"])
def test_hold_header_without_one_temperature_and_supply_fails(text):
    with pytest.raises(MeasureError):
        hold.header_at(text, -40, 3.3)


def test_hold_flattened_inlines_own_files_and_keeps_kit_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.sp").write_text("r1 a b 1k\n.include ../probes.sp\n")
    (tmp_path / "probes.sp").write_text(".save v(a)\n")
    (tmp_path / "top.sp").write_text("Title\n.include sub/inner.sp\n.include $PDK_ROOT/cells.spice\n"
                                     "sim_args=[\"$ROOT/build/x.vvp\"]\n")
    monkeypatch.chdir(tmp_path)
    lines = hold.flattened(tmp_path / "top.sp", skip={"probes.sp"})
    assert lines == ["Title", "r1 a b 1k", ".include /kit/cells.spice", "sim_args=[\"./build/x.vvp\"]"]


def test_hold_flattened_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "top.sp").write_text("Title\n.include gone.sp\n")
    with pytest.raises(OSError):
        hold.flattened(tmp_path / "top.sp")
