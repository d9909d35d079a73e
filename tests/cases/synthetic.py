"""Synthetic oscillator waveforms with known answers, in ngspice wrdata form.

Run as a script, it writes sine_915mhz.data (0.9 Vpp, 20 ns) and
decaying_915mhz.data (1.4 Vpp falling with a 100 ns time constant, 40 ns) beside it.
"""

import math

import numpy as np


def write(path, columns):
    """Write named columns (time first) as ngspice wrdata with a header line."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def sine(frequency, amplitude, duration, step=20e-12, phase=0.3):
    time = np.arange(0.0, duration, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


def decaying(frequency, amplitude, time_constant, duration, step=20e-12):
    """Sine whose amplitude falls as exp(-t / time_constant), as a dying oscillator rings."""
    time, value = sine(frequency, amplitude, duration, step)
    return time, value * np.exp(-time / time_constant)


def growing(frequency, start_amplitude, final_amplitude, rate, duration, enable_at, step=20e-12):
    """Sine whose amplitude grows as exp(rate t) from the enable edge, then holds."""
    time = np.arange(0.0, duration, step)
    after = np.clip(time - enable_at, 0.0, None)
    envelope = np.minimum(start_amplitude * np.exp(rate * after), final_amplitude)
    envelope[time < enable_at] = 0.0
    value = envelope * np.sin(2 * math.pi * frequency * time)
    enable = np.where(time < enable_at - 50e-12, 0.0,
                      np.where(time > enable_at + 50e-12, 1.2, 1.2 * (time - enable_at + 50e-12) / 100e-12))
    return time, value, enable


def stepped(frequencies, hold, step=50e-12, amplitude=0.6, decay=None):
    """Phase-continuous sine that holds each frequency for hold seconds.

    decay maps a segment index to (amplitude at its start, time constant), so that
    segment rings down as a code whose loop gain has fallen below one.
    """
    time = np.arange(0.0, hold * len(frequencies), step)
    index = np.minimum((time // hold).astype(int), len(frequencies) - 1)
    phase = 2 * math.pi * np.cumsum(np.asarray(frequencies)[index]) * step
    envelope = np.full(len(time), amplitude)
    for segment, (start_amplitude, time_constant) in (decay or {}).items():
        inside = index == segment
        envelope[inside] = start_amplitude * np.exp(-(time[inside] - segment * hold) / time_constant)
    return time, envelope * np.sin(phase), index


def bits(codes, high=1.2):
    codes = np.asarray(codes)
    return {f"v(b{bit})": high * ((codes >> bit) & 1) for bit in range(4)}


if __name__ == "__main__":
    from pathlib import Path

    time, value = sine(915e6, 0.45, 20e-9)
    target = write(Path(__file__).with_name("sine_915mhz.data"), {"time": time, "vd": value})
    print(f"synthetic: wrote {target}")
    time, value = decaying(915e6, 0.7, 100e-9, 40e-9)
    target = write(Path(__file__).with_name("decaying_915mhz.data"), {"time": time, "vd": value})
    print(f"synthetic: wrote {target}")
