# Layouts with known latch-up distances, for tests/test_latchup.py.
#
#   klayout -zz -rd folder=DIR -r tests/cases/latchup_cases.py
#
# Writes one GDS file a case into DIR. Lengths in um; a tie is pSD Activ, N+ is
# Activ alone, on the kit's layer numbers (Activ 1/0, pSD 14/0, NWell 31/0).

import os

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def write(folder, name, shapes, tops=1):
    """Write the shapes, (layer, x1, y1, x2, y2) each, into a cell named after the case."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    for k in range(1, tops):
        layout.create_cell(f"{name}_other{k}").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(folder, f"{name}.gds"))


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    strip = tie(-1, 0, 0, 40)

    # N+ from 10 to 30 um beside a tie strip: the far edge is 30 um away
    write(folder, "far_strip", strip + [(ACTIV, 10, 10, 30, 20)])
    # N+ from 2 to 12 um: 12 um
    write(folder, "near_strip", strip + [(ACTIV, 2, 10, 12, 20)])
    # a small N+ square off a tie's corner: 20.28 um straight, 28.4 um by
    # x plus y, 16.2 um by the larger of the two
    write(folder, "diagonal", tie(-1, -1, 0, 0) + [(ACTIV, 12, 16, 12.2, 16.2)])
    # two N+ shapes, 8 and 14 um from the strip, drawn in both orders and on
    # both sides: 14 um each time
    write(folder, "worst_first", strip + [(ACTIV, -15, 10, -11, 20), (ACTIV, 4, 10, 8, 20)])
    write(folder, "worst_last", strip + [(ACTIV, -9, 10, -5, 20), (ACTIV, 10, 10, 14, 20)])
    # N+ 22 um from the only true tie; a pSD Activ inside NWell 1 um from it
    # is no tie, and N+ inside the NWell, 44 um out, is a well tie, not N+
    write(folder, "nwell", strip + [(ACTIV, 20, 10, 22, 20), (NWELL, 22.5, 5, 50, 25),
                                    (ACTIV, 23, 10, 24, 20), (PSD, 22.9, 9.9, 24.1, 20.1),
                                    (ACTIV, 40, 10, 44, 20)])
    # N+ and no tie at all
    write(folder, "no_tie", [(ACTIV, 0, 0, 10, 10)])
    # ties and no N+: nothing to judge
    write(folder, "no_nplus", strip)
    # a second top cell
    write(folder, "two_tops", strip + [(ACTIV, 2, 10, 12, 20)], tops=2)


main(globals().get("folder", "build/latchup_cases"))
