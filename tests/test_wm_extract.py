import re
import subprocess
import sys
from pathlib import Path

import pytest

from wakram import MeasureError
from wakram.wm_extract import boosted_min, trip_point, write_margin_mv

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
Q = "v(xdut.q)"
QB = "v(xdut.qb)"


def write(folder, text, name="case.dat"):
    path = folder / name
    path.write_text(text)
    return path


def wm_extract(*args):
    return subprocess.run(
        [sys.executable, "-m", "wakram.wm_extract", *args],
        cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )


# TRIP POINT


@pytest.mark.parametrize(
    "name, expected_v",
    [("wm_trip_0p3137.dat", 0.3137), ("wm_trip_0p7265.dat", 0.7265)],
)
def test_trip_point_is_found_within_1_mv(name, expected_v):
    assert trip_point(CASES / name, "v-sweep", Q, QB) == pytest.approx(expected_v, abs=1e-3)


def test_trip_point_on_a_sample_that_reaches_zero(tmp_path):
    path = write(
        tmp_path,
        " v-sweep  v(q)  v(qb)\n"
        " 1.2  1.2  0.1\n"
        " 1.1  1.1  0.2\n"
        " 1.0  0.6  0.6\n"
        " 0.9  0.1  1.1\n",
    )
    assert trip_point(path, "v-sweep", "v(q)", "v(qb)") == pytest.approx(1.0)


def test_trip_point_interpolates_between_the_two_points(tmp_path):
    path = write(
        tmp_path,
        " v-sweep  v(q)  v(qb)\n"
        " 0.50  1.20  0.10\n"
        " 0.40  1.00  0.20\n"
        " 0.30  0.20  1.00\n"
        " 0.20  0.00  1.20\n",
    )
    # q - qb goes from +0.8 V to -0.8 V between 0.40 V and 0.30 V
    assert trip_point(path, "v-sweep", "v(q)", "v(qb)") == pytest.approx(0.35)


def test_swapped_bitline_polarity_is_caught():
    with pytest.raises(MeasureError, match="swapped bitline polarity"):
        trip_point(CASES / "wm_swapped.dat", "v-sweep", Q, QB)


def test_swapped_column_names_are_caught():
    with pytest.raises(MeasureError, match="swapped bitline polarity"):
        trip_point(CASES / "wm_trip_0p3137.dat", "v-sweep", QB, Q)


def test_truncated_sweep_fails():
    with pytest.raises(MeasureError, match="never flips"):
        trip_point(CASES / "wm_truncated.dat", "v-sweep", Q, QB)


def test_upward_sweep_fails():
    with pytest.raises(MeasureError, match="downward"):
        trip_point(CASES / "wm_upward.dat", "v-sweep", Q, QB)


def test_sweep_that_turns_back_fails(tmp_path):
    path = write(
        tmp_path,
        " v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n 1.1  1.2  0.0\n 1.15  1.2  0.0\n 0.0  0.0  1.2\n",
    )
    with pytest.raises(MeasureError, match="downward"):
        trip_point(path, "v-sweep", "v(q)", "v(qb)")


def test_cell_that_does_not_hold_1_fails():
    with pytest.raises(MeasureError, match="does not hold 1"):
        trip_point(CASES / "wm_not_held.dat", "v-sweep", Q, QB)


def test_single_point_sweep_fails(tmp_path):
    path = write(tmp_path, " v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n")
    with pytest.raises(MeasureError, match="at least two points"):
        trip_point(path, "v-sweep", "v(q)", "v(qb)")


# GARBLED FILES

GARBLED = {
    "empty": ("", "empty file"),
    "blank": ("\n  \n", "empty file"),
    "header only": (" v-sweep  v(q)  v(qb)\n", "no data rows"),
    "non-number": (" v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n 1.1  1.2  x.5\n", "not a number"),
    "not finite": (" v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n 1.1  nan  0.0\n", "not a finite number"),
    "short row": (" v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n 1.1  1.2\n", "2 columns where the header has 3"),
    "long row": (" v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0  0.3\n", "4 columns where the header has 3"),
    "no names": (" 1.2  1.2  0.0\n 1.1  1.2  0.0\n", "set wr_vecnames"),
    "repeated scale": (
        " v-sweep  v(q)  v-sweep  v(qb)\n 1.2  1.2  1.2  0.0\n", "set wr_singlescale"
    ),
    "blank line inside": (" v-sweep  v(q)  v(qb)\n 1.2  1.2  0.0\n\n 1.1  1.2  0.0\n", "blank line"),
    "missing column": (" v-sweep  v(q)  v(qbar)\n 1.2  1.2  0.0\n 1.1  1.2  0.0\n", "no column 'v\\(qb\\)'"),
}


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        trip_point(tmp_path / "absent.dat", "v-sweep", "v(q)", "v(qb)")


@pytest.mark.parametrize("text, reason", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_sweep_file_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        trip_point(write(tmp_path, text), "v-sweep", "v(q)", "v(qb)")


def test_binary_sweep_file_fails(tmp_path):
    path = tmp_path / "case.dat"
    path.write_bytes(b"\xff\xfe\x00\x81 v-sweep\n")
    with pytest.raises(MeasureError, match="not a text file"):
        trip_point(path, "v-sweep", "v(q)", "v(qb)")


def test_missing_scale_column_fails():
    with pytest.raises(MeasureError, match="no column 'time'"):
        trip_point(CASES / "wm_trip_0p3137.dat", "time", Q, QB)


# BOOSTED MINIMUM

BOOST_LEVELS = {
    "start": [-0.31, -0.12, -0.27, -0.05, 0.4],
    "middle": [1.2, -0.05, -0.24, -0.19, 0.3],
    "end": [1.2, 0.6, -0.08, -0.02, -0.29],
}


def boost_file(folder, levels):
    rows = "".join(f" {index * 1e-10:.8e}  {level: .8e}\n" for index, level in enumerate(levels))
    return write(folder, " time            v(blb)\n" + rows, "boost.dat")


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("place", BOOST_LEVELS.keys())
def test_boosted_min_finds_the_most_negative_level(tmp_path, place, order):
    levels = BOOST_LEVELS[place]
    if order == "reversed":
        levels = levels[::-1]
    expected = {"start": -0.31, "middle": -0.24, "end": -0.29}[place]
    assert boosted_min(boost_file(tmp_path, levels), "time", "v(blb)") == pytest.approx(expected)


def test_boosted_min_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        boosted_min(tmp_path / "absent.dat", "time", "v(blb)")


def test_boosted_min_of_an_empty_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data rows"):
        boosted_min(write(tmp_path, " time  v(blb)\n"), "time", "v(blb)")


def test_boosted_min_of_a_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column 'v\\(bl\\)'"):
        boosted_min(boost_file(tmp_path, [0.0, -0.2]), "time", "v(bl)")


def test_boosted_min_of_a_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        boosted_min(write(tmp_path, " time  v(blb)\n 0  0.0\n 1e-10  -0.2V\n"), "time", "v(blb)")


# WRITE MARGIN


@pytest.mark.parametrize(
    "trip_v, boosted_min_v, expected_mv",
    [(0.3137, -0.25, 563.7), (0.5, -0.1, 600.0), (0.42, -0.35, 770.0), (0.3, 0.0, 300.0)],
)
def test_write_margin_mv(trip_v, boosted_min_v, expected_mv):
    assert write_margin_mv(trip_v, boosted_min_v) == pytest.approx(expected_mv)


@pytest.mark.parametrize("trip_v, boosted_min_v", [(float("nan"), -0.2), (0.3, float("-inf")), ("0.3", -0.2)])
def test_write_margin_of_a_non_number_fails(trip_v, boosted_min_v):
    with pytest.raises(MeasureError, match="not a finite number"):
        write_margin_mv(trip_v, boosted_min_v)


# COMMAND LINE


def test_command_line_prints_the_write_margin(tmp_path):
    boost = boost_file(tmp_path, [1.2, 0.0, -0.25, -0.1])
    result = wm_extract(
        "--sweep", str(CASES / "wm_trip_0p3137.dat"), "--q", Q, "--qb", QB,
        "--boost", str(boost), "--node", "v(blb)",
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    match = re.fullmatch(r"wm_mv = (-?\d+(?:\.\d+)?)\n", result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(563.7, abs=1.0)


@pytest.mark.parametrize(
    "sweep, node, reason",
    [
        ("wm_swapped.dat", "v(blb)", "swapped bitline polarity"),
        ("wm_truncated.dat", "v(blb)", "never flips"),
        ("wm_trip_0p3137.dat", "v(bl)", "no column"),
        ("absent.dat", "v(blb)", "no such file"),
    ],
)
def test_command_line_failure_prints_nothing_on_stdout(tmp_path, sweep, node, reason):
    boost = boost_file(tmp_path, [1.2, -0.25])
    result = wm_extract(
        "--sweep", str(CASES / sweep), "--q", Q, "--qb", QB,
        "--boost", str(boost), "--node", node,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


def test_command_line_with_missing_arguments_exits_1():
    result = wm_extract("--sweep", str(CASES / "wm_trip_0p3137.dat"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "required" in result.stderr
