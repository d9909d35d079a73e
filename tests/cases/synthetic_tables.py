"""Synthetic frequency tables for the logic bench, one a corner.

Run as a script, it writes synthetic_tt.table from an ideal tank (4 nH, 6.84 pF,
0.112 pF a code, a varactor rising 0.5 pF/V at 0.6 V) and the same table 1 % lower
(synthetic_ff_hot.table) and 1.5 % higher (synthetic_ss_cold.table) beside it.
"""

import math
from pathlib import Path

VTUNE_V = [round(0.2 + 0.1 * point, 1) for point in range(9)]


def tank_mhz(code, vtune):
    varactor = 0.25e-12 * math.tanh((vtune - 0.6) / 0.5)
    capacitance = 6.84e-12 + code * 0.112e-12 + varactor
    return 1e-6 / (2 * math.pi * math.sqrt(4e-9 * capacitance))


def write(path, factor, title):
    lines = [f"# {title}", "# code vtune_v f_mhz"]
    for code in range(16):
        for vtune in VTUNE_V:
            lines.append(f"{code} {vtune:.1f} {factor * tank_mhz(code, vtune):.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    here = Path(__file__).parent
    write(here / "synthetic_tt.table", 1.0, "Synthetic tt: ideal 4 nH tank, 6.84 pF + 0.112 pF a code, varactor +0.5 pF/V at 0.6 V")
    write(here / "synthetic_ff_hot.table", 0.99, "Synthetic ff_hot: the tt table 1 % lower")
    write(here / "synthetic_ss_cold.table", 1.015, "Synthetic ss_cold: the tt table 1.5 % higher")
