import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wakram.post import BenchError
from wakram.sense import read_decisions, switch_point_mv

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def decisions(name, direction=None):
    sweeps = read_decisions(CASES / name)
    if direction is None:
        direction, = sweeps
    return sweeps[direction]


def stepped(switch_mv, step_mv=2.0):
    rows = []
    for k in range(61):
        dv = -60 + step_mv * k
        level = VDD if dv > switch_mv else 0.0
        rows.append((dv, level, level))
    return rows


def run_folder(folder, decisions_case="sense_both_7p3_up_5p1_down.txt", pairs=(VDD, 0.0, VDD, 0.0), log="log_clean.log", events=61):
    (folder / "figures.txt").write_text(f"vdd {VDD}\nevents {events}\n")
    (folder / "pairs.txt").write_text("# cell q_first qb_first q_last qb_last\nxsa "
                                      + " ".join(str(level) for level in pairs) + "\n")
    if decisions_case is not None:
        shutil.copy(CASES / decisions_case, folder / "decisions.txt")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def sense(folder, env_dir=True):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(REPO)}
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "wakram.sense"],
        cwd=REPO, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )


# SWITCH POINT

@pytest.mark.parametrize("name, switch_mv", [
    ("sense_switch_7p3_up.txt", 7.3),
    ("sense_switch_m13p9_down.txt", -13.9),
])
def test_switch_point_is_found_within_1_mv(name, switch_mv):
    assert switch_point_mv(decisions(name), VDD) == pytest.approx(switch_mv, abs=1.0)


@pytest.mark.parametrize("switch_mv", [-59.9, -21.01, -0.5, 0.0, 3.999, 44.7, 59.2])
def test_switch_point_anywhere_in_the_sweep(switch_mv):
    assert switch_point_mv(stepped(switch_mv), VDD) == pytest.approx(switch_mv, abs=1.0)


def test_order_of_the_rows_does_not_matter():
    rows = stepped(12.4)
    assert switch_point_mv(list(reversed(rows)), VDD) == switch_point_mv(rows, VDD)


@pytest.mark.parametrize("name", ["sense_wrong_way_up.txt", "sense_wrong_way_down.txt"])
def test_wrong_polarity_fails(name):
    with pytest.raises(BenchError, match="from 1 to 0 .* wrong polarity"):
        switch_point_mv(decisions(name), VDD)


def test_non_monotonic_decisions_fail():
    with pytest.raises(BenchError, match="not monotonic in dv, it changes at 8.00, 20.00, 22.00 mV"):
        switch_point_mv(decisions("sense_not_monotonic.txt"), VDD)


def test_decisions_that_never_switch_fail():
    with pytest.raises(BenchError, match="the decision is 1 at every dv from -60.00 to 60.00 mV"):
        switch_point_mv(decisions("sense_never_switches.txt"), VDD)


def test_output_off_the_rails_fails():
    with pytest.raises(BenchError, match="dout at 8.00 mV at 0.550 V is not within 10% of a rail"):
        switch_point_mv(decisions("sense_mid_rail.txt"), VDD)


def test_output_latch_that_loses_the_decision_fails():
    with pytest.raises(BenchError, match="output latch lost the decision at 40.00 mV"):
        switch_point_mv(decisions("sense_not_held.txt"), VDD)


def test_coarse_bracket_fails():
    with pytest.raises(BenchError, match="bracketed only to 4.00 mV"):
        switch_point_mv(stepped(7.3, step_mv=4.0)[:31], VDD)


# DECISION FILE

def test_missing_decision_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_decisions(tmp_path / "decisions.txt")


def test_each_direction_is_read_apart():
    sweeps = read_decisions(CASES / "sense_both_7p3_up_5p1_down.txt")
    assert switch_point_mv(sweeps[1], VDD) == pytest.approx(7.3, abs=1.0)
    assert switch_point_mv(sweeps[-1], VDD) == pytest.approx(5.1, abs=1.0)


def test_garbled_decision_file_fails():
    with pytest.raises(BenchError, match=r"sense_garbled.txt:23: not a number"):
        decisions("sense_garbled.txt")


@pytest.mark.parametrize("text, reason", [
    ("1 -2 0 0\n1 2 1.2\n", "expected a direction, dv and two levels"),
    ("1 -2 0 0\n1 2 nan 1.2\n", "not finite"),
    ("# direction dv_mv dout_sense dout_held\n", "0 sense events"),
    ("1 -2 0 0\n1 -2 1.2 1.2\n", "two rising events at -2.00 mV"),
    ("1 -2 0 0\n1 2 1.2 1.2\n-1 2 1.2 1.2\n", "1 falling sense events"),
    ("1 -2 0 0\n1 2 1.2 1.2\n0 2 1.2 1.2\n", "direction 0 is neither"),
])
def test_malformed_decision_rows_fail(tmp_path, text, reason):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        read_decisions(path)


# COMMAND

@pytest.mark.parametrize("case, up, down", [
    ("sense_both_7p3_up_5p1_down.txt", 7.3, 5.1),
    ("sense_both_m2p2_up_9p8_down.txt", -2.2, 9.8),
])
def test_sound_run_prints_the_offset_of_each_direction(tmp_path, case, up, down):
    result = sense(run_folder(tmp_path, case))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert sorted(figures) == ["hysteresis_mv", "offset_down_mv", "offset_mv"]
    assert float(figures["offset_mv"]) == pytest.approx(up, abs=1.0)
    assert float(figures["offset_down_mv"]) == pytest.approx(down, abs=1.0)
    assert float(figures["hysteresis_mv"]) == pytest.approx(up - down, abs=1.0)


@pytest.mark.parametrize("case, change, reason", [
    ("sense_wrong_way_up.txt", {}, "wrong polarity"),
    ("sense_not_monotonic.txt", {}, "not monotonic"),
    ("sense_never_switches.txt", {}, "at every dv"),
    ("sense_garbled.txt", {}, "not a number"),
    ("sense_truncated.txt", {}, "45 falling sense events read, the deck ran 61"),
    ("sense_switch_7p3_up.txt", {}, "0 falling sense events read, the deck ran 61"),
    (None, {}, "decisions.txt: missing"),
    ("sense_both_7p3_up_5p1_down.txt", {"pairs": (VDD, 0.0, 0.7, 0.5)}, "0.200 V at the last point"),
    ("sense_both_7p3_up_5p1_down.txt", {"pairs": (0.6, 0.6, VDD, 0.0)}, "0.000 V at the first point"),
    ("sense_both_7p3_up_5p1_down.txt", {"log": "log_failed.log"}, "operating point or simulation failed"),
    ("sense_both_7p3_up_5p1_down.txt", {"log": "log_fallback.log"}, "fell back to a transient one"),
])
def test_unsound_run_prints_no_figure(tmp_path, case, change, reason):
    result = sense(run_folder(tmp_path, case, **change))
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


def test_missing_log_prints_no_figure(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    result = sense(folder)
    assert result.returncode == 1 and result.stdout == ""
    assert "no such file" in result.stderr


def test_no_run_folder_prints_no_figure(tmp_path):
    result = sense(tmp_path, env_dir=False)
    assert result.returncode == 1 and result.stdout == ""
    assert "no run folder" in result.stderr


def test_bad_argument_exits_1():
    result = subprocess.run(
        [sys.executable, "-m", "wakram.sense", "--no-such-option"],
        cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
    )
    assert result.returncode == 1 and result.stdout == ""
