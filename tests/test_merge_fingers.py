"""Finger merging of extracted netlists, on a small netlist with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(text):
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13"):
            params = dict(field.split("=", 1) for field in fields[6:])
            result[fields[0]] = (fields[1:6], {key: merge_fingers.number(value) for key, value in params.items()})
    return result


@pytest.fixture
def merged():
    text, summary = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    print(summary)
    return text, summary


def test_parallel_fingers_become_one_device(merged):
    text, _ = merged
    found = devices(text)
    terminals, params = found["X0"]
    assert terminals == ["outp", "outn", "vss", "vss", "sg13_lv_nmos"]
    assert params["w"] == pytest.approx(40e-6)
    assert params["ng"] == 2
    # X1 is drawn the other way round, so its source area lands on outp
    assert params["ad"] == pytest.approx(3.8e-12 + 3e-12)
    assert params["as"] == pytest.approx(6.8e-12 + 1e-12)
    assert params["pd"] == pytest.approx(20.38e-6 + 4e-6)
    assert params["ps"] == pytest.approx(40.68e-6 + 2e-6)
    assert "X1" not in found


def test_other_gate_and_other_length_stay_apart(merged):
    found = devices(merged[0])
    assert found["X2"][0][:3] == ["outn", "outp", "vss"]
    assert found["X2"][1]["w"] == pytest.approx(20e-6)
    assert found["X4"][1]["l"] == pytest.approx(0.5e-6)
    assert found["X4"][1]["w"] == pytest.approx(10e-6)


def test_varactor_fingers_and_dummy(merged):
    text, summary = merged
    found = devices(text)
    assert "X3" not in found
    assert found["X5"][1]["w"] == pytest.approx(40e-6)
    assert found["X5"][1]["ng"] == 2
    assert found["X5"][1]["ad"] == pytest.approx(10.6e-12)
    assert found["X5"][1]["as"] == pytest.approx(0.4e-9)
    assert summary == "7 MOS fingers in, 4 devices out, 1 shorted dummies dropped"


def test_other_lines_pass_through(merged):
    text, _ = merged
    assert "X7 outp outn cap_cmim l=44u w=44u" in text
    assert "Cw0 outp vss 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt pair outp outn vtune vss"
    assert text.rstrip().endswith(".ends pair")


def test_numbers_with_suffixes():
    assert merge_fingers.number("3.8p") == pytest.approx(3.8e-12)
    assert merge_fingers.number("1.40976m") == pytest.approx(1.40976e-3)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("20u") == pytest.approx(20e-6)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.number("p3")


def test_multiplier_refused():
    with pytest.raises(merge_fingers.NetlistError, match="m other than 1"):
        merge_fingers.merge(".subckt a d g s\nX0 d g s s sg13_lv_nmos w=1u l=1u m=2\n.ends a\n")


def test_garbled_field_refused():
    with pytest.raises(merge_fingers.NetlistError, match="unexpected field"):
        merge_fingers.merge(".subckt a d g s\nX0 d g s s sg13_lv_nmos w=1u l=1u junk\n.ends a\n")


def test_missing_and_empty_files_fail(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "empty.spice").write_text("")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "no .subckt" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
