#!/usr/bin/env python3
"""Plot the band and tuning curves of a signoff run for the documents."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's spec folder, e.g. build/signoff/bullseyevco/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="the run that made the data, for the captions")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = Path(args.out)

    # plot the band at 0.6 V
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner, series in band_curves(run).items():
        axis.plot(range(16), series, marker="o", markersize=3, label=corner)
    axis.axhspan(890, 940, color="0.9", label="890-940 MHz")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency at 0.6 V tune (MHz)")
    axis.set_title(f"Band, {args.label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "band.png")
    print(f"plot_curves: wrote {out / 'band.png'}", file=sys.stderr)

    # plot tuning at ss_cold
    table = tuning_curves(run, "ss_cold")
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for code in (0, 5, 10, 15):
        volts = [0.2, 0.6, 1.0]
        axis.plot(volts, [table[(v, code)] for v in volts], marker="o", markersize=3, label=f"code {code}")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Tuning at ss_cold, {args.label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning_ss_cold.png")
    print(f"plot_curves: wrote {out / 'tuning_ss_cold.png'}", file=sys.stderr)


if __name__ == "__main__":
    main()
