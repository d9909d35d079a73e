"""Latch-up spacing (layout/latchup.py) on layouts with known distances."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHECK = ROOT / "layout" / "latchup.py"
CASES = ROOT / "tests" / "cases" / "latchup_cases.py"
LINE = re.compile(r"latchup: (\S+): worst N\+ Activ to substrate tie ([0-9.]+) um, limit 20 um: (pass|FAIL)")


def klayout(*args, **options):
    """Run KLayout in batch mode; the tests fail, not skip, without it."""
    assert shutil.which("klayout"), "klayout is not installed"
    return subprocess.run(["klayout", "-zz", *args], capture_output=True, text=True, timeout=300, **options)


def check(*paths, limit=None):
    args = ["-rd", "layouts=" + " ".join(str(p) for p in paths)]
    if limit is not None:
        args += ["-rd", f"limit={limit}"]
    return klayout(*args, "-r", str(CHECK))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    run = klayout("-rd", f"folder={folder}", "-r", str(CASES))
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="module")
def measured(cases):
    """Every case with a distance, in one run."""
    names = ["far_strip", "near_strip", "diagonal", "worst_first", "worst_last", "nwell"]
    run = check(*(cases / f"{name}.gds" for name in names))
    assert run.returncode == 1, run.stdout + run.stderr
    return run


@pytest.fixture(scope="module")
def figures(measured):
    """Name to (distance, verdict)."""
    found = {m.group(1): (float(m.group(2)), m.group(3)) for m in map(LINE.match, measured.stdout.splitlines()) if m}
    assert len(found) == 6, measured.stdout
    return found


@pytest.mark.parametrize("name, distance, verdict", [
    ("far_strip", 30.0, "FAIL"),      # a factor of two off would read 15 or 60
    ("near_strip", 12.0, "pass"),
    ("diagonal", 20.28, "FAIL"),      # Euclidean: 28.4 by x plus y, 16.2 by the larger
    ("nwell", 22.0, "FAIL"),          # NWell's pSD Activ is no tie and its N+ is no N+
])
def test_known_distance(figures, name, distance, verdict):
    assert figures[name][0] == pytest.approx(distance, abs=0.05)
    assert figures[name][1] == verdict


@pytest.mark.parametrize("name", ["worst_first", "worst_last"])
def test_worst_in_either_order(figures, name):
    assert figures[name] == (pytest.approx(14.0, abs=0.05), "pass")


def test_failure_names_the_place(measured):
    assert "far_strip: worst N+ Activ to substrate tie 30.00 um, limit 20 um: FAIL, " \
        "1 parts past the limit, centred at (25.000, 15.000)" in measured.stdout


def test_limit_is_read(cases):
    run = check(cases / "far_strip.gds", limit=31)
    assert run.returncode == 0, run.stdout
    assert "30.00 um, limit 31 um: pass" in run.stdout


def test_all_pass_is_zero(cases):
    run = check(cases / "near_strip.gds", cases / "worst_first.gds", cases / "no_nplus.gds")
    assert run.returncode == 0, run.stdout
    assert "no_nplus: no N+ Activ outside NWell, nothing to judge" in run.stdout


BAD = {
    "no_tie.gds": "N+ Activ outside NWell and no substrate tie",
    "two_tops.gds": "2 top cells, not one",
    "missing.gds": "Unable to open file",
    "garbled.gds": "error:",
}


@pytest.fixture(scope="module")
def bad(cases):
    """The bad layouts after a good one, in one run: each line of its own."""
    (cases / "garbled.gds").write_text("not a layout\n")
    run = check(cases / "near_strip.gds", *(cases / name for name in BAD))
    assert "near_strip: worst N+ Activ to substrate tie 12.00 um" in run.stdout
    return run


@pytest.mark.parametrize("name", list(BAD))
def test_bad_layout_fails(bad, name):
    assert bad.returncode == 1
    lines = [line for line in bad.stdout.splitlines() if f"/{name}: error: " in line]
    assert len(lines) == 1 and BAD[name] in lines[0], bad.stdout


def test_no_layouts_fails():
    run = klayout("-r", str(CHECK))
    assert run.returncode == 2
    assert "no layouts given" in run.stdout


def test_garbled_limit_fails(cases):
    run = check(cases / "near_strip.gds", limit="twenty")
    assert run.returncode == 2
    assert "is not a number" in run.stdout


def test_planted_padding_without_fingers_fails(tmp_path):
    """The bank drawn from a copy of layout/draw.py with tests/faults/padding_ring_only.patch.

    Without the fingers, the drain's middle lies 44 um below its top edge and
    2 um more to the ring's top strip: 46 um.
    """
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "draw.py", tmp_path / "layout" / "draw.py")
    patch = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "padding_ring_only.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    (tmp_path / "tmp").mkdir()
    env = {**os.environ, "TMPDIR": str(tmp_path / "tmp"),
           "KLAYOUT_PATH": os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")}
    draw = klayout("-r", "layout/draw.py", cwd=tmp_path, env=env)
    assert draw.returncode == 0, draw.stdout + draw.stderr
    run = check(tmp_path / "build" / "layout" / "vco_bank.gds")
    assert run.returncode == 1
    match = LINE.match(run.stdout.splitlines()[0])
    assert match and match.group(1) == "vco_bank" and match.group(3) == "FAIL", run.stdout
    assert float(match.group(2)) == pytest.approx(46.0, abs=0.05)
