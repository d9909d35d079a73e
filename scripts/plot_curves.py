#!/usr/bin/env python3
"""Plot the datasheet's curves from a signoff run and the model's sweep record."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bullseyevco.post import code_frequencies, codes, tuning_table  # noqa: E402
from bullseyevco.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def band_curves(run):
    curves = {}
    for corner in CORNERS:
        path = run / "band" / corner / "band.data"
        print(f"plot_curves: reading {path}", file=sys.stderr)
        data = read_wrdata(path)
        found = code_frequencies(data["time"], data["vd"], codes(data, path))
        curves[corner] = [found[code] for code in range(16)]
    return curves


def tuning_curves(run, corner):
    path = run / "tuning" / corner / "tuning.data"
    print(f"plot_curves: reading {path}", file=sys.stderr)
    return tuning_table(read_wrdata(path), path)


def model_against_transistors(run):
    """{corner: (model MHz, transistor MHz) by code} from the model bench's logs."""
    found = {}
    line = re.compile(r"code\s+(\d+): model (\S+) MHz at \S+ Vpp, transistors (\S+) MHz")
    for corner in CORNERS:
        path = run / "model" / corner / "command.log"
        print(f"plot_curves: reading {path}", file=sys.stderr)
        rows = {int(code): (float(model), float(transistor))
                for code, model, transistor in line.findall(path.read_text())}
        if sorted(rows) != list(range(16)):
            raise SystemExit(f"plot_curves: {path} does not hold the 16 codes")
        found[corner] = [rows[code] for code in range(16)]
    return found


def sweep_table(path, corner):
    """{(supply, code, tune): MHz} of one corner from the model sweep's table."""
    table = {}
    print(f"plot_curves: reading {path} at {corner}", file=sys.stderr)
    for text in Path(path).read_text().splitlines():
        fields = text.split()
        if not fields or text.startswith("#"):
            continue
        if len(fields) != 6:
            raise SystemExit(f"plot_curves: {path}: not a table line: {text!r}")
        if fields[0] == corner:
            table[(float(fields[1]), int(fields[2]), float(fields[3]))] = float(fields[4])
    if not table:
        raise SystemExit(f"plot_curves: {path} holds no table at {corner}")
    return table


def window_counts(run, name):
    path = run / "calibration" / name / "run.log"
    print(f"plot_curves: reading {path}", file=sys.stderr)
    counts = re.findall(r"^band search: bit (\d) counted (\d+) at (\S+) us", path.read_text(), re.MULTILINE)
    if len(counts) != 4:
        raise SystemExit(f"plot_curves: {path} holds {len(counts)} window counts, not 4")
    return [(int(bit), int(count), float(time)) for bit, count, time in counts]


def finish(figure, axis, xlabel, ylabel, title, path, title_size=9):
    """Label, save and close a plot."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=title_size)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_curves: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's spec folder, e.g. build/signoff/bullseyevco/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="the run that made the data, for the captions")
    parser.add_argument("--sweep", help="the model sweep's table, doc/runs/model_sweep_table.txt")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = Path(args.out)

    # plot the band at 0.6 V
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner, series in band_curves(run).items():
        axis.plot(range(16), series, marker="o", markersize=3, label=corner)
    axis.axhspan(890, 940, color="0.9", label="890-940 MHz")
    finish(figure, axis, "code", "frequency at 0.6 V tune (MHz)", f"Band, {args.label}", out / "band.png")

    # plot tuning at ss_cold
    table = tuning_curves(run, "ss_cold")
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for code in (0, 5, 10, 15):
        volts = [0.2, 0.6, 1.0]
        axis.plot(volts, [table[(v, code)] for v in volts], marker="o", markersize=3, label=f"code {code}")
    finish(figure, axis, "vtune (V)", "frequency (MHz)",
           f"Tuning at ss_cold, {args.label}", out / "tuning_ss_cold.png")

    # plot the model against the transistors
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner, rows in model_against_transistors(run).items():
        errors = [100 * (model - transistor) / transistor for model, transistor in rows]
        axis.plot(range(16), errors, marker="o", markersize=3, label=corner)
    axis.axhspan(-0.8, 0.8, color="0.9", label="+-0.8 %")
    finish(figure, axis, "code", "model - transistors at 0.6 V (%)",
           f"Model against transistors, {args.label}", out / "model_agreement.png")

    # plot the calibration's window counts at tt
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for name, target, label in (("tt_high_side_0", 362, "low side"), ("tt_high_side_1", 370, "high side")):
        counts = window_counts(run, name)
        axis.plot([time for _, _, time in counts], [count for _, count, _ in counts], marker="o", label=label)
        axis.axhline(target, linestyle="--", linewidth=0.8, color=axis.lines[-1].get_color())
        for bit, count, time in counts:
            axis.annotate(f"bit {bit}", (time, count), fontsize=7, textcoords="offset points", xytext=(3, 3))
    finish(figure, axis, "time of the decision (us)", "divided edges in 32 reference cycles",
           f"Band search at tt, {args.label}", out / "calibration_tt.png")

    # plot the start-up at tt
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for code in (0, 15):
        path = run / "startup" / "tt" / f"startup_code{code}.data"
        print(f"plot_curves: reading {path}", file=sys.stderr)
        data = read_wrdata(path)
        axis.plot(data["time"] * 1e9, data["vd"], linewidth=0.4, label=f"code {code}")
    finish(figure, axis, "time (ns)", "outp - outn (V)",
           f"Start-up at tt, enable at 20 ns, {args.label}", out / "startup_tt.png")

    # plot the model's tuning at tt over the supply
    if args.sweep:
        table = sweep_table(args.sweep, "tt")
        figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
        for code in (0, 5, 10, 15):
            for supply, style in ((1.08, ":"), (1.2, "-"), (1.32, "--")):
                volts = sorted(tune for (level, number, tune) in table if level == supply and number == code)
                axis.plot(volts, [table[(supply, code, tune)] for tune in volts], style, linewidth=1,
                          color=f"C{code // 5}", label=f"code {code}" if supply == 1.2 else None)
        finish(figure, axis, "vtune (V)", "frequency (MHz)",
               f"Model at tt, 1.08 (dotted), 1.2 and 1.32 V (dashed), {Path(args.sweep).name}",
               out / "tuning_model_tt.png", title_size=8)


if __name__ == "__main__":
    main()
