import subprocess
import sys
from pathlib import Path

import pytest

from wakram import MeasureError
from wakram.storage import check_log, check_pairs

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PAIRS = [("v(xdut.q)", "v(xdut.qb)"), ("v(xlatch.a)", "v(xlatch.b)")]


def pair_file(folder, rows):
    lines = [" time            v(xdut.q)       v(xdut.qb)      v(xlatch.a)     v(xlatch.b)"]
    for index, row in enumerate(rows):
        lines.append(f" {index * 1e-10:.8e}" + "".join(f"  {value: .8e}" for value in row))
    path = folder / "pairs.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def storage(*args):
    return subprocess.run(
        [sys.executable, "-m", "wakram.storage", *args],
        cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )


# STORAGE PAIRS

GOOD_ROWS = [
    (1.20, 0.00, 0.02, 1.19),
    (1.10, 0.30, 0.10, 1.15),
    (1.19, 0.01, 0.01, 1.20),
]


def test_good_pairs_pass(tmp_path):
    assert check_pairs(pair_file(tmp_path, GOOD_ROWS), PAIRS, VDD) is None


def test_pair_that_dips_only_between_the_end_points_passes(tmp_path):
    rows = [GOOD_ROWS[0], (0.65, 0.55, 0.60, 0.60), GOOD_ROWS[2]]
    assert check_pairs(pair_file(tmp_path, rows), PAIRS, VDD) is None


def test_pair_that_collapses_at_the_last_point_fails(tmp_path):
    rows = GOOD_ROWS[:2] + [(0.70, 0.50, 0.01, 1.20)]
    with pytest.raises(MeasureError, match=r"pair v\(xdut\.q\) v\(xdut\.qb\) .* last time point"):
        check_pairs(pair_file(tmp_path, rows), PAIRS, VDD)


def test_pair_that_is_bad_at_the_first_point_fails(tmp_path):
    rows = [(1.20, 0.00, 0.60, 0.62)] + GOOD_ROWS[1:]
    with pytest.raises(MeasureError, match=r"pair v\(xlatch\.a\) v\(xlatch\.b\) .* first time point"):
        check_pairs(pair_file(tmp_path, rows), PAIRS, VDD)


def test_first_bad_pair_is_named(tmp_path):
    rows = [(1.20, 0.00, 0.60, 0.62), GOOD_ROWS[1], (0.70, 0.50, 0.60, 0.62)]
    with pytest.raises(MeasureError, match=r"pair v\(xdut\.q\) v\(xdut\.qb\) .* last time point"):
        check_pairs(pair_file(tmp_path, rows), PAIRS, VDD)


@pytest.mark.parametrize("split_v, passes", [(0.97, True), (0.95, False)])
def test_pair_split_limit_is_0p8_vdd(tmp_path, split_v, passes):
    rows = [GOOD_ROWS[0], (1.20, 1.20 - split_v, 0.0, 1.2)]
    path = pair_file(tmp_path, rows)
    if passes:
        check_pairs(path, PAIRS, VDD)
    else:
        with pytest.raises(MeasureError, match="0.960 V needed"):
            check_pairs(path, PAIRS, VDD)


def test_pair_may_hold_either_state(tmp_path):
    rows = [(0.00, 1.20, 1.19, 0.02), (0.01, 1.19, 1.20, 0.00)]
    check_pairs(pair_file(tmp_path, rows), PAIRS, VDD)


def test_missing_pair_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        check_pairs(tmp_path / "absent.dat", PAIRS, VDD)


def test_missing_pair_column_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut\.qbar\)'"):
        check_pairs(pair_file(tmp_path, GOOD_ROWS), [("v(xdut.q)", "v(xdut.qbar)")], VDD)


def test_garbled_pair_file_fails(tmp_path):
    path = tmp_path / "pairs.dat"
    path.write_text(" time  v(xdut.q)  v(xdut.qb)\n 0  1.2  0.0\n 1e-10  1.2\n")
    with pytest.raises(MeasureError, match="2 columns where the header has 3"):
        check_pairs(path, PAIRS[:1], VDD)


def test_no_pairs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no storage pair"):
        check_pairs(pair_file(tmp_path, GOOD_ROWS), [], VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_vdd_fails(tmp_path, vdd):
    with pytest.raises(MeasureError, match="not a positive number"):
        check_pairs(pair_file(tmp_path, GOOD_ROWS), PAIRS, vdd)


# NGSPICE LOG


@pytest.mark.parametrize("name", ["log_clean.log", "log_stepped.log"])
def test_clean_log_passes(name):
    assert check_log(CASES / name) is None


def test_transient_op_fallback_fails():
    with pytest.raises(MeasureError, match="fell back to a transient one.*Transient op started"):
        check_log(CASES / "log_fallback.log")


def test_failed_operating_point_fails():
    with pytest.raises(MeasureError, match="failed.*Transient op failed, timestep too small"):
        check_log(CASES / "log_failed.log")


def test_source_stepping_failure_without_transient_op_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(
        "Circuit: latch\n"
        "Note: Starting source stepping\n"
        "Warning: source stepping failed\n"
    )
    with pytest.raises(MeasureError, match="operating point failed.*source stepping failed"):
        check_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        check_log(tmp_path / "absent.log")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty log"):
        check_log(path)


def test_log_without_a_circuit_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Batch mode\n")
    with pytest.raises(MeasureError, match="no ngspice simulation log"):
        check_log(path)


# COMMAND LINE


def test_command_line_is_silent_when_all_is_well(tmp_path):
    result = storage(
        "--data", str(pair_file(tmp_path, GOOD_ROWS)), "--log", str(CASES / "log_clean.log"),
        "--vdd", "1.2", "--pair", "v(xdut.q)", "v(xdut.qb)", "--pair", "v(xlatch.a)", "v(xlatch.b)",
    )
    assert (result.returncode, result.stdout, result.stderr) == (0, "", "")


@pytest.mark.parametrize(
    "log, rows, reason",
    [
        ("log_fallback.log", GOOD_ROWS, "fell back to a transient one"),
        ("log_failed.log", GOOD_ROWS, "Transient op failed"),
        ("log_clean.log", GOOD_ROWS[:2] + [(0.7, 0.5, 0.0, 1.2)], "last time point"),
        ("absent.log", GOOD_ROWS, "no such file"),
    ],
)
def test_command_line_failure_exits_1(tmp_path, log, rows, reason):
    result = storage(
        "--data", str(pair_file(tmp_path, rows)), "--log", str(CASES / log),
        "--vdd", "1.2", "--pair", "v(xdut.q)", "v(xdut.qb)", "--pair", "v(xlatch.a)", "v(xlatch.b)",
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


def test_command_line_without_pairs_exits_1(tmp_path):
    result = storage(
        "--data", str(pair_file(tmp_path, GOOD_ROWS)), "--log", str(CASES / "log_clean.log"),
        "--vdd", "1.2",
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "--pair" in result.stderr
