"""Fit of the oscillator's Verilog-A model from block runs, and the model's own runs."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from .post import code_frequencies, codes, figure, holding_frequency
from .waveform import WaveformError, read_wrdata, rising_crossings, swing

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "vco_tank.va"

F_FIT = 915e6
MEASURE_CYCLES = 10
# the core's own tank: bank and varactor at 0.6 V stood in for by an ideal
# capacitor at code 0 and at code 15, and 0.5 mS of their loss
C_REST = {0: 5.5e-12, 15: 7.2e-12}
R_REST = 2000.0
CORE_SWITCH = 140e-9
CORE_SUPPLY = 240e-9
CORE_STOP = 340e-9
# cycles each waveform is held before the last MEASURE_CYCLES are read
BANK_CYCLES = (20, 20, 20)
# a balanced set: each bit on in half of them, each pair of bits in a quarter
BANK_CODES = (0, 3, 5, 6, 9, 10, 12, 15)
VAR_CYCLES = (180, 140)
TUNE_VOLTS = tuple(round(0.2 + 0.1 * step, 1) for step in range(9))
SUPPLIES = (1.08, 1.2, 1.32)
# the worst of each band and tuning figure over the supplies
WORST = {"f_top_mhz": min, "f_bottom_mhz": max, "step_min_mhz": min, "step_max_mhz": max,
         "tuning_up_mhz": min, "tuning_down_mhz": min}
SUPPLY_STEP = 0.05

# model runs: the oscillator benches' trapezoidal step, read over a late window
MODEL_START_NS = 300
MODEL_WINDOW_NS = 40
MODEL_STEP = "35p"


class ModelError(Exception):
    """A fit or model run that cannot give a figure."""


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Fourier coefficients of a block's current
def exact_window(time, start, stop, *values):
    """Time and values between start and stop, with samples interpolated at both ends."""
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return [window] + [np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
                       for value in values]


def oscillating_admittance(time, current, voltage, stop, cycles=MEASURE_CYCLES):
    """(C, G, peak amplitude, frequency) of a block in an oscillating tank.

    The fundamental of the block's differential current is taken against the
    fundamental of the tank's differential voltage, over the last whole cycles
    of the voltage before stop.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    crossings = rising_crossings(time[time <= stop], voltage[time <= stop])
    if len(crossings) < cycles + 1:
        raise ModelError(f"the tank holds {max(len(crossings) - 1, 0)} whole cycles before"
                         f" {stop * 1e9:.1f} ns, fewer than {cycles}")
    start, stop = crossings[-cycles - 1], crossings[-1]
    if np.count_nonzero((time >= start) & (time <= stop)) < 20 * cycles:
        raise ModelError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns holds too few samples")
    window, voltage, current = exact_window(time, start, stop, voltage, current)
    omega = 2 * math.pi * cycles / (stop - start)
    phase = np.exp(-1j * omega * window)
    span = stop - start
    volts = np.trapezoid(voltage * phase, window) * 2 / span
    amps = np.trapezoid(current * phase, window) * 2 / span
    if abs(volts) < 1e-3:
        raise ModelError(f"the tank is not oscillating ({abs(volts) * 1e3:.2f} mV)")
    admittance_value = amps / volts
    return admittance_value.imag / omega, admittance_value.real, abs(volts), omega / (2 * math.pi)


HARMONICS = 5


def tank_waveform(time, voltage, mean, stop, cycles=MEASURE_CYCLES):
    """Frequency and Fourier terms of an oscillating tank over its last whole cycles.

    Returns (frequency, differential terms, mean terms), each term a (harmonic,
    amplitude, phase) of amplitude * sin(k w t + phase), with the mean's DC level
    as harmonic 0.
    """
    time = np.asarray(time, dtype=float)
    crossings = rising_crossings(time[time <= stop], np.asarray(voltage, dtype=float)[time <= stop])
    if len(crossings) < cycles + 1:
        raise ModelError(f"the tank holds {max(len(crossings) - 1, 0)} whole cycles, fewer than {cycles}")
    start, stop = crossings[-cycles - 1], crossings[-1]
    window, voltage, mean = exact_window(time, start, stop, np.asarray(voltage, dtype=float),
                                         np.asarray(mean, dtype=float))
    omega = 2 * math.pi * cycles / (stop - start)
    span = stop - start

    def terms(value, harmonics):
        result = []
        for harmonic in harmonics:
            if harmonic == 0:
                result.append((0, float(np.trapezoid(value, window) / span), 0.0))
                continue
            phasor = np.trapezoid(value * np.exp(-1j * harmonic * omega * window), window) * 2 / span
            # a sin(x + p) = a cos(x + p - pi/2), and the phasor is of the cosine
            result.append((harmonic, float(abs(phasor)), float(np.angle(phasor) + math.pi / 2)))
        return result

    return omega / (2 * math.pi), terms(voltage, range(1, HARMONICS + 1, 2)), terms(mean, range(0, HARMONICS, 2))


def drive_sources(waves, changes=("t_high", "t_supply")):
    """Source lines for wave_p and wave_n: each waveform in turn, changing at the named times."""
    def expression(wave, sign):
        frequency_hz, difference, mean = wave
        parts = [f"{amplitude:.6g}*sin({harmonic}*{2 * math.pi * frequency_hz:.9g}*time+{phase:.6g})"
                 if harmonic else f"{amplitude:.6g}" for harmonic, amplitude, phase in mean]
        parts += [f"{sign}0.5*{amplitude:.6g}*sin({harmonic}*{2 * math.pi * frequency_hz:.9g}*time+{phase:.6g})"
                  for harmonic, amplitude, phase in difference]
        return " + ".join(parts)

    # cross over smoothly 1 ns after each change, because a jump leaves repeated time points
    shares = [f"0.5 * (1 + tanh((time - {change} - 1e-9) / 2e-10))" for change in changes[:len(waves) - 1]]
    lines = []
    for node, sign in (("wave_p", ""), ("wave_n", "-")):
        terms = []
        for index, wave in enumerate(waves):
            weight = [f"(1 - {shares[index]})"] if index < len(shares) else []
            weight += [shares[index - 1]] if index > 0 else []
            terms.append(f"({expression(wave, sign)}) * " + " * ".join(weight))
        lines.append(f"B{node} {node} 0 v = " + " + ".join(terms))
    return lines


def wave_segments(waves, cycles):
    """End of each segment, each a whole number of its own waveform's cycles."""
    ends = []
    for wave, count in zip(waves, cycles):
        ends.append((ends[-1] if ends else 0.0) + count / wave[0])
    return ends


def window_mean(time, value, stop, frequency_hz, cycles=MEASURE_CYCLES):
    start = stop - cycles / frequency_hz
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ModelError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# Varactor curve
def fit_tanh(volts, values, anchor=None):
    """(mid, span, centre, width) of mid + span * tanh((v - centre) / width), least squares.

    A point at the anchor voltage weighs a hundred times the others, so the curve
    passes through it.
    """
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    weight = np.ones_like(volts) if anchor is None else np.where(np.isclose(volts, anchor), 100.0, 1.0)
    if len(volts) < 4 or len(volts) != len(values) or not np.all(np.isfinite(values)):
        raise ModelError("a tanh fit needs at least four finite points")
    best = None
    centres = np.linspace(volts.min() - 0.2, volts.max() + 0.2, 121)
    widths = np.geomspace(0.05, 2.0, 121)
    for _ in range(3):
        for centre in centres:
            for width in widths:
                basis = np.column_stack((np.ones_like(volts), np.tanh((volts - centre) / width)))
                coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
                error = float(np.sum((weight * (basis @ coefficients - values)) ** 2))
                if best is None or error < best[0]:
                    best = (error, coefficients[0], coefficients[1], centre, width)
        _, _, _, centre, width = best
        centre_step = centres[1] - centres[0]
        centres = np.linspace(centre - centre_step, centre + centre_step, 41)
        widths = np.geomspace(width / 1.1, width * 1.1, 41)
    _, mid, span, centre, width = best
    return float(mid), float(span), float(centre), float(width)


# Bank bits
def fit_bits(codes, capacitance, conductance):
    """Code-0 value and the four bit weights, least squares over the codes given.

    Returns ([C0, C_bit0..C_bit3], [G0, G_bit0..G_bit3], worst capacitance residual).
    """
    basis = np.array([[1.0] + [float(code >> bit & 1) for bit in range(4)] for code in codes])
    if not len(codes) == len(capacitance) == len(conductance) or np.linalg.matrix_rank(basis) < 5:
        raise ModelError(f"codes {list(codes)} cannot separate the four bits")
    c_terms, *_ = np.linalg.lstsq(basis, np.asarray(capacitance, dtype=float), rcond=None)
    g_terms, *_ = np.linalg.lstsq(basis, np.asarray(conductance, dtype=float), rcond=None)
    residual = float(np.max(np.abs(basis @ c_terms - capacitance)))
    return [float(value) for value in c_terms], [float(value) for value in g_terms], residual


# Core current limit
def describing_conductance(gm, limit, amplitude):
    """Fundamental conductance of limit * tanh(gm * v / limit) at a peak amplitude."""
    theta = np.linspace(0.0, 2 * math.pi, 2001)
    current = limit * np.tanh(gm * amplitude * np.sin(theta) / limit)
    return float(np.trapezoid(current * np.sin(theta), theta) / (math.pi * amplitude))


def core_limit(gm, conductance, amplitude):
    """Current limit that gives the core's measured fundamental conductance at amplitude."""
    if not 0 < conductance < gm:
        raise ModelError(f"core conductance {conductance * 1e3:.2f} mS is not between 0 and gm {gm * 1e3:.2f} mS")
    low, high = 1e-7, 1.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if describing_conductance(gm, middle, amplitude) < conductance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass
class Fit:
    """Parameters of model/vco_tank.va at one corner, in SI units."""

    l_coil: float = 0.0
    r_coil: float = 0.0
    a_low: float = 0.0
    a_high: float = 0.0
    c_fix_low: float = 0.0
    c_fix_high: float = 0.0
    g_fix_low: float = 0.0
    g_fix_high: float = 0.0
    c_fix_per_vdd: float = 0.0
    c_bit0_low: float = 0.0
    c_bit0_high: float = 0.0
    c_bit1_low: float = 0.0
    c_bit1_high: float = 0.0
    c_bit2_low: float = 0.0
    c_bit2_high: float = 0.0
    c_bit3_low: float = 0.0
    c_bit3_high: float = 0.0
    g_bit0_low: float = 0.0
    g_bit0_high: float = 0.0
    g_bit1_low: float = 0.0
    g_bit1_high: float = 0.0
    g_bit2_low: float = 0.0
    g_bit2_high: float = 0.0
    g_bit3_low: float = 0.0
    g_bit3_high: float = 0.0
    var_mid_low: float = 0.0
    var_mid_high: float = 0.0
    var_span_low: float = 0.0
    var_span_high: float = 0.0
    var_centre_low: float = 0.0
    var_centre_high: float = 0.0
    var_width_low: float = 0.0
    var_width_high: float = 0.0
    g_var_low: float = 0.0
    g_var_high: float = 0.0
    vdd_fit: float = 0.0
    vbvar_per_vdd: float = 0.0
    gm_core: float = 0.0
    i_limit_low: float = 0.0
    i_limit_high: float = 0.0
    terms: dict = field(default_factory=dict, compare=False)

    def model_card(self, name="tank"):
        values = " ".join(f"{item.name}={getattr(self, item.name):.9g}" for item in fields(self) if item.name != "terms")
        return f".model {name} vco_tank {values}"


# Runs
def run_ngspice(folder, name, text):
    """Write name.sp in folder, run it, and return its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    report(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed!" in line]
    if result.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit {result.returncode}"
        raise ModelError(f"{deck.name}: {detail} (see {log})")
    return log.read_text()


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """Text of a project deck with its project-relative includes inlined."""
    path = Path(path)
    if path in seen:
        raise ModelError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(inline(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def ngspice_init(folder, osdi=()):
    """A .spiceinit with the kit's compiled models, one thread a run."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(pdk.glob("*.osdi"))
    if not models:
        raise ModelError(f"no compiled models in {pdk}")
    lines = [f"osdi {model}" for model in list(models) + [Path(item) for item in osdi]]
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fit_deck(title, header, netlist, parameters, body, drive=()):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'design' / 'vco_osc.spice'}", f".include {ROOT / 'benches' / 'lo_load.spice'}",
             f".include {ROOT / 'benches' / 'startup_noise.spice'}"]
    lines += [f".csparam {name}={value:.12g}" for name, value in parameters.items()]
    lines += [f".param {name}={value:.12g}" for name, value in parameters.items()]
    lines += list(drive)
    lines += [inline(ROOT / "benches" / body), ".end", ""]
    return "\n".join(lines)


def printed(log, name):
    found = re.findall(rf"^fit {name} = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"expected one 'fit {name}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"fit {name} is not a number: {found[0]!r}") from None


def fit_corner(folder, header, netlist, vdd):
    """Fit the model at the corner of header, from block runs in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_init(folder)
    omega = 2 * math.pi * F_FIT
    fit = Fit(vdd_fit=vdd)
    terms = {}

    # coil, route, LO load and vbvar against the supply
    log = run_ngspice(folder, "model_fit_loads", fit_deck(
        "Model fit: loads", header, netlist,
        {"f_fit": F_FIT, "supply_low": vdd - SUPPLY_STEP, "supply_high": vdd + SUPPLY_STEP}, "model_fit_loads.sp"))
    coil = complex(printed(log, "coil_re"), printed(log, "coil_im"))
    route_open = 1 / complex(printed(log, "open_re"), printed(log, "open_im"))
    route_short = 1 / complex(printed(log, "short_re"), printed(log, "short_im"))
    lo_load = 1 / complex(printed(log, "lo_re"), printed(log, "lo_im"))
    fit.l_coil = coil.imag / omega
    fit.r_coil = coil.real + 1 / route_short.real
    terms["c_wire"] = route_open.imag / omega
    terms["c_lo"] = lo_load.imag / omega
    fit.vbvar_per_vdd = (printed(log, "vbvar_high") - printed(log, "vbvar_low")) / (2 * SUPPLY_STEP)
    report(f"coil {fit.l_coil * 1e9:.3f} nH with route {fit.r_coil:.3f} ohm, wires {terms['c_wire'] * 1e15:.1f} fF,"
           f" LO load {terms['c_lo'] * 1e15:.1f} fF, vbvar {fit.vbvar_per_vdd * 1e3:.1f} mV/V")

    # core in its own oscillation, at the tank of code 0, of code 15 and of code 15 at a higher supply
    run_ngspice(folder, "model_fit_core", fit_deck(
        "Model fit: core", header, netlist,
        {"c_rest_low": C_REST[15], "c_rest_high": C_REST[0], "r_rest": R_REST, "t_switch": CORE_SWITCH,
         "t_supply": CORE_SUPPLY, "supply_step": SUPPLY_STEP, "t_stop": CORE_STOP}, "model_fit_core.sp"))
    core = complex(printed(log, "core_re"), printed(log, "core_im"))
    fit.gm_core = -(1 / core - 1 / coil).real
    data = read_wrdata(folder / "model_fit_core.data")
    time = data["time"]
    states = {}
    for label, name, stop in (("code0", "code 0", CORE_SWITCH), ("code15", "code 15", CORE_SUPPLY),
                              ("supply", f"code 15 at {vdd + SUPPLY_STEP:.2f} V", CORE_STOP)):
        c_core, g_core, amplitude, oscillation = oscillating_admittance(time, data["core"], data["vd"], stop)
        states[label] = {
            "amplitude": amplitude, "frequency": oscillation,
            "wave": tank_waveform(time, data["vd"], data["mean"], stop),
            "cm": window_mean(time, data["mean"], stop, oscillation),
            "vbvar": window_mean(time, data["v(vbvar)"], stop, oscillation),
            "c_core": c_core, "g_core": g_core,
        }
        report(f"tank of {name}: {oscillation / 1e6:.1f} MHz at {2 * amplitude:.3f} Vpp,"
               f" core {c_core * 1e12:.3f} pF {g_core * 1e3:.2f} mS,"
               f" mean {states[label]['cm']:.3f} V, vbvar {states[label]['vbvar']:.3f} V")
    waves = [states[label]["wave"] for label in ("code15", "code0", "supply")]

    # bank codes and divider input under the core's own waveform
    t_high, t_supply, t_stop = wave_segments(waves, BANK_CYCLES)
    run_ngspice(folder, "model_fit_bank", fit_deck(
        "Model fit: bank", header, netlist,
        {"t_high": t_high, "t_supply": t_supply, "supply_step": SUPPLY_STEP, "t_stop": t_stop},
        "model_fit_bank.sp", drive_sources(waves)))
    data = read_wrdata(folder / "model_fit_bank.data")
    time = data["time"]
    bits = {}
    for label, stop in (("code15", t_high), ("code0", t_supply), ("supply", t_stop)):
        bank = [oscillating_admittance(time, data[f"code{code}"], data["vd"], stop)[:2] for code in BANK_CODES]
        capacitance, conductance, residual = fit_bits(BANK_CODES, [value[0] for value in bank],
                                                      [value[1] for value in bank])
        states[label]["c_bank"], states[label]["g_bank"] = capacitance[0], conductance[0]
        states[label]["c_div"], states[label]["g_div"] = oscillating_admittance(
            time, data["divider"], data["vd"], stop)[:2]
        bits[label] = (capacitance[1:], conductance[1:])
        report(f"{label}: bank off {capacitance[0] * 1e12:.3f} pF, bits "
               + " ".join(f"{value * 1e15:.1f}" for value in capacitance[1:]) + f" fF, within {residual * 1e15:.1f} fF,"
               f" divider {states[label]['c_div'] * 1e12:.3f} pF")

    # varactor curve under the core's own waveform
    t_high, t_stop = wave_segments(waves[:2], VAR_CYCLES)
    run_ngspice(folder, "model_fit_var", fit_deck(
        "Model fit: varactor", header, netlist,
        {"vbvar_low": states["code15"]["vbvar"], "vbvar_high": states["code0"]["vbvar"],
         "t_high": t_high, "t_stop": t_stop}, "model_fit_var.sp", drive_sources(waves[:2])))
    data = read_wrdata(folder / "model_fit_var.data")
    time = data["time"]
    curves = {}
    for label, stop in (("code15", t_high), ("code0", t_stop)):
        curve = [oscillating_admittance(time, data[f"tune{round(volts * 1000)}"], data["vd"], stop)[:2]
                 for volts in TUNE_VOLTS]
        capacitance = [value[0] for value in curve]
        curves[label] = (fit_tanh(TUNE_VOLTS, capacitance, anchor=0.6), curve[TUNE_VOLTS.index(0.6)][1])
        mid, span, centre, width = curves[label][0]
        worst = max(abs(mid + span * math.tanh((volts - centre) / width) - value)
                    for volts, value in zip(TUNE_VOLTS, capacitance))
        states[label]["c_var"] = capacitance[TUNE_VOLTS.index(0.6)]
        report(f"{label}: varactor {capacitance[0] * 1e12:.3f} to {capacitance[-1] * 1e12:.3f} pF,"
               f" tanh fit within {worst * 1e15:.1f} fF")

    # order the two swings, then set the swing-dependent parameters
    low, high = sorted(("code15", "code0"), key=lambda label: states[label]["amplitude"])
    for label, state in (("low", low), ("high", high)):
        swing_terms = states[state]
        setattr(fit, f"a_{label}", swing_terms["amplitude"])
        setattr(fit, f"i_limit_{label}", core_limit(fit.gm_core, -swing_terms["g_core"], swing_terms["amplitude"]))
        for bit in range(4):
            setattr(fit, f"c_bit{bit}_{label}", bits[state][0][bit])
            setattr(fit, f"g_bit{bit}_{label}", bits[state][1][bit])
        (mid, span, centre, width), g_var = curves[state]
        for name, value in (("mid", mid), ("span", span), ("centre", centre), ("width", width)):
            setattr(fit, f"var_{name}_{label}", value)
        setattr(fit, f"g_var_{label}", g_var)
    report(f"core gm {fit.gm_core * 1e3:.2f} mS, current limit {fit.i_limit_low * 1e3:.2f} and"
           f" {fit.i_limit_high * 1e3:.2f} mA")

    # fixed tank, and its move with the supply at code 15
    def fixed(state):
        return state["c_core"] + state["c_div"] + state["c_bank"] + terms["c_lo"] + terms["c_wire"]

    for label, state in (("low", low), ("high", high)):
        swing_terms = states[state]
        setattr(fit, f"c_fix_{label}", fixed(swing_terms))
        setattr(fit, f"g_fix_{label}", swing_terms["g_div"] + swing_terms["g_bank"] + lo_load.real + route_open.real)
        for name in ("c_core", "c_div", "c_bank", "c_var", "cm", "vbvar", "amplitude", "frequency"):
            terms[f"{name}_{label}"] = swing_terms[name]
    fit.c_fix_per_vdd = (fixed(states["supply"]) - fixed(states["code15"])) / SUPPLY_STEP
    report(f"fixed tank {fit.c_fix_per_vdd * 1e12:+.3f} pF/V with the supply")
    fit.terms = terms
    return fit


# Model runs
def compile_model(folder):
    target = folder / "vco_tank.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def model_deck(fit, points, stop_ns):
    """A deck of one model instance for each (code, tune, supply) point."""
    lines = ["Verilog-A tank model", fit.model_card(), ".option method=trap", ""]
    saves = []
    for index, (code, tune, supply) in enumerate(points):
        bits = " ".join(f"s{index}" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
        lines += [
            f"Vsupply{index} s{index} 0 {supply:.6g}",
            f"Vtune{index} t{index} 0 {tune:.6g}",
            f"N{index} p{index} n{index} t{index} s{index} {bits} tank",
            f"Rmean_p{index} p{index} 0 1meg",
            f"Rmean_n{index} n{index} 0 1meg",
            f"Ikick{index} p{index} n{index} pulse(0 10u 0 100p 100p 1n 1)",
        ]
        saves.append(f"d{index}")
    start = stop_ns - MODEL_WINDOW_NS
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              f"tran 10p {stop_ns}n {start}n {MODEL_STEP}"]
    lines += [f"let d{index} = v(p{index}) - v(n{index})" for index in range(len(points))]
    lines += [f"wrdata model_run.data {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, fit, points, stop_ns=MODEL_START_NS + MODEL_WINDOW_NS):
    """Frequency in MHz and swing in Vpp of the model at each (code, tune, supply) point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)
    ngspice_init(folder, [osdi])
    run_ngspice(folder, "model_run", model_deck(fit, points, stop_ns))
    data = read_wrdata(folder / "model_run.data")
    time = data["time"]
    results = []
    for index, point in enumerate(points):
        value = data[f"d{index}"]
        try:
            mhz = holding_frequency(time, value, time[0], time[-1]) / 1e6
        except WaveformError as error:
            raise ModelError(f"the model at code {point[0]}, {point[1]} V tune, {point[2]} V: {error}") from None
        results.append((mhz, swing(time, value, 0.5 * (time[0] + time[-1]), time[-1])))
    return results


# Transistor band, as the band bench runs it
def transistor_band(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_init(folder)
    body = inline(ROOT / "benches" / "band.sp").split("\n", 1)[1]
    text = "\n".join(["Band coverage at 0.6 V tune, for the model's comparison",
                      f".include {header}", f".include {netlist}", body])
    run_ngspice(folder, "band", text)
    data = read_wrdata(folder / "band.data")
    found = code_frequencies(data["time"], data["vd"], codes(data, folder / "band.data"))
    missing = sorted(set(range(16)) - set(found))
    if missing:
        raise ModelError(f"transistor band has no segment for codes {missing}")
    return [found[code] for code in range(16)]


def tuning_figures(table):
    """Band and tuning figures of a {(code, tune): MHz} table at one supply."""
    centre = [table[(code, 0.6)] for code in range(16)]
    steps = [centre[code] - centre[code + 1] for code in range(15)]
    up = min(max(table[(code, tune)] for tune in TUNE_VOLTS) - centre[code] for code in range(16))
    down = min(centre[code] - min(table[(code, tune)] for tune in TUNE_VOLTS) for code in range(16))
    return {"f_top_mhz": max(centre), "f_bottom_mhz": min(centre), "step_min_mhz": min(steps),
            "step_max_mhz": max(steps), "tuning_up_mhz": up, "tuning_down_mhz": down}


def model_table(folder, fit, supplies):
    """{(supply, code, tune): (MHz, Vpp)} of the model over the 16 codes and the tune points."""
    points = [(code, tune, supply) for supply in supplies for code in range(16) for tune in TUNE_VOLTS]
    results = run_model(folder, fit, points)
    return {(supply, code, tune): result for (code, tune, supply), result in zip(points, results)}


def agreement(folder, header, netlist, vdd):
    """The model against the transistors at 0.6 V, and the model's band and tuning at the corner."""
    fit = fit_corner(folder / "fit", header, netlist, vdd)
    for name in ("c_core", "c_div", "c_bank", "c_var"):
        for label in ("low", "high"):
            figure(f"{name}_{label}_pf", fit.terms[f"{name}_{label}"] * 1e12)
    figure("c_lo_pf", fit.terms["c_lo"] * 1e12)
    figure("c_wire_pf", fit.terms["c_wire"] * 1e12)
    (folder / "vco_tank.model").write_text(fit.model_card() + "\n")
    table = model_table(folder / "run", fit, [vdd])
    transistors = transistor_band(folder / "band", header, netlist)
    errors = []
    for code, f_transistor in enumerate(transistors):
        f_model, a_model = table[(vdd, code, 0.6)]
        error = 100 * (f_model - f_transistor) / f_transistor
        errors.append(error)
        report(f"code {code:2d}: model {f_model:.2f} MHz at {a_model:.2f} Vpp, transistors {f_transistor:.2f} MHz,"
               f" {error:+.2f} %")
    for name, value in tuning_figures({(code, tune): table[(vdd, code, tune)][0]
                                       for code in range(16) for tune in TUNE_VOLTS}).items():
        figure(name, value)
    figure("swing_min_vpp", min(value[1] for value in table.values()))
    worst = max(range(16), key=lambda code: abs(errors[code]))
    figure("error_pct", abs(errors[worst]))
    figure("error_worst_code", worst)


def worst_figures(per_supply):
    """The worst of each band and tuning figure over several supplies."""
    if not per_supply:
        raise ModelError("no supply to take the worst of")
    return {name: WORST[name](figures[name] for figures in per_supply) for name in per_supply[0]}


def sweep(folder, header, netlist, vdd):
    """The model's band and tuning over the 16 codes, the tune range and the supply range."""
    fit = fit_corner(folder / "fit", header, netlist, vdd)
    (folder / "vco_tank.model").write_text(fit.model_card() + "\n")
    table = model_table(folder / "run", fit, SUPPLIES)
    for (supply, code, tune), (f_model, a_model) in sorted(table.items()):
        report(f"table {supply:.2f} {code} {tune:.1f} {f_model:.3f} {a_model:.3f}")
    per_supply = []
    for supply in SUPPLIES:
        figures = tuning_figures({(code, tune): table[(supply, code, tune)][0]
                                  for code in range(16) for tune in TUNE_VOLTS})
        report(" ".join(f"{name} {value:.2f}" for name, value in figures.items()) + f" at {supply:.2f} V")
        per_supply.append(figures)
    worst = worst_figures(per_supply)
    for name, value in worst.items():
        figure(name, value)
    pushing = [abs(table[(SUPPLIES[-1], 8, 0.6)][0] - table[(SUPPLIES[0], 8, 0.6)][0]) / (SUPPLIES[-1] - SUPPLIES[0])]
    figure("pushing_mhz_per_v", pushing[0])
    figure("swing_min_vpp", min(value[1] for value in table.values()))


# Corners of the logic bench
def locked_corners():
    """The locked corners, in file order, from the specification's limits."""
    import tomllib

    path = ROOT / "signoff" / "bullseyevco.limits.toml"
    if not path.is_file():
        raise ModelError(f"no {path}")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise ModelError(f"{path} holds no corner")
    return corners


def corner_header(text, corner):
    """A run header moved to another corner: its libraries, temperature and supply."""
    process = corner["process"]
    replacements = [
        (r"\bmos_\w+", f"mos_{process}"),
        (r"\bres_\w+", f"res_{corner.get('res', 'typ')}"),
        (r"\bcap_\w+", f"cap_{corner.get('cap', 'typ')}"),
        (r"\bhbt_\w+", f"hbt_{corner.get('hbt', 'typ')}"),
        (r"\bdio_\w+", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
        (r"(?m)^\.temp\s+\S+", f".temp {corner['temp']}"),
        (r"(?m)^\.param vdd=\S+", f".param vdd={corner['vdd']}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise ModelError(f"the run header has no {pattern!r} to set for {corner['name']}")
    return text


def corner_table(folder, header_text, netlist, corner):
    """Fit the model at a corner and write its table of frequency against code and tune."""
    name = corner["name"]
    vdd = float(corner["vdd"])
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(header_text, corner))
    report(f"{name}: fitting")
    fit = fit_corner(folder / "fit", header, netlist, vdd)
    table = model_table(folder / "run", fit, [vdd])
    path = folder / "table.txt"
    lines = [f"# the model fitted at {name}, {vdd} V", "# code vtune_v f_mhz"]
    lines += [f"{code} {tune:.1f} {table[(vdd, code, tune)][0]:.4f}" for code in range(16) for tune in TUNE_VOLTS]
    path.write_text("\n".join(lines) + "\n")
    report(f"{name}: model from {table[(vdd, 0, 0.6)][0]:.1f} to {table[(vdd, 15, 0.6)][0]:.1f} MHz at 0.6 V")
    return path


def logic(folder, header, netlist):
    """The band search's logic bench on the model fitted at each locked corner."""
    from concurrent.futures import ThreadPoolExecutor

    from .logicbench import BenchError, run

    header_text = Path(header).read_text()
    corners = locked_corners()
    # fit the corners side by side, one ngspice run each
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {corner["name"]: pool.submit(corner_table, folder / corner["name"], header_text, netlist, corner)
                for corner in corners}
        tables = {name: job.result() for name, job in jobs.items()}
    try:
        figures = run(folder / "searches", tables)
    except BenchError as error:
        raise ModelError(f"logic bench: {error}") from None
    for name, value in figures.items():
        figure(name, value)


JOBS = {"agreement": agreement, "sweep": sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the tank model and run it")
    parser.add_argument("job", choices=sorted(JOBS) + ["logic"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    needed = ("folder", "header", "netlist") if args.job == "logic" else ("folder", "header", "netlist", "vdd")
    missing = [name for name in needed if getattr(args, name) in (None, "")]
    if missing:
        print(f"model: error: no {', '.join(missing)} (give them or run under signoff)", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    try:
        if args.job == "logic":
            logic(folder, header, netlist)
        else:
            JOBS[args.job](folder, header, netlist, float(args.vdd))
    except (ModelError, WaveformError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
