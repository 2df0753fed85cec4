import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# ECHOED FIGURES

def test_tagged_reads_rows():
    text = "Note: something\nsweep -0.5 5.1e-14\nsweep 0.0 6.2e-14\nbank 0 6.2e-14 0.85\n"
    assert model.tagged(text, "sweep", 2).tolist() == [[-0.5, 5.1e-14], [0.0, 6.2e-14]]


@pytest.mark.parametrize("text", ["", "sweep 0.1\n", "sweep 0.1 abc\n", "sweep 0.1 nan\n"])
def test_tagged_rejects_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        model.tagged(text, "sweep", 2)


# TANK

def parallel_tank(resistance, inductance, capacitance, hertz):
    omega = 2 * math.pi * hertz
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


def test_tank_loss_known_answer():
    inductance, capacitance, resistance = 0.6e-9, 232e-15, 470.0
    hertz = np.linspace(10e9, 18e9, 2001)
    resonance, found_r, found_q = model.tank_loss(hertz, parallel_tank(resistance, inductance, capacitance, hertz))
    expected_f = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert resonance == pytest.approx(expected_f, rel=2e-3)
    assert found_r == pytest.approx(resistance, rel=1e-2)
    assert found_q == pytest.approx(resistance / (2 * math.pi * expected_f * inductance), rel=2e-2)


def test_tank_loss_rejects_resonance_at_sweep_edge():
    hertz = np.linspace(15e9, 18e9, 301)
    with pytest.raises(MeasureError):
        model.tank_loss(hertz, parallel_tank(470.0, 0.6e-9, 232e-15, hertz))


# VARACTOR

CURVE = [41e-15, 7e-15, -0.22, 0.27, 22.6e-15, -0.33, 0.95]


def test_fit_varactor_recovers_curve():
    bias = np.arange(-2.8, 2.45, 0.1)
    found, worst = model.fit_varactor(bias, model.varactor_curve(CURVE, bias))
    assert worst < 0.1e-15
    assert model.varactor_curve(found, 0.5) == pytest.approx(model.varactor_curve(CURVE, 0.5), rel=1e-3)


def test_fit_varactor_rejects_flat_or_short_sweep():
    with pytest.raises(MeasureError):
        model.fit_varactor(np.arange(5.0), np.full(5, 40e-15))
    with pytest.raises(MeasureError):
        model.fit_varactor(np.arange(20.0), np.full(20, 40e-15))


def test_swing_capacitance_of_a_step_is_its_midpoint():
    step = [40e-15, 20e-15, 0.0, 1e-4, 0.0, 0.0, 1.0]
    assert model.swing_capacitance(step, 0.0, 0.5) == pytest.approx(50e-15, rel=1e-3)
    assert model.swing_capacitance(step, 1.0, 0.0) == pytest.approx(60e-15, rel=1e-6)
    # above the step by less than the swing: the low side is reached for a third of each period
    assert 50e-15 < model.swing_capacitance(step, 0.25, 0.5) < 60e-15


# TAIL AND AMPLITUDE

def test_tail_line_known_answer():
    codes = np.arange(32)
    fixed, lsb, worst = model.tail_line(codes, 3.3e-3 + 40e-6 * codes)
    assert fixed == pytest.approx(3.3e-3)
    assert lsb == pytest.approx(40e-6)
    assert worst < 1e-6


def test_tail_line_rejects_missing_codes_or_falling_current():
    with pytest.raises(MeasureError):
        model.tail_line(np.arange(31), 3.3e-3 + 40e-6 * np.arange(31))
    with pytest.raises(MeasureError):
        model.tail_line(np.arange(32), 3.3e-3 - 40e-6 * np.arange(32))


def test_amplitude_law_in_either_order():
    resistance = 470.0
    law = lambda current: 0.75 * resistance * (current - 1e-3)  # noqa: E731
    currents = [3.5e-3, 4.1e-3]
    forward = model.amplitude_law(currents, [law(i) for i in currents], resistance)
    backward = model.amplitude_law(currents[::-1], [law(i) for i in currents[::-1]], resistance)
    for found in (forward, backward):
        assert found[0] == pytest.approx(0.75)
        assert found[1] == pytest.approx(1e-3)


def test_amplitude_law_rejects_falling_amplitude():
    with pytest.raises(MeasureError):
        model.amplitude_law([3.5e-3, 4.1e-3], [1.0, 0.9], 470.0)


def test_worst_error_in_either_order():
    assert model.worst_error_pct([101.0, 99.5], [100.0, 100.0]) == pytest.approx(1.0)
    assert model.worst_error_pct([99.5, 101.0], [100.0, 100.0]) == pytest.approx(1.0)
    assert model.worst_error_pct([98.0], [100.0]) == pytest.approx(2.0)


def test_worst_error_rejects_unpaired_points():
    with pytest.raises(MeasureError):
        model.worst_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        model.worst_error_pct([], [])


# BAND CODES

def test_band_codes_reads_every_band_point():
    text = "cal_code = 12\nband_code 0 22\nband_code 1 12\nband_code 2 15\nband_code 3 3\n"
    assert model.band_codes(text) == {0: 22, 1: 12, 2: 15, 3: 3}


@pytest.mark.parametrize("text", [
    "band_code 0 22\nband_code 1 12\nband_code 2 15\n",
    "band_code 0 22\nband_code 1 12\nband_code 2 15\nband_code 3 3\nband_code 3 4\n",
    "band_code 0 22\nband_code 1 12\nband_code 2 15\nband_code 3 x\n",
])
def test_band_codes_rejects_missing_repeated_or_garbled(text):
    with pytest.raises(MeasureError):
        model.band_codes(text)


# THERMAL NOISE

def test_thermal_ratio_known_answer():
    kelvin, resistance = 300.0, 1000.0
    density = math.sqrt(4 * 1.380649e-23 * kelvin * resistance)
    assert model.thermal_ratio(density, resistance, kelvin, "r") == pytest.approx(1.0)
    assert model.thermal_ratio(1.04 * density, resistance, kelvin, "r") == pytest.approx(1.04)


@pytest.mark.parametrize("factor", [2.0, 0.5, math.sqrt(2.0)])
def test_thermal_ratio_rejects_too_much_or_too_little(factor):
    density = factor * math.sqrt(4 * 1.380649e-23 * 300.0 * 1000.0)
    with pytest.raises(MeasureError):
        model.thermal_ratio(density, 1000.0, 300.0, "r")


@pytest.mark.parametrize("density, resistance", [(0.0, 1000.0), (4e-9, 0.0), (4e-9, -5.0)])
def test_thermal_ratio_rejects_missing_values(density, resistance):
    with pytest.raises(MeasureError):
        model.thermal_ratio(density, resistance, 300.0, "r")
