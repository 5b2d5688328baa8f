import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from wakram import patterns, post

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LOW = 4.35338e-07              # a resolved low node as the decks print it


# RUN FOLDERS

def held(first, last, vdd=VDD):
    """q_first qb_first q_last qb_last of a cell that holds first, then last."""
    def pair(bit):
        return (vdd - LOW, LOW) if bit else (LOW, vdd - LOW)
    return (*pair(first), *pair(last))


@dataclass
class Case:
    figures: dict
    pairs: dict
    files: dict = field(default_factory=dict)
    log: str = "log_clean.log"

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / self.log, folder / "run.log")
        (folder / "figures.txt").write_text(
            "".join(f"{name} {value:.6G}\n" for name, value in self.figures.items()))
        lines = ["# cell q_first qb_first q_last qb_last"]
        lines += [f"{cell} " + " ".join(f"{level:.6G}" for level in levels)
                  for cell, levels in self.pairs.items()]
        (folder / "pairs.txt").write_text("\n".join(lines) + "\n")
        for name, text in self.files.items():
            (folder / name).write_text(text)
        return folder


def array_pairs(start, end, prefix=""):
    return {post.cell_name(prefix, row, col): held(start[(row, col)], end[(row, col)])
            for row, col in sorted(start)}


def bits(word):
    return [(word >> i) & 1 for i in range(patterns.SLICES)]


def nbl_case(code=2, depth=150.0, depth_lower=80.0):
    figures = {"vdd": VDD, "code": code, "depth_mv": depth, "close_mv": 18.3,
               "zero_side_at_clamp_off_mv": 0.14}
    if code > 0:
        figures.update(clamp_gate_at_kick_v=0.0055, lower_code=code - 1,
                       depth_lower_mv=depth_lower)
    start = patterns.nbl_start()
    end = {**start, (15, 3): 1}
    return Case(figures, array_pairs(start, end, "xcells."))


def leakage_case(zeros=0.0065, ones=0.0071):
    zero = {(row, col): 0 for row in range(patterns.ROWS) for col in range(patterns.COLUMNS)}
    one = {cell: 1 for cell in zero}
    return Case({"vdd": VDD, "zeros_ua": zeros, "ones_ua": ones},
                {**array_pairs(zero, zero, "xarr0."), **array_pairs(one, one, "xarr1.")})


def checkerboard_run(row_of=lambda row: row, select_of=lambda select: select):
    """End state and read words of the checkerboard sequence through an address decode."""
    data = patterns.checkerboard_start()
    reads = {}
    for cycle, write, row, select, word in patterns.checkerboard_cycles():
        row, select = row_of(row), select_of(select)
        if write:
            data.update(patterns.word_cells(row, select, word))
        else:
            reads[cycle] = sum(data[(row, patterns.column(i, select))] << i
                               for i in range(patterns.SLICES))
    return data, reads


def read_lines(reads):
    lines = ["# cycle dout0 dout1 dout2 dout3"]
    for cycle, levels in sorted(reads.items()):
        lines.append(f"{cycle} " + " ".join(f"{level:.6G}" for level in levels))
    return "\n".join(lines) + "\n"


def checkerboard_case(end=None, reads=None):
    if end is None:
        end, reads = checkerboard_run()
    start = patterns.checkerboard_start()
    pairs = array_pairs(start, end)
    pairs.update({f"xsa{i}": held(1, 1) for i in range(patterns.SLICES)})
    levels = {cycle: [VDD - LOW if bit else LOW for bit in bits(word)]
              for cycle, word in reads.items()}
    figures = {"vdd": VDD, "code": 2, "write_pj": 0.82, "writes": 32, "edges_missing": 0,
               "write_phase_to_precharge_ns": 0.21, "clamp_off_to_kick_ns": 0.05,
               "wordline_low_to_release_ns": 0.32, "zero_side_at_clamp_off_mv": 1.2}
    return Case(figures, pairs, {"reads.txt": read_lines(levels)})


def flip_case(first=0.1345, second=0.1313):
    start = patterns.checkerboard_start()
    end = {**start, **patterns.word_cells(15, 3, 0b1111)}
    figures = {"vdd": VDD, "first_flip_ns": first, "second_flip_ns": second,
               "first_edge_ns": 7.6e-9, "zero_side_first_mv": 0.67,
               "zero_side_second_mv": 0.085, "times_ok": 1}
    return Case(figures, array_pairs(start, end))


def disturb_end(lost=(), unwritten=()):
    half, boosted, written = patterns.disturb_groups()
    end = {**patterns.disturb_start(), **written}
    for cell in lost:
        end[cell] ^= 1
    for cell in unwritten:
        end[cell] = 1
    return end


def disturb_case(depth=200.0, code=3, lost=(), unwritten=()):
    start = patterns.disturb_start()
    return Case({"vdd": VDD, "code": code, "boosted_depth_mv": depth},
                array_pairs(start, disturb_end(lost, unwritten)))


def wrdata(names, rows):
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


CLEAN = {"nbl": nbl_case, "leakage": leakage_case, "checkerboard": checkerboard_case,
         "flip": flip_case, "disturb": disturb_case}
BENCHES = sorted(CLEAN)
HEADLINE = {"nbl": "depth_mv", "leakage": "array_ua", "checkerboard": "words_ok",
            "flip": "wl_to_flip_ns", "disturb": "half_selected_kept"}


def bench(name, case, folder):
    return post.BENCHES[name](case.write(folder))


def command(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "wakram.post", *args],
        cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
        env=env,
    )


def printed(result):
    return dict(re.fullmatch(r"(\w+) = (\S+)", line).groups()
                for line in result.stdout.splitlines())


def assert_no_figure(result, reason=""):
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


# STORAGE STATE

@pytest.mark.parametrize("name", BENCHES)
def test_clean_set_passes(tmp_path, name):
    assert HEADLINE[name] in bench(name, CLEAN[name](), tmp_path)


@pytest.mark.parametrize("point", ["first", "last"])
@pytest.mark.parametrize("name", BENCHES)
def test_unresolved_pair_voids_every_bench(tmp_path, name, point):
    case = CLEAN[name]()
    victim = sorted(case.pairs)[len(case.pairs) // 2]
    levels = list(case.pairs[victim])
    index = 0 if point == "first" else 2
    levels[index:index + 2] = [0.1, 0.1 + 0.79 * VDD]
    case.pairs[victim] = tuple(levels)
    with pytest.raises(post.BenchError, match=rf"{re.escape(victim)}: .* at the {point} point"):
        bench(name, case, tmp_path)
    assert_no_figure(command(name, "--dir", str(tmp_path)), victim)


@pytest.mark.parametrize("split, passes", [(0.81, True), (0.79, False)])
@pytest.mark.parametrize("point", ["first", "last"])
def test_pair_limit_is_0p8_vdd(tmp_path, point, split, passes):
    case = leakage_case()
    index = 0 if point == "first" else 2
    levels = list(case.pairs["xarr1.xr7c7"])
    levels[index:index + 2] = [VDD - 0.05, VDD - 0.05 - split * VDD]
    case.pairs["xarr1.xr7c7"] = tuple(levels)
    if passes:
        bench("leakage", case, tmp_path)
    else:
        with pytest.raises(post.BenchError, match="xarr1.xr7c7"):
            bench("leakage", case, tmp_path)


def test_unresolved_sense_latch_voids_the_checkerboard(tmp_path):
    case = checkerboard_case()
    case.pairs["xsa2"] = (0.6, 0.6, VDD - LOW, LOW)
    with pytest.raises(post.BenchError, match="xsa2: .* first point"):
        bench("checkerboard", case, tmp_path)


@pytest.mark.parametrize("name", BENCHES)
def test_transient_op_fallback_voids_every_bench(tmp_path, name):
    case = CLEAN[name]()
    case.log = "log_fallback.log"
    assert_no_figure(command(name, "--dir", str(case.write(tmp_path))),
                     "fell back to a transient one")


@pytest.mark.parametrize("name", BENCHES)
def test_missing_pairs_file_voids_every_bench(tmp_path, name):
    folder = CLEAN[name]().write(tmp_path)
    (folder / "pairs.txt").unlink()
    with pytest.raises(post.BenchError, match="pairs.txt: missing"):
        post.BENCHES[name](folder)


def test_garbled_pair_line_fails(tmp_path):
    folder = leakage_case().write(tmp_path)
    with (folder / "pairs.txt").open("a") as pairs:
        pairs.write("xarr0.xr0c0 1.2 0\n")
    with pytest.raises(post.BenchError, match="expected a cell and four levels"):
        post.leakage(folder)


# NBL

def test_nbl_code_0_prints_a_negative_raw_depth_as_0(tmp_path):
    figures = bench("nbl", nbl_case(code=0, depth=-2.02626e-05), tmp_path)
    assert figures["depth_mv"] == 0
    assert figures["ideal_mv"] == 0
    assert "step_mv" not in figures


@pytest.mark.parametrize("code, lower_units, units", [(1, 0, 2), (2, 2, 4), (3, 4, 5)])
def test_nbl_step_rule_at_half_the_ideal_step(tmp_path, code, lower_units, units):
    unit = post.ideal_depth_mv(VDD, 1) / 2
    half_step = 0.5 * (units - lower_units) * unit
    depth_lower = 0.8 * lower_units * unit
    figures = bench("nbl", nbl_case(code, depth_lower + half_step + 0.01, depth_lower), tmp_path)
    assert figures["depth_mv"] == pytest.approx(depth_lower + half_step + 0.01, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(half_step + 0.01, abs=1e-3)
    assert figures["ideal_mv"] == pytest.approx(units * unit)
    with pytest.raises(post.BenchError, match="under half the ideal step"):
        bench("nbl", nbl_case(code, depth_lower + half_step - 0.01, depth_lower), tmp_path)


def test_nbl_code_1_counts_a_negative_lower_depth_as_0(tmp_path):
    figures = bench("nbl", nbl_case(code=1, depth=77.36, depth_lower=-2.0e-05), tmp_path)
    assert figures["step_mv"] == pytest.approx(77.36)


def test_nbl_depth_that_did_not_rise_fails(tmp_path):
    with pytest.raises(post.BenchError, match="under half the ideal step"):
        bench("nbl", nbl_case(code=2, depth=132.8, depth_lower=132.8), tmp_path)


def test_nbl_negative_depth_above_code_0_fails(tmp_path):
    with pytest.raises(post.BenchError, match="under half the ideal step"):
        bench("nbl", nbl_case(code=1, depth=-3.0, depth_lower=-2.0e-05), tmp_path)


@pytest.mark.parametrize("code, missing", [
    (0, "depth_mv"), (0, "vdd"), (0, "code"),
    (2, "depth_mv"), (2, "lower_code"), (2, "depth_lower_mv"), (2, "clamp_gate_at_kick_v"),
])
def test_nbl_missing_figure_fails(tmp_path, code, missing):
    case = nbl_case(code=code)
    del case.figures[missing]
    with pytest.raises(post.BenchError, match=f"figure {missing} missing"):
        bench("nbl", case, tmp_path)
    assert_no_figure(command("nbl", "--dir", str(tmp_path)), missing)


def test_nbl_code_outside_the_generator_fails(tmp_path):
    with pytest.raises(post.BenchError, match="outside 0 to 3"):
        bench("nbl", nbl_case(code=4), tmp_path)


def test_nbl_lower_code_must_be_the_next_lower_code(tmp_path):
    case = nbl_case(code=2, depth=132.8, depth_lower=132.8)
    case.figures["lower_code"] = 2
    with pytest.raises(post.BenchError):
        bench("nbl", case, tmp_path)


@pytest.mark.parametrize("value", ["nan", "inf", "deep"])
def test_nbl_unreadable_figure_fails(tmp_path, value):
    folder = nbl_case().write(tmp_path)
    text = (folder / "figures.txt").read_text()
    (folder / "figures.txt").write_text(re.sub(r"^depth_mv .*$", f"depth_mv {value}", text,
                                               flags=re.MULTILINE))
    with pytest.raises(post.BenchError, match=r"figures\.txt:3: "):
        post.nbl(folder)


# CHECKERBOARD

def test_checkerboard_clean_run_reads_32_words(tmp_path):
    figures = bench("checkerboard", checkerboard_case(), tmp_path)
    assert figures["words_ok"] == 32
    assert figures["write_pj"] == pytest.approx(0.82)


def test_checkerboard_counts_only_the_expected_words(tmp_path):
    end, reads = checkerboard_run()
    reads[17] ^= 0b0100
    reads[63] ^= 0b1111
    assert bench("checkerboard", checkerboard_case(end, reads), tmp_path)["words_ok"] == 30


@pytest.mark.parametrize("share, passes", [
    (0.19, True), (0.21, False), (0.5, False), (0.79, False), (0.81, True)])
def test_checkerboard_dout_between_0p2_and_0p8_vdd_fails(tmp_path, share, passes):
    case = checkerboard_case()
    text = case.files["reads.txt"].splitlines()
    fields = text[5].split()
    fields[3] = f"{share * VDD:.6G}"
    text[5] = " ".join(fields)
    case.files["reads.txt"] = "\n".join(text) + "\n"
    if passes:
        bench("checkerboard", case, tmp_path)
    else:
        with pytest.raises(post.BenchError, match="dout2 .* is neither 0 nor 1"):
            bench("checkerboard", case, tmp_path)


def test_checkerboard_end_state_that_differs_fails(tmp_path):
    end, reads = checkerboard_run()
    end[(9, 6)] ^= 1
    with pytest.raises(post.BenchError, match="1 cells do not hold the expected end data, first xr9c6"):
        bench("checkerboard", checkerboard_case(end, reads), tmp_path)


def test_checkerboard_missing_read_fails(tmp_path):
    end, reads = checkerboard_run()
    del reads[48]
    with pytest.raises(post.BenchError, match="no read sampled in cycle 48"):
        bench("checkerboard", checkerboard_case(end, reads), tmp_path)


def test_checkerboard_missing_cell_fails(tmp_path):
    case = checkerboard_case()
    del case.pairs["xr15c15"]
    with pytest.raises(post.BenchError, match="no storage pair for xr15c15"):
        bench("checkerboard", case, tmp_path)


def test_checkerboard_write_count_must_match_the_sequence(tmp_path):
    case = checkerboard_case()
    case.figures["writes"] = 31
    with pytest.raises(post.BenchError, match="31 write cycles measured"):
        bench("checkerboard", case, tmp_path)


@pytest.mark.parametrize("select_of", [
    pytest.param(lambda select: 0, id="addr1-0_stuck_00"),
    pytest.param(lambda select: select & 0b10, id="addr0_stuck_0"),
    pytest.param(lambda select: select | 0b10, id="addr1_stuck_1"),
])
def test_checkerboard_dead_column_address_bit_prints_no_words(tmp_path, select_of):
    end, reads = checkerboard_run(select_of=select_of)
    assert end != patterns.checkerboard_end()
    result = command("checkerboard", "--dir", str(checkerboard_case(end, reads).write(tmp_path)))
    assert_no_figure(result, "do not hold the expected end data")
    assert "words_ok" not in result.stdout


@pytest.mark.parametrize("stuck", [0, 1])
@pytest.mark.parametrize("row_bit", range(4))
def test_checkerboard_stuck_row_address_bit_prints_no_words(tmp_path, row_bit, stuck):
    def row_of(row):
        return row | (1 << row_bit) if stuck else row & ~(1 << row_bit)
    end, reads = checkerboard_run(row_of=row_of)
    result = command("checkerboard", "--dir", str(checkerboard_case(end, reads).write(tmp_path)))
    assert_no_figure(result, "do not hold the expected end data")
    assert "words_ok" not in result.stdout


# DISTURB

def test_disturb_clean_run_keeps_every_cell(tmp_path):
    figures = bench("disturb", disturb_case(), tmp_path)
    assert figures == {"half_selected_kept": 12, "boosted_kept": 60, "boosted_depth_mv": 200.0}


@pytest.mark.parametrize("lost, half, boosted", [
    ([(15, 0), (15, 14)], 10, 60),
    ([(0, 3), (7, 7), (14, 15)], 12, 57),
    ([(15, 1), (3, 11)], 11, 59),
])
def test_disturb_counts_kept_cells_of_each_group(tmp_path, lost, half, boosted):
    figures = bench("disturb", disturb_case(lost=lost), tmp_path)
    assert (figures["half_selected_kept"], figures["boosted_kept"]) == (half, boosted)


def test_disturb_ignores_cells_off_both_groups(tmp_path):
    figures = bench("disturb", disturb_case(lost=[(3, 4), (14, 14)]), tmp_path)
    assert (figures["half_selected_kept"], figures["boosted_kept"]) == (12, 60)


def test_disturb_failed_write_fails(tmp_path):
    with pytest.raises(post.BenchError, match="the write itself failed at xr15c7"):
        bench("disturb", disturb_case(unwritten=[(15, 7)]), tmp_path)


@pytest.mark.parametrize("code", [1, 2, 3])
def test_disturb_depth_rule_at_0p7_of_the_ideal_depth(tmp_path, code):
    least = 0.70 * post.ideal_depth_mv(VDD, code)
    assert bench("disturb", disturb_case(depth=least + 0.01, code=code), tmp_path)
    with pytest.raises(post.BenchError, match=f"under {least:.1f} mV"):
        bench("disturb", disturb_case(depth=least - 0.01, code=code), tmp_path)


def test_disturb_missing_cell_fails(tmp_path):
    case = disturb_case()
    del case.pairs["xr2c3"]
    with pytest.raises(post.BenchError, match="no storage pair for xr2c3"):
        bench("disturb", case, tmp_path)


# FLIP

@pytest.mark.parametrize("first, second", [(0.1345, 0.1313), (0.1313, 0.1345)])
def test_flip_reports_the_later_of_the_two_flips(tmp_path, first, second):
    figures = bench("flip", flip_case(first, second), tmp_path)
    assert figures["wl_to_flip_ns"] == pytest.approx(0.1345)
    assert figures["zero_side_max_mv"] == pytest.approx(0.67)


def test_flip_missing_edge_fails(tmp_path):
    case = flip_case()
    case.figures["times_ok"] = 0
    with pytest.raises(post.BenchError, match="was not found in its cycle"):
        bench("flip", case, tmp_path)
    assert_no_figure(command("flip", "--dir", str(tmp_path)), "not found")


def test_flip_passes_the_release_figures_with_their_signs(tmp_path):
    case = flip_case()
    case.figures.update({"after_close_min_mv": -91.4, "at_precharge_mv": 91.3,
                         "release_to_mux_off_ns": -0.154, "driver_off_after_wl_ns": 2.04})
    figures = bench("flip", case, tmp_path)
    assert figures["after_close_min_mv"] == pytest.approx(-91.4)
    assert figures["at_precharge_mv"] == pytest.approx(91.3)
    assert figures["release_to_mux_off_ns"] == pytest.approx(-0.154)
    assert figures["driver_off_after_wl_ns"] == pytest.approx(2.04)


def test_flip_without_release_figures_prints_none_of_them(tmp_path):
    figures = bench("flip", flip_case(), tmp_path)
    assert "at_precharge_mv" not in figures and "after_close_min_mv" not in figures


@pytest.mark.parametrize("missing", ["first_flip_ns", "second_flip_ns", "times_ok"])
def test_flip_missing_figure_fails(tmp_path, missing):
    case = flip_case()
    del case.figures[missing]
    with pytest.raises(post.BenchError, match=f"figure {missing} missing"):
        bench("flip", case, tmp_path)


# LEAKAGE AND WRITE MARGIN

@pytest.mark.parametrize("zeros, ones", [(0.0065, 0.0071), (0.0071, 0.0065)])
def test_leakage_reports_the_larger_solid_pattern(tmp_path, zeros, ones):
    figures = bench("leakage", leakage_case(zeros, ones), tmp_path)
    assert figures == {"array_ua": 0.0071, "zeros_ua": zeros, "ones_ua": ones}


@pytest.mark.parametrize("missing", ["zeros_ua", "ones_ua"])
def test_leakage_missing_pattern_fails(tmp_path, missing):
    case = leakage_case()
    del case.figures[missing]
    with pytest.raises(post.BenchError, match=f"figure {missing} missing"):
        bench("leakage", case, tmp_path)


# COMMAND LINE

@pytest.mark.parametrize("name", BENCHES)
def test_command_line_prints_name_value_lines(tmp_path, name):
    result = command(name, "--dir", str(CLEAN[name]().write(tmp_path)))
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout.endswith("\n")
    figures = printed(result)
    assert HEADLINE[name] in figures
    assert all(math.isfinite(float(value)) for value in figures.values())


def test_command_line_values(tmp_path):
    result = command("checkerboard", "--dir", str(checkerboard_case().write(tmp_path)))
    assert printed(result)["words_ok"] == "32"
    result = command("leakage", "--dir", str(leakage_case().write(tmp_path / "leakage")))
    assert printed(result)["array_ua"] == "0.0071"


def test_command_line_takes_the_run_folder_from_signoff_dir(tmp_path):
    folder = leakage_case().write(tmp_path)
    result = command("leakage", env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0
    assert "array_ua = 0.0071" in result.stdout.splitlines()


def test_command_line_without_a_run_folder_exits_1():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_no_figure(command("leakage", env=env), "no run folder")


@pytest.mark.parametrize("log", ["absent.log", "log_failed.log", "log_fallback.log"])
def test_command_line_bad_log_exits_1(tmp_path, log):
    folder = leakage_case().write(tmp_path)
    if log == "absent.log":
        (folder / "run.log").unlink()
    else:
        shutil.copyfile(CASES / log, folder / "run.log")
    assert_no_figure(command("leakage", "--dir", str(folder)), "run.log")


def test_command_line_missing_figures_file_exits_1(tmp_path):
    folder = flip_case().write(tmp_path)
    (folder / "figures.txt").unlink()
    assert_no_figure(command("flip", "--dir", str(folder)), "figures.txt: missing")


@pytest.mark.parametrize("args", [("nonesuch",), ()])
def test_command_line_bad_arguments_exit_1(tmp_path, args):
    result = command(*args, "--dir", str(leakage_case().write(tmp_path)))
    assert_no_figure(result)


def test_checkerboard_missing_edge_prints_nothing(tmp_path):
    case = checkerboard_case()
    case.figures["edges_missing"] = 1
    with pytest.raises(post.BenchError, match="edge of a write cycle"):
        bench("checkerboard", case, tmp_path)
