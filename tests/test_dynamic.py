import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wakram import MeasureError, read_wrdata
from wakram.dynamic import column_figures, write_figures

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


def written(name, code=2):
    return write_figures(read_wrdata(CASES / name), VDD, code)


def column(name):
    return column_figures(read_wrdata(CASES / name), VDD)


# WRITTEN CELL

def test_flip_gives_the_margin_to_the_wordline_close():
    figures = written("dynamic_flip_1p30.txt")
    assert figures["margin_ns"] == pytest.approx(1.70, abs=0.005)
    assert figures["wl_to_flip_ns"] == pytest.approx(0.30, abs=0.005)
    assert figures["close_after_wl_ns"] == pytest.approx(2.00, abs=0.005)
    assert figures["flipped_at_close"] == 1


def test_edges_of_the_slice():
    figures = written("dynamic_flip_1p30.txt")
    assert figures["kick_after_wl_ns"] == pytest.approx(1.492, abs=0.003)
    assert figures["clamp_on_after_wl_ns"] == pytest.approx(2.40, abs=0.003)
    assert figures["release_after_wl_ns"] == pytest.approx(2.492, abs=0.003)
    assert figures["driver_off_after_wl_ns"] == pytest.approx(2.30, abs=0.003)
    assert figures["write_mux_off_after_wl_ns"] == pytest.approx(2.60, abs=0.003)
    assert figures["precharge_after_wl_ns"] == pytest.approx(2.80, abs=0.003)


def test_bitline_depth_and_isolated_level_keep_their_signs():
    figures = written("dynamic_flip_1p30.txt")
    assert figures["depth_mv"] == pytest.approx(136.0, abs=0.5)
    assert figures["after_close_min_mv"] == pytest.approx(-117.0, abs=0.5)
    assert figures["at_precharge_mv"] == pytest.approx(-117.0, abs=1.0)


def test_clamp_back_before_the_kick_keeps_the_write():
    figures = written("dynamic_clamp_first.txt")
    assert figures["kick_landed"] == 0
    assert figures["margin_ns"] == pytest.approx(1.70, abs=0.005)
    assert figures["wl_to_flip_ns"] == pytest.approx(0.30, abs=0.005)
    assert figures["clamp_on_after_wl_ns"] == pytest.approx(1.46, abs=0.003)
    assert "kick_after_wl_ns" not in figures and "release_after_wl_ns" not in figures


def test_kick_before_the_clamp_returns_has_landed():
    assert written("dynamic_flip_1p30.txt")["kick_landed"] == 1


def test_code_00_has_no_kick_edges():
    figures = written("dynamic_flip_1p30.txt", code=0)
    assert "kick_after_wl_ns" not in figures
    assert figures["margin_ns"] == pytest.approx(1.70, abs=0.005)


def test_flip_after_the_close_is_a_negative_margin():
    figures = written("dynamic_flip_late.txt")
    assert figures["margin_ns"] == pytest.approx(-0.20, abs=0.005)
    assert figures["flipped_at_close"] == 0


@pytest.mark.parametrize("name", ["dynamic_never_flips.txt", "dynamic_flips_back.txt"])
def test_a_cell_that_does_not_end_written_is_negative(name):
    figures = written(name)
    assert figures["margin_ns"] == pytest.approx(-1.00, abs=0.005)
    assert figures["flipped_at_close"] == 0
    assert "wl_to_flip_ns" not in figures


def test_a_cell_that_starts_at_1_fails():
    with pytest.raises(MeasureError, match="does not start at 0"):
        written("dynamic_starts_at_1.txt")


def test_a_run_that_ends_before_the_close_fails():
    with pytest.raises(MeasureError, match="never closes"):
        written("dynamic_never_closes.txt")


def test_a_garbled_waveform_fails(tmp_path):
    lines = (CASES / "dynamic_flip_1p30.txt").read_text().splitlines()
    lines[150] = lines[150].replace("e-", "x-", 1)
    (tmp_path / "written.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        write_figures(read_wrdata(tmp_path / "written.txt"), VDD, 2)


def test_a_missing_column_fails(tmp_path):
    lines = (CASES / "dynamic_flip_1p30.txt").read_text().splitlines()
    (tmp_path / "written.txt").write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="no column 'v\\(pch\\)'"):
        write_figures(read_wrdata(tmp_path / "written.txt"), VDD, 2)


# BOOSTED COLUMN

@pytest.mark.parametrize("name", ["dynamic_column_412_first.txt", "dynamic_column_412_last.txt"])
def test_least_difference_whichever_cell_dips(name):
    figures = column(name)
    assert figures["column_least_mv"] == pytest.approx(412.0, abs=0.5)
    assert figures["column_kept"] == 15


def test_a_lost_cell_is_counted_and_goes_negative():
    figures = column("dynamic_column_lost.txt")
    assert figures["column_kept"] == 14
    assert figures["column_least_mv"] == pytest.approx(-1080.0, abs=0.5)


def test_a_column_short_of_a_cell_fails(tmp_path):
    lines = (CASES / "dynamic_column_412_first.txt").read_text().splitlines()
    (tmp_path / "column.txt").write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="14 cells, 15 expected"):
        column_figures(read_wrdata(tmp_path / "column.txt"), VDD)


# WHOLE RUN

def run_folder(folder, written_case="dynamic_flip_1p30.txt", column_case="dynamic_column_412_first.txt"):
    (folder / "figures.txt").write_text(f"vdd {VDD}\ncode 2\n")
    (folder / "pairs.txt").write_text(f"# cell q_first qb_first q_last qb_last\nxcells.xr0c0 0 {VDD} 0 {VDD}\n")
    shutil.copy(CASES / "log_clean.log", folder / "run.log")
    if written_case:
        shutil.copy(CASES / written_case, folder / "written.txt")
    if column_case:
        shutil.copy(CASES / column_case, folder / "column.txt")
    return folder


def dynamic(folder):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(REPO), "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "wakram.dynamic"], cwd=REPO, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def test_whole_run_prints_both_figures(tmp_path):
    result = dynamic(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "margin_ns = 1.7" in result.stdout
    assert "column_least_mv = 412" in result.stdout


@pytest.mark.parametrize("missing", ["written", "column"])
def test_whole_run_without_a_waveform_prints_nothing(tmp_path, missing):
    folder = run_folder(tmp_path, **{f"{missing}_case": None})
    result = dynamic(folder)
    assert result.returncode == 1
    assert result.stdout == ""


def test_whole_run_with_files_of_other_runs_fails(tmp_path):
    folder = run_folder(tmp_path, column_case="dynamic_column_lost.txt")
    lines = (folder / "column.txt").read_text().splitlines()
    (folder / "column.txt").write_text("\n".join(lines[:-5]) + "\n")
    result = dynamic(folder)
    assert result.returncode == 1
    assert "do not share their time points" in result.stderr
