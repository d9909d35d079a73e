"""Bench figures from synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from pathlib import Path

from bullseyevco import post
from bullseyevco.waveform import WaveformError, read_wrdata

from cases import synthetic

CASES = Path(__file__).parent / "cases"


def run(bench, directory, capsys, **environment):
    code = post.main([bench, "--dir", str(directory)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def write_startup(directory, code, rate, amplitude):
    time, value, enable = synthetic.growing(915e6, 1e-3, amplitude, rate, 300e-9, 20e-9)
    synthetic.write(directory / f"startup_code{code}.data", {"time": time, "vd": value, "v(en)": enable})
    return math.log(0.4 / 1e-3) / rate


# start-up picks the slower time and the smaller swing, in both orders
@pytest.mark.parametrize("slow_code", [0, 15])
def test_startup_picks_worst(tmp_path, capsys, slow_code):
    fast_code = 15 - slow_code
    slow = write_startup(tmp_path, slow_code, 1 / 15e-9, 0.5)
    write_startup(tmp_path, fast_code, 1 / 8e-9, 0.7)
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    period_ns = 1e9 / 915e6
    assert slow * 1e9 <= figures["t_swing_ns"] <= slow * 1e9 + 2 * period_ns
    assert figures["swing_vpp"] == pytest.approx(1.0, rel=5e-3)


def test_startup_swing_from_the_other_code(tmp_path, capsys):
    write_startup(tmp_path, 0, 1 / 8e-9, 0.7)
    write_startup(tmp_path, 15, 1 / 8e-9, 0.42)
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    assert figures["swing_vpp"] == pytest.approx(0.84, rel=5e-3)


def test_startup_fails_when_swing_never_reached(tmp_path, capsys):
    write_startup(tmp_path, 0, 1 / 8e-9, 0.3)
    write_startup(tmp_path, 15, 1 / 8e-9, 0.3)
    code, figures, error = run("startup", tmp_path, capsys)
    assert code == 1
    assert "t_swing_ns" in error


def test_startup_fails_on_missing_file(tmp_path, capsys):
    write_startup(tmp_path, 0, 1 / 8e-9, 0.5)
    code, _, error = run("startup", tmp_path, capsys)
    assert code == 1
    assert "startup_code15.data: missing" in error


def band_frequencies(step_top=7.8, step_bottom=5.7):
    steps = np.linspace(step_top, step_bottom, 15)
    return 962.0 - np.concatenate(([0.0], np.cumsum(steps)))


def write_band(directory, megahertz):
    time, value, index = synthetic.stepped(np.asarray(megahertz) * 1e6, 60e-9)
    columns = {"time": time, "vd": value}
    columns.update(synthetic.bits(index))
    synthetic.write(directory / "band.data", columns)


def test_band_figures(tmp_path, capsys):
    megahertz = band_frequencies()
    write_band(tmp_path, megahertz)
    code, figures, _ = run("band", tmp_path, capsys)
    assert code == 0
    assert figures["f_top_mhz"] == pytest.approx(962.0, abs=0.05)
    assert figures["f_bottom_mhz"] == pytest.approx(megahertz[-1], abs=0.05)
    assert figures["step_max_mhz"] == pytest.approx(7.8, abs=0.05)
    assert figures["step_min_mhz"] == pytest.approx(5.7, abs=0.05)


def test_band_worst_steps_in_either_order(tmp_path, capsys):
    megahertz = band_frequencies(step_top=5.7, step_bottom=7.8)
    write_band(tmp_path, megahertz)
    code, figures, _ = run("band", tmp_path, capsys)
    assert code == 0
    assert figures["step_max_mhz"] == pytest.approx(7.8, abs=0.05)
    assert figures["step_min_mhz"] == pytest.approx(5.7, abs=0.05)


def test_band_reversal_is_negative(tmp_path, capsys):
    megahertz = band_frequencies()
    megahertz[8], megahertz[9] = megahertz[9], megahertz[8]
    write_band(tmp_path, megahertz)
    code, figures, _ = run("band", tmp_path, capsys)
    assert code == 0
    assert figures["step_min_mhz"] < 0
    assert figures["step_min_mhz"] == pytest.approx(megahertz[8] - megahertz[9], abs=0.05)


# a code that rings down is refused, whether it is still above 0.8 Vpp or not
@pytest.mark.parametrize("start_vpp, time_constant, message", [(3.0, 100e-9, "dying"), (1.2, 27e-9, "not running")])
def test_band_refuses_a_dying_code(tmp_path, capsys, start_vpp, time_constant, message):
    time, value, index = synthetic.stepped(band_frequencies() * 1e6, 60e-9,
                                           decay={15: (start_vpp / 2, time_constant)})
    columns = {"time": time, "vd": value}
    columns.update(synthetic.bits(index))
    synthetic.write(tmp_path / "band.data", columns)
    code, figures, error = run("band", tmp_path, capsys)
    assert code == 1
    assert message in error
    assert "step_min_mhz" not in figures


def test_band_takes_a_slowly_settling_code(tmp_path, capsys):
    megahertz = band_frequencies()
    time, value, index = synthetic.stepped(megahertz * 1e6, 60e-9, decay={15: (0.6, 3e-6)})
    columns = {"time": time, "vd": value}
    columns.update(synthetic.bits(index))
    synthetic.write(tmp_path / "band.data", columns)
    code, figures, _ = run("band", tmp_path, capsys)
    assert code == 0
    assert figures["f_bottom_mhz"] == pytest.approx(megahertz[-1], abs=0.05)


def test_decaying_case_is_refused():
    data = read_wrdata(CASES / "decaying_915mhz.data")
    with pytest.raises(WaveformError, match="dying"):
        post.holding_frequency(data["time"], data["vd"], 10e-9, 40e-9)


def test_steady_case_gives_its_frequency():
    data = read_wrdata(CASES / "sine_915mhz.data")
    megahertz = post.holding_frequency(data["time"], data["vd"], 2e-9, 20e-9) / 1e6
    assert megahertz == pytest.approx(915.0, abs=0.05)


# a long hold is read at its end, where the start-up has settled
def test_band_reads_a_long_hold_at_its_end(tmp_path, capsys):
    megahertz = band_frequencies()
    hold = 400e-9
    step = 50e-12
    time = np.arange(0.0, hold + 15 * 60e-9, step)
    index = np.where(time < hold, 0, np.minimum(1 + ((time - hold) // 60e-9).astype(int), 15))
    drift = np.where(time < hold, 40e6 * np.exp(-time / 50e-9), 0.0)
    phase = 2 * math.pi * np.cumsum(megahertz[index] * 1e6 + drift) * step
    columns = {"time": time, "vd": 0.6 * np.sin(phase)}
    columns.update(synthetic.bits(index))
    synthetic.write(tmp_path / "band.data", columns)
    code, figures, _ = run("band", tmp_path, capsys)
    assert code == 0
    assert figures["f_top_mhz"] == pytest.approx(megahertz[0], abs=0.05)
    assert figures["step_max_mhz"] == pytest.approx(7.8, abs=0.05)


def test_band_refuses_a_repeated_code(tmp_path, capsys):
    write_band(tmp_path, list(band_frequencies()) + [band_frequencies()[0]])
    code, _, error = run("band", tmp_path, capsys)
    assert code == 1
    assert "appears twice" in error


def test_band_fails_on_missing_code(tmp_path, capsys):
    write_band(tmp_path, band_frequencies()[:15])
    code, _, error = run("band", tmp_path, capsys)
    assert code == 1
    assert "[15]" in error


def write_tuning(directory, table):
    hold = 50e-9
    points = [(volts, bank) for volts in (0.2, 0.6, 1.0) for bank in range(16)]
    megahertz = [table(volts, bank) for volts, bank in points]
    time, value, index = synthetic.stepped(np.asarray(megahertz) * 1e6, hold)
    tune = np.array([points[i][0] for i in index])
    columns = {"time": time, "vd": value, "v(tune_in)": tune}
    columns.update(synthetic.bits(np.array([points[i][1] for i in index])))
    synthetic.write(directory / "tuning.data", columns)


# falling and rising tuning curves give the same figures, with the worst code at either end
@pytest.mark.parametrize("slope", [-1, 1])
@pytest.mark.parametrize("worst_last", [True, False])
def test_tuning_figures(tmp_path, capsys, slope, worst_last):
    def table(volts, bank):
        position = bank if worst_last else 15 - bank
        mid = 962 - 6 * bank
        up = 40 - position * 0.5
        down = 35 - position * 0.2
        if volts == 0.6:
            return mid
        rising = volts == 1.0
        return mid + up if rising == (slope > 0) else mid - down
    write_tuning(tmp_path, table)
    code, figures, _ = run("tuning", tmp_path, capsys)
    assert code == 0
    assert figures["up_mhz"] == pytest.approx(40 - 7.5, abs=0.1)
    assert figures["down_mhz"] == pytest.approx(35 - 3.0, abs=0.1)


def write_pushing(directory, nominal, megahertz_per_volt, drift=0.0, levels=(0, -1, 1, -1)):
    """Supply steps of 25 mV with a frequency that also drifts by drift MHz a segment."""
    supply_levels = [nominal + 0.025 * level for level in levels]
    megahertz = [915 + megahertz_per_volt * (level - nominal) + drift * index
                 for index, level in enumerate(supply_levels)]
    time, value, index = synthetic.stepped(np.asarray(megahertz) * 1e6, 100e-9)
    supply = np.array(supply_levels)[index]
    synthetic.write(directory / "pushing.data", {"time": time, "vd": value, "v(vdd)": supply})


# falling and rising pushing give the magnitude, and a steady drift cancels
@pytest.mark.parametrize("drift", [0.0, 0.4])
@pytest.mark.parametrize("slope", [-40.0, 20.0])
def test_pushing_magnitude(tmp_path, capsys, monkeypatch, slope, drift):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pushing(tmp_path, 1.2, slope, drift)
    code, figures, _ = run("pushing", tmp_path, capsys)
    assert code == 0
    assert figures["mhz_per_v"] == pytest.approx(abs(slope), rel=0.02)


def test_pushing_needs_its_three_steps(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_pushing(tmp_path, 1.2, 20.0, levels=(0, -1, 1))
    code, _, error = run("pushing", tmp_path, capsys)
    assert code == 1
    assert "not -25, +25 and -25 mV" in error


def test_pushing_needs_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_pushing(tmp_path, 1.2, 20.0)
    code, _, error = run("pushing", tmp_path, capsys)
    assert code == 1
    assert "SIGNOFF_VDD" in error


def write_calibration(directory, megahertz, final_code, done=1.2, fail=0.0):
    time, value = synthetic.sine(megahertz * 1e6, 0.5, 200e-9, step=20e-12)
    columns = {"time": time, "vd": value, "v(cal_done)": np.full(len(time), done),
               "v(cal_fail)": np.full(len(time), fail)}
    columns.update(synthetic.bits(np.full(len(time), final_code)))
    synthetic.write(directory / "calibration.data", columns)


@pytest.mark.parametrize("side, megahertz, error", [("0", 910.0, 5.7), ("1", 915.0, 10.7), ("0", 895.3, 9.0),
                                                     ("0.0", 910.0, 5.7), ("1.0", 915.0, 10.7)])
def test_calibration_error(tmp_path, capsys, monkeypatch, side, megahertz, error):
    monkeypatch.setenv("SIGNOFF_HIGH_SIDE", side)
    write_calibration(tmp_path, megahertz, 9)
    code, figures, _ = run("calibration", tmp_path, capsys)
    assert code == 0
    assert figures["error_mhz"] == pytest.approx(error, abs=0.02)
    assert figures["code"] == 9


def test_calibration_at_code_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HIGH_SIDE", "1")
    write_calibration(tmp_path, 930.0, 0)
    code, figures, _ = run("calibration", tmp_path, capsys)
    assert code == 0
    assert figures["code"] == 0
    assert figures["error_mhz"] == pytest.approx(4.3, abs=0.02)


def test_calibration_fails_without_done(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HIGH_SIDE", "0")
    write_calibration(tmp_path, 905.0, 9, done=0.0)
    code, _, error = run("calibration", tmp_path, capsys)
    assert code == 1
    assert "cal_done" in error


def test_calibration_fails_on_failed_search(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HIGH_SIDE", "0")
    write_calibration(tmp_path, 905.0, 8, fail=1.2)
    code, _, error = run("calibration", tmp_path, capsys)
    assert code == 1
    assert "cal_fail" in error


@pytest.mark.parametrize("side", ["0.5", "2", "high", ""])
def test_calibration_refuses_garbled_range(tmp_path, capsys, monkeypatch, side):
    monkeypatch.setenv("SIGNOFF_HIGH_SIDE", side)
    write_calibration(tmp_path, 905.0, 9)
    code, _, error = run("calibration", tmp_path, capsys)
    assert code == 1
    assert "SIGNOFF_HIGH_SIDE" in error


def test_calibration_needs_range(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HIGH_SIDE", raising=False)
    write_calibration(tmp_path, 905.0, 9)
    code, _, error = run("calibration", tmp_path, capsys)
    assert code == 1
    assert "SIGNOFF_HIGH_SIDE" in error


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["band"]) == 2


def write_power(directory, amplitude, milliwatts):
    time, value = synthetic.sine(915e6, amplitude, 500e-9, step=20e-12)
    ripple = 1e-3 * milliwatts * (1 + 0.3 * np.sin(2 * math.pi * 1.83e9 * time))
    synthetic.write(directory / "power.data", {"time": time, "vd": value, "supply_power": ripple})


def test_power_average(tmp_path, capsys):
    write_power(tmp_path, 0.6, 6.8)
    code, figures, _ = run("power", tmp_path, capsys)
    assert code == 0
    assert figures["osc_mw"] == pytest.approx(6.8, rel=5e-3)


def test_power_needs_oscillation(tmp_path, capsys):
    write_power(tmp_path, 0.2, 3.0)
    code, _, error = run("power", tmp_path, capsys)
    assert code == 1
    assert "not running" in error


def write_bias_startup(directory, milliamps, time_constant, ripple, sign=-1.0):
    """Tail current rising from enable at 20 ns, with a ripple at twice 915 MHz."""
    time = np.arange(0.0, 400e-9, 10e-12)
    enable = np.where(time < 20e-9, 0.0, 1.2)
    rise = np.where(time < 20e-9, 0.0, 1.0 - np.exp(-(time - 20e-9) / time_constant))
    current = 1e-3 * milliamps * rise * (1.0 + ripple * np.sin(2 * math.pi * 1.83e9 * time))
    synthetic.write(directory / "bias_startup.data", {"time": time, "i(vsense)": sign * current, "v(en)": enable})
    return time_constant * math.log(10) * 1e9


# a ripple larger than the current, which swings it negative, leaves the figures alone
@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("ripple", [0.0, 1.5])
def test_bias_startup_settling(tmp_path, capsys, sign, ripple):
    expected = write_bias_startup(tmp_path, 3.1, 20e-9, ripple, sign)
    code, figures, _ = run("bias_startup", tmp_path, capsys)
    assert code == 0
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=3.0)
    assert figures["i_tail_ma"] == pytest.approx(3.1, rel=0.01)


def test_bias_startup_slower_reference(tmp_path, capsys):
    expected = write_bias_startup(tmp_path, 2.4, 40e-9, 1.0)
    code, figures, _ = run("bias_startup", tmp_path, capsys)
    assert code == 0
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=3.0)
    assert figures["i_tail_ma"] == pytest.approx(2.4, rel=0.01)


def test_bias_startup_fails_on_missing_file(tmp_path, capsys):
    code, _, error = run("bias_startup", tmp_path, capsys)
    assert code == 1
    assert "bias_startup.data: missing" in error
