import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wakram import patterns, start
from wakram.post import BenchError

from test_post import LOW, array_pairs, held

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


# RUN FOLDERS

def start_run(folder, reads="start_reads_ss0.txt", changes=None, drop=(), flipped=()):
    """A run folder from the ss case 0 run's figures, with figures changed or dropped and the
    cells in flipped ending on the other value."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / "log_clean.log", folder / "run.log")
    shutil.copyfile(CASES / reads, folder / "reads.txt")
    lines = []
    for line in (CASES / "start_figures_ss0.txt").read_text().splitlines():
        name = line.split()[0]
        if name in drop:
            continue
        if changes and name in changes:
            line = f"{name} {changes[name]}"
        lines.append(line)
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    data = patterns.checkerboard_start()
    pairs = array_pairs(data, {cell: bit ^ (cell in flipped) for cell, bit in data.items()})
    pairs.update({f"xsa{i}": held(1, 0, VDD) for i in range(patterns.SLICES)})
    pairs.update({f"xregister_{b}_latch": held(1, 0, VDD) for b in range(13)})
    pairs["xstart_latch"] = held(1, 1, VDD)
    rows = ["# cell a_first b_first a_last b_last"]
    rows += [f"{cell} " + " ".join(f"{level:.6G}" for level in levels) for cell, levels in pairs.items()]
    (folder / "pairs.txt").write_text("\n".join(rows) + "\n")
    return folder


def command(folder):
    return subprocess.run([sys.executable, "-m", "wakram.start", "--dir", str(folder)],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


# KNOWN ANSWERS

def test_ss_case_0_run(tmp_path):
    figures = start.measure(start_run(tmp_path))
    assert figures == {"ready_after_start": 1, "start_edge_taken": 1, "start_dout_ok": 1,
                       "start_read_ok": 1, "other_cells_changed": 0,
                       "start_to_ready_ns": pytest.approx(4.3986)}


def test_start_word_is_the_checkerboard_start_of_word_3():
    assert start.START_WORD == 0b1100
    assert start.WRITTEN_WORD ^ start.START_WORD == 0b1111


def test_ignored_start_edge_prints_no_time(tmp_path):
    # ready fell only at the write's edge
    run = start_run(tmp_path, changes={"t_ready_fall": "2.09E-08", "t_ready_rise": "2.45E-08"})
    figures = start.measure(run)
    assert figures["start_edge_taken"] == 0
    assert figures["ready_after_start"] == 1
    assert "start_to_ready_ns" not in figures


def test_ready_that_never_rises_prints_no_time(tmp_path):
    run = start_run(tmp_path, changes={"t_ready_rise": "-1", "ready_start": "4.1E-06"})
    figures = start.measure(run)
    assert (figures["start_edge_taken"], figures["ready_after_start"]) == (1, 0)
    assert "start_to_ready_ns" not in figures


@pytest.mark.parametrize("level, high", [(0.87, 1), (0.86, 0)])
def test_ready_high_from_0p8_vdd(tmp_path, level, high):
    assert start.measure(start_run(tmp_path, changes={"ready_start": level}))["ready_after_start"] == high


@pytest.mark.parametrize("reads", ["start_reads_mid_rail.txt", "start_reads_old_word.txt"])
def test_wrong_or_unresolved_read_back(tmp_path, reads):
    figures = start.measure(start_run(tmp_path, reads=reads))
    assert (figures["start_dout_ok"], figures["start_read_ok"]) == (1, 0)


@pytest.mark.parametrize("flipped, changed", [([(5, 5)], 1), ([(5, 5), (0, 0)], 2),
                                              ([(10, 2), (15, 15)], 0)])
def test_cells_changed_outside_the_two_written_words(tmp_path, flipped, changed):
    assert start.measure(start_run(tmp_path, flipped=flipped))["other_cells_changed"] == changed


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("reads, reason", [("start_reads_garbled.txt", "not a number"),
                                           ("start_reads_no_back.txt", "one 'start' and one 'back'")])
def test_garbled_reads_fail(tmp_path, reads, reason):
    with pytest.raises(BenchError, match=reason):
        start.measure(start_run(tmp_path, reads=reads))


@pytest.mark.parametrize("name", ["t_clk", "t_ready_fall", "ready_start", "case"])
def test_missing_figure_fails(tmp_path, name):
    with pytest.raises(BenchError, match=f"figure {name} missing"):
        start.measure(start_run(tmp_path, drop=[name]))


@pytest.mark.parametrize("changes, reason", [({"t_clk": "-1"}, "start edge"), ({"case": "4"}, "start case"),
                                             ({"ready_start": "1.O8"}, "not a number")])
def test_bad_figure_fails(tmp_path, changes, reason):
    with pytest.raises(BenchError, match=reason):
        start.measure(start_run(tmp_path, changes=changes))


def test_missing_cell_fails(tmp_path):
    run = start_run(tmp_path)
    lines = (run / "pairs.txt").read_text().splitlines()
    (run / "pairs.txt").write_text("\n".join(line for line in lines if not line.startswith("xr7c7 ")) + "\n")
    with pytest.raises(BenchError, match="no storage pair for xr7c7"):
        start.measure(run)


def test_unresolved_start_latch_fails(tmp_path):
    run = start_run(tmp_path)
    with (run / "pairs.txt").open("a") as pairs:
        pairs.write(f"xstart_latch {VDD} {LOW} 0.61 0.59\n")
    with pytest.raises(BenchError, match="xstart_latch: .* last point"):
        start.measure(run)


def test_command_line(tmp_path):
    result = command(start_run(tmp_path / "sound"))
    assert (result.returncode, result.stderr) == (0, "")
    assert "start_to_ready_ns = 4.3986" in result.stdout.splitlines()
    run = start_run(tmp_path / "no_reads")
    (run / "reads.txt").unlink()
    result = command(run)
    assert (result.returncode, result.stdout) == (1, "")
    assert "reads.txt: missing" in result.stderr
