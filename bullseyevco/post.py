"""Figures of the oscillator benches, from the waveforms each deck writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import (
    WaveformError,
    frequency,
    read_wrdata,
    settle_time,
    swing,
    time_to_swing,
)

TARGETS_MHZ = {0: 904.3, 1: 925.7}
SWING_VPP = 0.8
SETTLE_SHARE = 0.5
# a loop gain of 0.99 loses about 5 % of its swing in 15 ns
SWING_DROP = 0.02
# the last 30 ns of a long hold, 27 cycles
SETTLED_WINDOW = 30e-9
# ten cycles of the oscillation, so its ripple averages out of the tail current
TAIL_WINDOW = 10e-9


def report(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise WaveformError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def column(data, name, path):
    if name not in data:
        raise WaveformError(f"{path}: no vector {name!r} (has {', '.join(data)})")
    return data[name]


def enable_edge(time, enable):
    """Time at which the enable input first rises through half its final level."""
    level = 0.5 * enable[-1]
    if level <= 0:
        raise WaveformError("enable never rises")
    index = np.nonzero(enable >= level)[0]
    if len(index) == 0 or index[0] == 0:
        raise WaveformError("enable has no rising edge inside the run")
    first = index[0]
    fraction = (level - enable[first - 1]) / (enable[first] - enable[first - 1])
    return time[first - 1] + fraction * (time[first] - time[first - 1])


def codes(data, path):
    """Bank code at each sample, from the four bit inputs at half their high level.

    Bits that never rise above 0.3 V all read low, so a run that stays at code 0
    still gives a code.
    """
    bits = [column(data, f"v(b{bit})", path) for bit in range(4)]
    high = max(float(np.max(bit)) for bit in bits)
    threshold = max(0.5 * high, 0.3)
    return sum((bit > threshold).astype(int) << index for index, bit in enumerate(bits))


def segments(time, key):
    """(start, stop, value) of each run of equal key values, in time order."""
    change = np.nonzero(np.diff(key) != 0)[0]
    starts = np.concatenate(([0], change + 1))
    stops = np.concatenate((change, [len(key) - 1]))
    return [(time[a], time[b], key[a]) for a, b in zip(starts, stops)]


def holding_frequency(time, value, start, stop):
    """Frequency between start and stop, taken only while the oscillation holds.

    The swing must reach SWING_VPP in both halves of the window and must not fall
    from the first half to the second by more than SWING_DROP, because a code whose
    loop gain has fallen below one still rings cleanly for tens of cycles.
    """
    middle = 0.5 * (start + stop)
    early = swing(time, value, start, middle)
    late = swing(time, value, middle, stop)
    if min(early, late) < SWING_VPP:
        raise WaveformError(
            f"swing {early:.3f} then {late:.3f} Vpp between {start * 1e9:.1f} and {stop * 1e9:.1f} ns,"
            f" below {SWING_VPP} Vpp, so the oscillator is not running"
        )
    if late < (1.0 - SWING_DROP) * early:
        raise WaveformError(
            f"swing falls from {early:.3f} to {late:.3f} Vpp between {start * 1e9:.1f} and"
            f" {stop * 1e9:.1f} ns, so the oscillator is dying"
        )
    return frequency(time, value, start, stop)


def segment_frequency(time, value, start, stop):
    """Frequency over the later part of a segment, after the code or supply step settles."""
    return holding_frequency(time, value, start + SETTLE_SHARE * (stop - start), stop)


def settled_frequency(time, value, start, stop):
    """Frequency over the later half of a segment, but never more than its last SETTLED_WINDOW.

    A long hold, such as the start-up hold at code 0, is read at its end, because
    the varactor gates still settle for a few hundred nanoseconds after enable.
    """
    return holding_frequency(time, value, max(start + SETTLE_SHARE * (stop - start), stop - SETTLED_WINDOW), stop)


# start-up and swing at codes 0 and 15
def startup(directory):
    times = []
    swings = []
    for code in (0, 15):
        path = directory / f"startup_code{code}.data"
        report(f"reading {path}")
        data = read_wrdata(path)
        time = data["time"]
        diff = column(data, "vd", path)
        edge = enable_edge(time, column(data, "v(en)", path))
        reach = time_to_swing(time, diff, SWING_VPP, after=edge)
        settled = swing(time, diff, time[-1] - 50e-9, time[-1])
        report(f"code {code}: {reach * 1e9:.1f} ns to {SWING_VPP} Vpp, {settled:.3f} Vpp settled")
        times.append(reach)
        swings.append(settled)
    figure("t_swing_ns", max(times) * 1e9)
    figure("swing_vpp", min(swings))


def code_frequencies(time, diff, code):
    """Frequency of each code segment, in MHz, keyed by code."""
    result = {}
    for start, stop, value in segments(time, code):
        if stop - start < 40e-9:
            continue
        if int(value) in result:
            raise WaveformError(f"code {int(value)} appears twice")
        result[int(value)] = settled_frequency(time, diff, start, stop) / 1e6
    return result


# band coverage at 0.6 V tune
def band(directory):
    path = directory / "band.data"
    report(f"reading {path}")
    data = read_wrdata(path)
    time = data["time"]
    diff = column(data, "vd", path)
    found = code_frequencies(time, diff, codes(data, path))
    missing = sorted(set(range(16)) - set(found))
    if missing:
        raise WaveformError(f"{path}: no segment for codes {missing}")
    series = [found[code] for code in range(16)]
    for code, value in enumerate(series):
        report(f"code {code:2d}: {value:.2f} MHz")
    steps = [series[code] - series[code + 1] for code in range(15)]
    figure("f_top_mhz", max(series))
    figure("f_bottom_mhz", min(series))
    figure("step_min_mhz", min(steps))
    figure("step_max_mhz", max(steps))


def tuning_table(data, path):
    """Frequency in MHz keyed by (tune volts, code), from the tuning bench's waveforms."""
    time = data["time"]
    diff = column(data, "vd", path)
    tune = column(data, "v(tune_in)", path)
    code = codes(data, path)
    step = np.round((tune - 0.2) / 0.4).astype(int)
    flat = (np.abs(tune - (0.2 + 0.4 * step)) < 0.01) & (step >= 0) & (step <= 2)
    key = np.where(flat, step * 16 + code, -1)
    table = {}
    for start, stop, value in segments(time, key):
        if value < 0 or stop - start < 40e-9:
            continue
        level, bank_code = divmod(int(value), 16)
        table[(round(0.2 + 0.4 * level, 1), bank_code)] = settled_frequency(time, diff, start, stop) / 1e6
    return table


# tuning over 0.2-1.0 V at every code
def tuning(directory):
    path = directory / "tuning.data"
    report(f"reading {path}")
    table = tuning_table(read_wrdata(path), path)
    ups = []
    downs = []
    for bank_code in range(16):
        try:
            low, mid, high = (table[(volts, bank_code)] for volts in (0.2, 0.6, 1.0))
        except KeyError as missing:
            raise WaveformError(f"{path}: no segment at {missing.args[0]}") from None
        up = max(low, high) - mid
        down = mid - min(low, high)
        report(f"code {bank_code:2d}: {low:.2f} / {mid:.2f} / {high:.2f} MHz, up {up:.2f}, down {down:.2f}")
        ups.append(up)
        downs.append(down)
    figure("up_mhz", min(ups))
    figure("down_mhz", min(downs))


# supply pushing at code 8
# The two low-supply readings bracket the high one, so their mean cancels a drift
# linear in time. Within 600 ns of enable the frequency still drifts by more than
# a step moves it, so the figure is not the settled pushing.
def pushing(directory):
    path = directory / "pushing.data"
    report(f"reading {path}")
    data = read_wrdata(path)
    time = data["time"]
    diff = column(data, "vd", path)
    supply = column(data, "v(vdd)", path)
    nominal = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(nominal):
        raise WaveformError("SIGNOFF_VDD is not set, so the supply steps cannot be found")
    key = np.round((supply - nominal) / 0.025).astype(int)
    flat = np.abs(supply - (nominal + 0.025 * key)) < 0.002
    key = np.where(flat, key, 99)
    readings = []
    for start, stop, value in segments(time, key):
        if value == 99 or stop - start < 40e-9 or value not in (-1, 1):
            continue
        readings.append((int(value), segment_frequency(time, diff, start, stop) / 1e6))
    levels = [level for level, _ in readings]
    if levels != [-1, 1, -1]:
        raise WaveformError(f"{path}: supply steps {levels}, not -25, +25 and -25 mV")
    low = 0.5 * (readings[0][1] + readings[2][1])
    high = readings[1][1]
    report(f"{readings[0][1]:.3f} and {readings[2][1]:.3f} MHz at -25 mV, {high:.3f} MHz at +25 mV")
    figure("mhz_per_v", abs(high - low) / 0.05)


# calibration: frequency after the search
def high_side(text):
    """Read the range from its environment value, which a command-line sweep gives as 0.0 or 1.0."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = None
    if value not in (0.0, 1.0):
        raise WaveformError(f"SIGNOFF_HIGH_SIDE is {text!r}, not 0 or 1")
    return int(value)


def calibration(directory):
    path = directory / "calibration.data"
    report(f"reading {path}")
    target = TARGETS_MHZ[high_side(os.environ.get("SIGNOFF_HIGH_SIDE"))]
    data = read_wrdata(path)
    time = data["time"]
    diff = column(data, "vd", path)
    done = column(data, "v(cal_done)", path)
    fail = column(data, "v(cal_fail)", path)
    high = max(float(np.max(done)), float(np.max(fail)), 0.5)
    if np.any(done < 0.5 * high):
        raise WaveformError(f"{path}: cal_done is not high over the measured window")
    if np.any(fail > 0.5 * high):
        raise WaveformError(f"{path}: cal_fail is high, so the search failed")
    found = holding_frequency(time, diff, time[0], time[-1]) / 1e6
    final = codes(data, path)
    if np.any(final != final[-1]):
        raise WaveformError(f"{path}: the code changes inside the measured window")
    report(f"code {int(final[-1])}, {found:.3f} MHz against {target} MHz")
    figure("code", int(final[-1]))
    figure("f_mhz", found)
    figure("error_mhz", abs(found - target))


# supply power while oscillating
def power(directory):
    path = directory / "power.data"
    report(f"reading {path}")
    data = read_wrdata(path)
    time = data["time"]
    diff = column(data, "vd", path)
    watts = column(data, "supply_power", path)
    start = time[-1] - 200e-9
    settled = swing(time, diff, start, time[-1])
    if settled < SWING_VPP:
        raise WaveformError(f"{path}: swing {settled:.3f} Vpp, below {SWING_VPP} Vpp, so the oscillator is not running")
    keep = time >= start
    average = np.trapezoid(watts[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    report(f"{settled:.3f} Vpp while the power is averaged")
    figure("osc_mw", average * 1e3)


# bias start-up from the dead state
def bias_startup(directory):
    path = directory / "bias_startup.data"
    report(f"reading {path}")
    data = read_wrdata(path)
    time = data["time"]
    current = column(data, "i(vsense)", path)
    edge = enable_edge(time, column(data, "v(en)", path))
    average = np.abs(_centred_average(time, current, TAIL_WINDOW))
    keep = time <= time[-1] - TAIL_WINDOW / 2
    figure("t_settle_ns", settle_time(time[keep], average[keep], edge, 0.10) * 1e9)
    figure("i_tail_ma", float(np.mean(average[keep & (time > time[-1] - 20e-9)])) * 1e3)


def _centred_average(time, value, width):
    """Mean of value over width seconds centred on each sample, shortened at the ends.

    The signed current is averaged, not its magnitude, because the core draws its
    current in pulses at twice the oscillation frequency and the pulses can swing
    the current negative.
    """
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    low = np.maximum(time - width / 2, time[0])
    high = np.minimum(time + width / 2, time[-1])
    span = high - low
    span[span == 0] = np.inf
    return (np.interp(high, time, area) - np.interp(low, time, area)) / span


BENCHES = {
    "startup": startup,
    "band": band,
    "tuning": tuning,
    "pushing": pushing,
    "calibration": calibration,
    "bias_startup": bias_startup,
    "power": power,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a bench's figures from its waveforms")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("post: error: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[args.bench](Path(directory))
    except WaveformError as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
