"""Measurements and fits of the tank model, on signals with known answers."""

import math

import numpy as np
import pytest

from bullseyevco.model import (
    ModelError,
    core_limit,
    corner_header,
    describing_conductance,
    fit_bits,
    fit_tanh,
    oscillating_admittance,
    printed,
    tank_waveform,
    tuning_figures,
    window_mean,
    worst_figures,
    drive_sources,
    TUNE_VOLTS,
)

FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY


def tank(capacitance, conductance, amplitude=0.65, third=0.05, cycles=40, points=200):
    """A tank voltage with a third harmonic, and a block's current of known C and G."""
    time = np.arange(cycles * points + 1) / (points * FREQUENCY)
    voltage = amplitude * np.sin(OMEGA * time) + third * amplitude * np.sin(3 * OMEGA * time + 0.4)
    slope = amplitude * OMEGA * np.cos(OMEGA * time) + 3 * OMEGA * third * amplitude * np.cos(3 * OMEGA * time + 0.4)
    return time, voltage, capacitance * slope + conductance * voltage


# block admittance in an oscillating tank
def test_admittance_known_block():
    time, voltage, current = tank(1.25e-12, -5.1e-3)
    capacitance, conductance, amplitude, frequency = oscillating_admittance(time, current, voltage, time[-1])
    assert capacitance == pytest.approx(1.25e-12, rel=2e-3)
    assert conductance == pytest.approx(-5.1e-3, rel=2e-3)
    assert amplitude == pytest.approx(0.65, rel=2e-3)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_admittance_sign_follows_current():
    time, voltage, current = tank(1.25e-12, 2e-3)
    capacitance, conductance, _, _ = oscillating_admittance(time, -current, voltage, time[-1])
    assert capacitance == pytest.approx(-1.25e-12, rel=2e-3)
    assert conductance == pytest.approx(-2e-3, rel=2e-3)


def test_admittance_needs_whole_cycles():
    time, voltage, current = tank(1e-12, 0.0, cycles=5)
    with pytest.raises(ModelError):
        oscillating_admittance(time, current, voltage, time[-1])


def test_admittance_needs_oscillation():
    time, voltage, current = tank(1e-12, 0.0, amplitude=1e-4)
    with pytest.raises(ModelError):
        oscillating_admittance(time, current, voltage, time[-1])


# tank waveform
def test_waveform_terms():
    time, voltage, _ = tank(1e-12, 0.0)
    mean = 0.3 + 0.02 * np.sin(2 * OMEGA * time + 1.0)
    frequency, difference, level = tank_waveform(time, voltage, mean, time[-1])
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    first = dict((harmonic, (amplitude, phase)) for harmonic, amplitude, phase in difference)
    assert first[1][0] == pytest.approx(0.65, rel=2e-3)
    assert first[3][0] == pytest.approx(0.0325, rel=1e-2)
    assert math.remainder(first[3][1] - 0.4, 2 * math.pi) == pytest.approx(0.0, abs=2e-2)
    terms = dict((harmonic, (amplitude, phase)) for harmonic, amplitude, phase in level)
    assert terms[0][0] == pytest.approx(0.3, rel=1e-3)
    assert terms[2][0] == pytest.approx(0.02, rel=1e-2)


# varactor curve
def test_tanh_fit_recovers_curve():
    volts = np.array(TUNE_VOLTS)
    values = 1.8e-12 + 0.85e-12 * np.tanh((volts - 0.55) / 0.3)
    mid, span, centre, width = fit_tanh(volts, values, anchor=0.6)
    assert mid == pytest.approx(1.8e-12, rel=1e-2)
    assert span == pytest.approx(0.85e-12, rel=1e-2)
    assert centre == pytest.approx(0.55, abs=5e-3)
    assert width == pytest.approx(0.3, rel=2e-2)


def test_tanh_fit_passes_through_anchor():
    volts = np.array(TUNE_VOLTS)
    values = 1.8e-12 + 0.85e-12 * np.tanh((volts - 0.55) / 0.3) + 0.03e-12 * np.sin(9 * volts)
    mid, span, centre, width = fit_tanh(volts, values, anchor=0.6)
    at_anchor = mid + span * math.tanh((0.6 - centre) / width)
    assert at_anchor == pytest.approx(values[TUNE_VOLTS.index(0.6)], abs=2e-15)


def test_tanh_fit_refuses_too_few_points():
    with pytest.raises(ModelError):
        fit_tanh([0.2, 0.6, 1.0], [1.0, 2.0, 3.0])


# bank bits
def test_bits_exact_when_additive():
    weights = [3.6e-12, 0.11e-12, 0.22e-12, 0.44e-12, 0.88e-12]
    capacitance = [weights[0] + sum(weights[bit + 1] for bit in range(4) if code >> bit & 1) for code in range(16)]
    terms, _, residual = fit_bits(range(16), capacitance, [0.0] * 16)
    assert terms == pytest.approx(weights, rel=1e-9)
    balanced = (0, 3, 5, 6, 9, 10, 12, 15)
    terms, _, _ = fit_bits(balanced, [capacitance[code] for code in balanced], [0.0] * 8)
    assert terms == pytest.approx(weights, rel=1e-9)
    assert residual < 1e-20


def test_bits_spread_an_interaction():
    capacitance = [3.6e-12 + 0.1e-12 * code - (0.04e-12 if code == 15 else 0.0) for code in range(16)]
    terms, _, residual = fit_bits(range(16), capacitance, [0.0] * 16)
    assert 0 < residual < 0.04e-12
    assert terms[4] < 0.8e-12


def test_bits_need_codes_that_separate_them():
    with pytest.raises(ModelError):
        fit_bits((0, 1, 2, 3), [1.0] * 4, [0.0] * 4)
    with pytest.raises(ModelError):
        fit_bits((0, 1, 2, 4, 8), [1.0] * 4, [0.0] * 4)


# core current limit
def test_core_limit_inverts_describing_function():
    limit = core_limit(21e-3, 5.1e-3, 1.38)
    assert describing_conductance(21e-3, limit, 1.38) == pytest.approx(5.1e-3, rel=1e-6)
    # hard limiting: 4 I / (pi A)
    assert limit == pytest.approx(5.1e-3 * math.pi * 1.38 / 4, rel=0.05)


def test_core_limit_refuses_more_than_gm():
    with pytest.raises(ModelError):
        core_limit(5e-3, 6e-3, 1.0)
    with pytest.raises(ModelError):
        core_limit(21e-3, -1e-3, 1.0)


# band and tuning figures
def band_table(up_code3, down_code5):
    table = {}
    for code in range(16):
        centre = 960.0 - 6.0 * code
        up = up_code3 if code == 3 else 40.0
        down = down_code5 if code == 5 else 45.0
        for tune in TUNE_VOLTS:
            share = (0.6 - tune) / 0.4
            table[(code, tune)] = centre + (up * share if share > 0 else down * share)
    return table


def test_tuning_figures_pick_worst_code():
    figures = tuning_figures(band_table(31.0, 45.0))
    assert figures["tuning_up_mhz"] == pytest.approx(31.0)
    assert figures["tuning_down_mhz"] == pytest.approx(45.0)
    figures = tuning_figures(band_table(40.0, 29.0))
    assert figures["tuning_up_mhz"] == pytest.approx(40.0)
    assert figures["tuning_down_mhz"] == pytest.approx(29.0)
    assert figures["f_top_mhz"] == pytest.approx(960.0)
    assert figures["f_bottom_mhz"] == pytest.approx(870.0)
    assert figures["step_min_mhz"] == pytest.approx(6.0)


# run logs and headers
def test_printed_reads_one_value():
    assert printed("x\nfit coil_re = 2.5\n", "coil_re") == 2.5
    with pytest.raises(ModelError):
        printed("fit coil_re = 2.5\nfit coil_re = 2.6\n", "coil_re")
    with pytest.raises(ModelError):
        printed("fit coil_im = 1\n", "coil_re")
    with pytest.raises(ModelError):
        printed("fit coil_re = nan-ish\n", "coil_re")


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
"""


def test_corner_header_moves_every_library():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    text = corner_header(HEADER, corner)
    for expected in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp -40", ".param vdd=1.08"):
        assert expected in text
    assert "mos_tt" not in text and "_typ" not in text


def test_corner_header_refuses_a_garbled_header():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    with pytest.raises(ModelError):
        corner_header(HEADER.replace(".temp 27\n", ""), corner)


def test_worst_over_supplies_either_order():
    low = {"f_top_mhz": 950.0, "f_bottom_mhz": 870.0, "step_min_mhz": 5.0, "step_max_mhz": 7.0,
           "tuning_up_mhz": 40.0, "tuning_down_mhz": 45.0}
    high = {"f_top_mhz": 945.0, "f_bottom_mhz": 880.0, "step_min_mhz": 4.0, "step_max_mhz": 8.0,
            "tuning_up_mhz": 42.0, "tuning_down_mhz": 41.0}
    expected = {"f_top_mhz": 945.0, "f_bottom_mhz": 880.0, "step_min_mhz": 4.0, "step_max_mhz": 8.0,
                "tuning_up_mhz": 40.0, "tuning_down_mhz": 41.0}
    assert worst_figures([low, high]) == expected
    assert worst_figures([high, low]) == expected
    with pytest.raises(ModelError):
        worst_figures([])


def test_window_mean_of_a_sine():
    time = np.arange(20001) / (2000 * FREQUENCY)
    value = 0.3 + 0.2 * np.sin(OMEGA * time)
    assert window_mean(time, value, time[-1], FREQUENCY) == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(ModelError):
        window_mean(time, value, time[0], FREQUENCY)


def test_drive_reproduces_the_waveform():
    wave = (FREQUENCY, [(1, 0.65, 0.2), (3, 0.03, 1.0)], [(0, 0.3, 0.0), (2, 0.02, 0.5)])
    other = (0.9 * FREQUENCY, [(1, 0.6, 0.0)], [(0, 0.31, 0.0)])
    lines = drive_sources([wave, other])
    assert len(lines) == 2 and lines[0].startswith("Bwave_p wave_p 0 v = ")
    expression = lines[0].split(" v = ", 1)[1]
    at = 3.1e-9
    value = eval(expression, {"sin": math.sin, "tanh": math.tanh, "time": at, "t_high": 1e-6})
    expected = 0.3 + 0.02 * math.sin(2 * OMEGA * at + 0.5) + 0.5 * (0.65 * math.sin(OMEGA * at + 0.2)
                                                                    + 0.03 * math.sin(3 * OMEGA * at + 1.0))
    assert value == pytest.approx(expected, rel=1e-5)
