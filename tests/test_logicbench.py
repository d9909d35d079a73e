"""Table reading, judging and output parsing of the logic bench."""

from pathlib import Path

import pytest

from bullseyevco.logicbench import (BenchError, Record, allowed_endings, judge, main, parse_records, parse_reset,
                                    read_table)

CASES = Path(__file__).parent / "cases"
VTUNE = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def known_mhz(code, vtune):
    return 960.0 - 6.0 * code - 20.0 * (vtune - 0.6)


def table_text(skip=None, extra=""):
    lines = ["# known table", "# code vtune_v f_mhz", ""]
    for code in range(16):
        for vtune in VTUNE:
            if (code, vtune) != skip:
                lines.append(f"{code} {vtune:.1f} {known_mhz(code, vtune):.3f}")
    return "\n".join(lines) + "\n" + extra


def centre(first, step=6.0):
    """Frequencies at 0.6 V falling by step a code."""
    return [first - step * code for code in range(16)]


def record(code, high_side, mhz, fail="0", kind="search", done="1"):
    return Record(kind, high_side, str(code), done, fail, mhz, "test")


def test_read_known_table(tmp_path):
    path = tmp_path / "known.table"
    path.write_text(table_text())
    table = read_table(path)
    assert len(table) == 16 and all(len(row) == 9 for row in table)
    assert table[0][4] == pytest.approx(960.0)
    assert table[15][0] == pytest.approx(878.0)
    assert table[7][8] == pytest.approx(910.0)


def test_read_synthetic_tables():
    for name in ("tt", "ss_cold", "ff_hot"):
        table = read_table(CASES / f"synthetic_{name}.table")
        assert table[0][4] > 940.0 and table[15][4] < 890.0
    assert read_table(CASES / "synthetic_tt.table")[0][4] == pytest.approx(962.19, abs=0.01)


def test_missing_table(tmp_path):
    with pytest.raises(BenchError, match="no table"):
        read_table(tmp_path / "absent.table")


@pytest.mark.parametrize("text", [
    table_text(skip=(3, 0.5)),
    table_text(extra="3 0.5 941.0\n"),
    table_text(extra="3 0.55 941.0\n"),
    table_text(extra="16 0.5 941.0\n"),
    table_text(extra="3 0.5\n"),
    table_text(extra="3 0.5 fast\n"),
    table_text(skip=(3, 0.5), extra="3 0.5 -941.0\n"),
    table_text(skip=(3, 0.5), extra="3 0.5 990.0\n"),
    "",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "garbled.table"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_table(path)


def test_highest_code_at_target():
    # code 5 sits 1 MHz above 905 MHz, code 6 5 MHz below it
    mhz = centre(936.0)
    assert mhz[5] == 906.0 and mhz[6] == 900.0
    assert judge(record(5, 0, mhz)) is None
    assert judge(record(6, 0, mhz)) is not None
    assert judge(record(4, 0, mhz)) is not None


def test_highest_code_at_target_high_range():
    # code 3 sits 3 MHz above 925 MHz, code 4 3 MHz below it
    mhz = centre(946.0)
    assert judge(record(3, 1, mhz)) is None
    assert judge(record(4, 1, mhz)) is not None
    assert judge(record(2, 1, mhz)) is not None
    assert judge(record(3, 0, mhz)) is not None


def test_code_within_a_count_below():
    # code 6 sits 2 MHz below 905 MHz, within one count
    mhz = centre(939.0)
    assert mhz[6] == 903.0
    assert allowed_endings(mhz, 0) == {(5, 0), (6, 0)}
    assert judge(record(6, 0, mhz)) is None
    assert judge(record(7, 0, mhz)) is not None


def test_target_out_of_reach():
    # code 15 15 MHz above, 6 MHz above and 11 MHz above the low target
    assert allowed_endings(centre(1010.0), 0) == {(15, 1)}
    assert allowed_endings(centre(1001.0), 0) == {(15, 0)}
    assert allowed_endings(centre(1006.0), 0) == {(15, 0), (15, 1)}
    # code 0 15 MHz and 6 MHz below the high target
    assert allowed_endings(centre(910.0), 1) == {(0, 1)}
    assert allowed_endings(centre(919.0), 1) == {(0, 0)}
    assert judge(record(0, 1, centre(910.0), fail="0")) is not None
    assert judge(record(0, 1, centre(910.0), fail="1")) is None


def test_failure_kind():
    mhz = centre(936.0)
    assert judge(record(8, 0, mhz, fail="1", kind="failure")) is None
    assert judge(record(8, 0, mhz, fail="0", kind="failure")) is not None
    assert judge(record(5, 0, mhz, fail="1", kind="failure")) is not None


def test_unknown_outputs_are_wrong():
    mhz = centre(936.0)
    assert judge(record("x", 0, mhz)) is not None
    assert judge(record(5, 0, mhz, fail="x")) is not None
    assert judge(record(5, 0, mhz, done="0")) is not None


def record_line(code, label):
    mhz = " ".join(f"{value:.4f}" for value in centre(936.0))
    return f"record kind=search range=0 code={code} done=1 fail=0 mhz= {mhz} | tt {label}"


def test_parse_records():
    text = "\n".join(["logic: tt, seed 1", record_line(5, "first"), record_line(6, "second"), "logic: 2 searches"])
    records = parse_records(text)
    assert [item.code for item in records] == ["5", "6"]
    assert records[1].label == "tt second"
    assert records[0].mhz[5] == pytest.approx(906.0)


@pytest.mark.parametrize("text", [
    record_line(5, "first"),
    record_line(5, "first") + "\nlogic: 2 searches",
    record_line(5, "first") + "\nlogic: 1 searches\nlogic: 1 searches",
    "record kind=search range=0 code=5 done=1 fail=0 mhz= 1 2 3 | short\nlogic: 1 searches",
])
def test_parse_records_needs_a_matching_count(text):
    with pytest.raises(BenchError):
        parse_records(text)


def test_parse_reset():
    assert parse_reset("reset asserted: ok\nreset: 3 unknown outputs\n12 passed, 2 failed\n") == (3, 12, 2)
    with pytest.raises(BenchError):
        parse_reset("14 passed, 0 failed\n")
    with pytest.raises(BenchError):
        parse_reset("reset: 0 unknown outputs\n")


def test_missing_table_fails_the_run(tmp_path):
    assert main(["--folder", str(tmp_path), "--table", f"tt={tmp_path / 'absent.table'}"]) != 0
    assert main(["--folder", str(tmp_path)]) != 0
