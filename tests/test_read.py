import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wakram.post import BenchError, read_table
from wakram.read import margins_mv, offset_mv, read_reads

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


def offset_rows(name):
    return read_table(CASES / name, 2, "dv and dout")


def command(bench, folder):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(REPO), "SIGNOFF_DIR": str(folder)}
    return subprocess.run(
        [sys.executable, "-m", "wakram.read", bench],
        cwd=REPO, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )


def pairs_text(cells):
    return "# cell q_first qb_first q_last qb_last\n" + "".join(
        f"{cell} {VDD * bit} {VDD * (1 - bit)} {VDD * bit} {VDD * (1 - bit)}\n" for cell, bit in cells)


# OFFSET

@pytest.mark.parametrize("name, switch_mv", [("read_offset_7p3.txt", 7.3), ("read_offset_m20p2.txt", -20.2)])
def test_offset_is_found_within_1_mv(name, switch_mv):
    assert offset_mv(offset_rows(name), VDD) == pytest.approx(switch_mv, abs=1.0)


def test_offset_outside_the_bisection_fails():
    with pytest.raises(BenchError, match="decision is 1 at every offset run"):
        offset_mv(offset_rows("read_offset_outside.txt"), VDD)


def test_offset_of_the_wrong_polarity_fails():
    rows = [(dv, VDD - dout) for dv, dout in offset_rows("read_offset_7p3.txt")]
    with pytest.raises(BenchError, match="do not decide 0 below and 1 above"):
        offset_mv(rows, VDD)


def test_offset_bracket_too_wide_fails():
    with pytest.raises(BenchError, match="bracketed only to 6.00 mV"):
        offset_mv(offset_rows("read_offset_7p3.txt")[:4], VDD)


def test_offset_off_the_rails_fails():
    rows = offset_rows("read_offset_7p3.txt")
    rows[3] = (rows[3][0], 0.5)
    with pytest.raises(BenchError, match="not within 10% of a rail"):
        offset_mv(rows, VDD)


# MARGIN

def test_margin_of_each_value_takes_the_offset_with_its_sign():
    reads = read_reads(CASES / "read_reads_sound.txt")
    margins = margins_mv(reads, 7.3, VDD)
    assert margins[0] == pytest.approx(465.8 + 7.3)
    assert margins[1] == pytest.approx(431.5 - 7.3)


def test_a_read_that_decides_wrong_fails():
    reads = read_reads(CASES / "read_reads_swapped.txt")
    with pytest.raises(BenchError, match="the read of 0 decided 1"):
        margins_mv(reads, 7.3, VDD)


@pytest.mark.parametrize("name, reason", [
    ("read_reads_one_value.txt", "no read of 1"),
    ("read_reads_garbled.txt", "not a number"),
])
def test_missing_or_garbled_reads_fail(name, reason):
    with pytest.raises(BenchError, match=reason):
        read_reads(CASES / name)


def read_folder(folder, reads="read_reads_sound.txt", offset="read_offset_7p3.txt", sae_missing=0):
    (folder / "figures.txt").write_text(f"vdd {VDD}\nsae_missing {sae_missing}\n")
    (folder / "pairs.txt").write_text(pairs_text([("xsa_data0", 0), ("xr15c3_data0", 0)]))
    shutil.copy(CASES / reads, folder / "reads.txt")
    shutil.copy(CASES / offset, folder / "offset.txt")
    shutil.copy(CASES / "log_clean.log", folder / "run.log")
    return folder


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


@pytest.mark.parametrize("offset, expected", [
    ("read_offset_7p3.txt", 431.5 - 6.75),
    ("read_offset_m20p2.txt", 465.8 - 20.25),
])
def test_read_prints_the_worse_value_in_either_order(tmp_path, offset, expected):
    result = command("read", read_folder(tmp_path, offset=offset))
    assert result.returncode == 0, result.stderr
    out = figures(result)
    assert out["margin_mv"] == pytest.approx(expected, abs=0.01)
    assert out["swing_mv"] == pytest.approx(431.5)


@pytest.mark.parametrize("change, reason", [
    ({"reads": "read_reads_swapped.txt"}, "decided 1"),
    ({"offset": "read_offset_outside.txt"}, "switch lies outside"),
    ({"sae_missing": 1}, "sae did not rise"),
])
def test_unsound_read_prints_no_figure(tmp_path, change, reason):
    result = command("read", read_folder(tmp_path, **change))
    assert result.returncode == 1 and result.stdout == ""
    assert reason in result.stderr


# HALF-SELECTED CELLS

HALF_CELLS = [("xcells.xr15c0", 1), ("xcells.xr15c1", 0), ("xcells.xr15c2", 1), ("xcells.xr15c3", 0)]


def half_folder(folder, half="half_sound.txt"):
    (folder / "figures.txt").write_text(f"vdd {VDD}\nlift_mv 104.6\n")
    (folder / "pairs.txt").write_text(pairs_text(HALF_CELLS))
    shutil.copy(CASES / half, folder / "half.txt")
    shutil.copy(CASES / "log_clean.log", folder / "run.log")
    return folder


def test_half_selected_prints_the_least_difference(tmp_path):
    result = command("halfsel", half_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"least_mv": pytest.approx(1094.2), "lift_mv": pytest.approx(104.6)}


def test_half_selected_least_in_the_other_order(tmp_path):
    folder = half_folder(tmp_path)
    lines = (folder / "half.txt").read_text().splitlines()
    (folder / "half.txt").write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    result = command("halfsel", folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["least_mv"] == pytest.approx(1094.2)


@pytest.mark.parametrize("half, reason", [
    ("half_wrong_bit.txt", "measured as holding 0, its pair starts at 1"),
    ("half_two_cells.txt", "2 half-selected cells measured, 3 expected"),
])
def test_unsound_half_selected_prints_no_figure(tmp_path, half, reason):
    result = command("halfsel", half_folder(tmp_path, half))
    assert result.returncode == 1 and result.stdout == ""
    assert reason in result.stderr


def test_half_selected_missing_file_prints_no_figure(tmp_path):
    folder = half_folder(tmp_path)
    (folder / "half.txt").unlink()
    result = command("halfsel", folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "half.txt: missing" in result.stderr
