import subprocess
import sys

import pytest

from wakram import access, datasheet, patterns
from wakram.post import BenchError

from test_post import LOW, REPO, VDD, Case, array_pairs, held

TCK = 10e-9


# ACCESS TIMING

def access_case(ready=(6.0, 5.4, 6.2, 5.3), done=(1.8, 1.1, 1.7, 1.2),
                dout=((2.1, 2.0, 2.2, 2.1), (2.3, 2.2, 2.2, 2.1)), moved=0.0, lost=None):
    """A run of the access deck, times in ns after each clock edge."""
    start = patterns.checkerboard_start()
    end = patterns.sequence_end(start, access.ACCESSES)
    if lost is not None:
        end = {**end, lost: end[lost] ^ 1}
    pairs = array_pairs(start, end)
    pairs.update({f"xsa{i}": held(1, 1) for i in range(patterns.SLICES)})
    edges = ["# cycle clk ready_fall ready_rise done dout0 dout1 dout2 dout3"]
    levels = ["# cycle low0 high0 low1 high1 low2 high2 low3 high3"]
    reads = iter(dout)
    for cycle, write, *_ in access.ACCESSES:
        clk = (cycle + 0.5) * TCK + 0.03e-9
        times = [-1.0] * 4 if write else [clk + 1e-9 * t for t in next(reads)]
        row = [clk, clk + 0.6e-9, clk + 1e-9 * ready[cycle], clk + 1e-9 * done[cycle], *times]
        edges.append(f"{cycle} " + " ".join(f"{t:.6G}" for t in row))
        if write:
            level = [(LOW, LOW + moved)] * patterns.SLICES
        else:
            level = [(LOW, VDD - LOW)] * patterns.SLICES
        levels.append(f"{cycle} " + " ".join(f"{a:.6G} {b:.6G}" for a, b in level))
    return Case({"vdd": VDD, "tck": TCK}, pairs,
                {"edges.txt": "\n".join(edges) + "\n", "levels.txt": "\n".join(levels) + "\n"})


def test_access_known_times(tmp_path):
    out = access.measure(access_case().write(tmp_path))
    assert out["read_clk_to_dout_ns"] == pytest.approx(2.3, abs=1e-3)
    assert out["write_clk_to_ready_ns"] == pytest.approx(6.2, abs=1e-3)
    assert out["read_clk_to_ready_ns"] == pytest.approx(5.4, abs=1e-3)
    assert out["write_clk_to_done_ns"] == pytest.approx(1.8, abs=1e-3)
    assert out["read_clk_to_done_ns"] == pytest.approx(1.2, abs=1e-3)
    assert out["clk_to_ready_fall_ns"] == pytest.approx(0.6, abs=1e-3)
    assert out["dout_to_ready_ns"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("ready, worst", [((6.0, 5.4, 6.9, 5.3), 6.9), ((6.9, 5.4, 6.0, 5.3), 6.9)])
def test_access_takes_the_later_write_in_both_orders(tmp_path, ready, worst):
    out = access.measure(access_case(ready=ready).write(tmp_path))
    assert out["write_clk_to_ready_ns"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("dout, worst", [(((2.1,) * 4, (2.6, 2.2, 2.2, 2.1)), 2.6),
                                         (((2.6, 2.2, 2.2, 2.1), (2.1,) * 4), 2.6)])
def test_access_takes_the_later_read_in_both_orders(tmp_path, dout, worst):
    out = access.measure(access_case(dout=dout).write(tmp_path))
    assert out["read_clk_to_dout_ns"] == pytest.approx(worst, abs=1e-3)


def test_access_ready_before_done_fails(tmp_path):
    with pytest.raises(BenchError, match="done"):
        access.measure(access_case(done=(1.8, 6.0, 1.7, 1.2)).write(tmp_path))


def test_access_dout_before_the_clock_fails(tmp_path):
    with pytest.raises(BenchError, match="dout0"):
        access.measure(access_case(dout=((-0.5, 2.0, 2.0, 2.0), (2.1,) * 4)).write(tmp_path))


def test_access_dout_moving_in_a_write_fails(tmp_path):
    with pytest.raises(BenchError, match="write cycle"):
        access.measure(access_case(moved=0.5).write(tmp_path))


def test_access_lost_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="end data"):
        access.measure(access_case(lost=(15, 15)).write(tmp_path))


def test_access_missing_or_garbled_edges_fail(tmp_path):
    case = access_case()
    folder = case.write(tmp_path / "garbled")
    (folder / "edges.txt").write_text("# cycle\n0 5e-9 oops\n")
    with pytest.raises(BenchError):
        access.measure(folder)
    folder = case.write(tmp_path / "missing")
    (folder / "levels.txt").unlink()
    with pytest.raises(BenchError, match="missing"):
        access.measure(folder)


# SETUP AND HOLD

def search_steps(threshold, low, high, pin_shift=0.0, count=datasheet.STEPS):
    """The deck's bisection against a register that is right from threshold (ns) up."""
    steps = [(high, high >= threshold, high + pin_shift), (low, low >= threshold, low + pin_shift)]
    while len(steps) < count:
        value = 0.5 * (low + high)
        passed = value >= threshold
        steps.append((value, passed, value + pin_shift))
        if passed:
            high = value
        else:
            low = value
    return steps


def steps_case(setup=0.123, hold=-0.061, accepted=1):
    lines = ["# search value_ns passed accepted pin_ns"]
    for search, (threshold, low, high) in enumerate(((setup, -0.5, 1.0), (hold, -1.0, 1.0))):
        for value, passed, pin in search_steps(threshold, low, high, pin_shift=0.004):
            lines.append(f"{search} {value:.6G} {int(passed)} {accepted} {pin:.6G}")
    return Case({"vdd": VDD}, {}, {"steps.txt": "\n".join(lines) + "\n"})


def test_bisection_finds_a_known_threshold():
    least, bracket = datasheet.bisection(search_steps(0.123, -0.5, 1.0))
    assert bracket == pytest.approx(1.5 / 256)
    assert 0.123 <= least < 0.123 + bracket


def test_bisection_gives_the_pin_time_of_the_least_pass():
    least, _ = datasheet.bisection(search_steps(0.123, -0.5, 1.0, pin_shift=0.03))
    assert 0.153 <= least < 0.16


@pytest.mark.parametrize("threshold", [1.2, -0.7])
def test_bisection_outside_its_bounds_fails(threshold):
    with pytest.raises(BenchError, match="bound"):
        datasheet.bisection(search_steps(threshold, -0.5, 1.0))


def test_bisection_short_or_off_midpoint_fails():
    with pytest.raises(BenchError, match="runs"):
        datasheet.bisection(search_steps(0.1, -0.5, 1.0, count=6))
    steps = search_steps(0.1, -0.5, 1.0)
    steps[4] = (steps[4][0] + 0.05, *steps[4][1:])
    with pytest.raises(BenchError, match="midpoint"):
        datasheet.bisection(steps)


def test_bisection_missed_pin_edge_fails():
    steps = search_steps(0.1, -0.5, 1.0)
    steps[3] = (*steps[3][:2], -1e9)
    with pytest.raises(BenchError, match="missed"):
        datasheet.bisection(steps)


def test_setup_and_hold_known_answer(tmp_path):
    out = datasheet.setup_hold(steps_case().write(tmp_path))
    assert 0.127 <= out["setup_ns"] < 0.127 + 0.006
    assert -0.057 <= out["hold_ns"] < -0.057 + 0.008


def test_setup_hold_edge_not_accepted_fails(tmp_path):
    with pytest.raises(BenchError, match="accepted"):
        datasheet.setup_hold(steps_case(accepted=0).write(tmp_path))


# STANDBY CURRENT

def standby_case(vdd_ua=0.52, vdda_ua=0.31, early=None):
    start = patterns.checkerboard_start()
    pairs = array_pairs(start, start)
    early = early or (vdd_ua, vdda_ua)
    return Case({"vdd": VDD, "vdd_ua": vdd_ua, "vdda_ua": vdda_ua,
                 "vdd_early_ua": early[0], "vdda_early_ua": early[1]}, pairs)


def test_standby_known_answer(tmp_path):
    out = datasheet.standby(standby_case().write(tmp_path))
    assert out == {"vdd_ua": 0.52, "vdda_ua": 0.31, "total_ua": pytest.approx(0.83)}


@pytest.mark.parametrize("early", [(1.04, 0.31), (0.52, 0.155)])
def test_standby_unsettled_fails(tmp_path, early):
    with pytest.raises(BenchError, match="not settled"):
        datasheet.standby(standby_case(early=early).write(tmp_path))


def test_standby_reversed_current_fails(tmp_path):
    with pytest.raises(BenchError, match="feeds"):
        datasheet.standby(standby_case(vdda_ua=-0.31, early=(0.52, -0.31)).write(tmp_path))


# SENSE NOISE

def noise_case(**changes):
    figures = {"vdd": VDD, "sae_bias_v": 0.58, "di_t_v": 1.03, "di_c_v": 1.03,
               "gain_1mhz": 5.3, "input_total_v": 8.8e-4, **changes}
    return Case(figures, {})


def test_noise_known_answer(tmp_path):
    out = datasheet.sense_noise(noise_case().write(tmp_path))
    assert out["input_noise_uv"] == pytest.approx(880)


@pytest.mark.parametrize("changes", [{"sae_bias_v": -1}, {"di_c_v": 0.8}, {"di_t_v": 1.19, "di_c_v": 1.19},
                                     {"gain_1mhz": 0.07}])
def test_noise_unsound_bias_fails(tmp_path, changes):
    with pytest.raises(BenchError):
        datasheet.sense_noise(noise_case(**changes).write(tmp_path))


def test_noise_missing_figure_fails_from_the_command(tmp_path):
    folder = noise_case().write(tmp_path)
    (folder / "figures.txt").write_text("vdd 1.2\n")
    result = subprocess.run([sys.executable, "-m", "wakram.datasheet", "sense_noise", "--dir", str(folder)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and result.stdout == "" and "missing" in result.stderr
