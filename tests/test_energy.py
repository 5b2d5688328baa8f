import subprocess
import sys

import pytest

from wakram import energy, patterns
from wakram.post import BenchError

from test_post import REPO, VDD, Case, held

TCK = 10e-9
SPLIT = {"sequencer_pj": 1.49, "nbl_pj": 0.60, "driver_pj": 0.20, "replica_pj": 0.13,
         "decode_pj": 0.10, "array_pj": 0.22, "sense_pj": 0.002}


def energy_case(split=None, pin=2.742, ready=(0.8e-9, 3.2e-9), stays=None):
    """A run of the energy deck, with ready's edges after the measured clock edge."""
    figures = {"vdd": VDD, "tck": TCK, **(SPLIT if split is None else split), "pin_pj": pin,
               "ready_fall_s": 1.5 * TCK + ready[0], "ready_s": 1.5 * TCK + ready[1]}
    pairs = {}
    for i, cell in enumerate(energy.WORD_CELLS):
        before, after = (energy.HELD_WORD >> i) & 1, (energy.WRITTEN_WORD >> i) & 1
        pairs[cell] = held(before, before if cell == stays else after)
    return Case(figures, pairs)


def command(folder):
    return subprocess.run(
        [sys.executable, "-m", "wakram.energy", "--dir", str(folder)],
        cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )


# KNOWN ANSWER

def test_word_63_starts_as_the_deck_expects():
    start = patterns.checkerboard_start()
    word = sum(start[cell] << i for i, cell in enumerate(patterns.word_cells(15, 3, 0)))
    assert word == energy.HELD_WORD
    assert [f"xr{r}c{c}" for r, c in patterns.word_cells(15, 3, 0)] == list(energy.WORD_CELLS)

def test_split_and_sum(tmp_path):
    out = energy.measure(energy_case().write(tmp_path))
    assert out["sum_pj"] == pytest.approx(2.742, abs=1e-9)
    assert out["pin_pj"] == pytest.approx(2.742, abs=1e-9)
    assert out["nbl_pj"] == pytest.approx(0.60, abs=1e-9)


def test_command_prints_every_figure(tmp_path):
    result = command(energy_case().write(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == [f"{group}_pj" for group in energy.GROUPS] + ["sum_pj", "pin_pj"]
    assert float(printed["sequencer_pj"]) == pytest.approx(1.49)
    assert float(printed["sum_pj"]) == pytest.approx(2.742)


# MISSING OR GARBLED INPUT

def test_missing_figures_file_fails(tmp_path):
    folder = energy_case().write(tmp_path)
    (folder / "figures.txt").unlink()
    result = command(folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "missing" in result.stderr


def test_garbled_figure_fails(tmp_path):
    folder = energy_case().write(tmp_path)
    text = (folder / "figures.txt").read_text().replace("nbl_pj 0.6", "nbl_pj 0.6 pJ")
    (folder / "figures.txt").write_text(text)
    result = command(folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "nbl_pj" in result.stderr


def test_missing_group_fails(tmp_path):
    split = {name: value for name, value in SPLIT.items() if name != "sense_pj"}
    with pytest.raises(BenchError, match="sense_pj"):
        energy.measure(energy_case(split).write(tmp_path))


def test_failed_simulation_fails(tmp_path):
    case = energy_case()
    case.log = "log_failed.log"
    result = command(case.write(tmp_path))
    assert result.returncode == 1 and result.stdout == ""


# CHECKS ON THE RUN

def test_sum_away_from_the_pins_fails(tmp_path):
    with pytest.raises(BenchError, match="at the pins"):
        energy.measure(energy_case(pin=3.20).write(tmp_path))


def test_write_running_into_the_next_cycle_fails(tmp_path):
    with pytest.raises(BenchError, match="ready"):
        energy.measure(energy_case(ready=(0.8e-9, 5.4e-9)).write(tmp_path))


def test_cell_that_did_not_flip_fails(tmp_path):
    with pytest.raises(BenchError, match="xr15c11"):
        energy.measure(energy_case(stays="xr15c11").write(tmp_path))
