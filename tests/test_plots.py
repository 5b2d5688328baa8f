import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def nbl_points(corner, depths):
    return [("nbl", f"{corner}_nbl_code_{code}.0_temp_-40.0", "depth_mv", depth)
            for code, depth in depths.items()]


def table(points):
    lines = ["# test table", "\t".join(plots.COLUMNS)]
    lines += ["\t".join((bench, run, figure, f"{value:g}")) for bench, run, figure, value in points]
    return "\n".join(lines) + "\n"


def test_depth_by_code_reads_each_code_of_its_corner():
    points = nbl_points("ss", {3: 169.2, 0: 1.4, 2: 138.0, 1: 76.1}) + nbl_points("fs", {2: 170.0})
    assert plots.depth_by_code(points, "ss") == {0: 1.4, 1: 76.1, 2: 138.0, 3: 169.2}


def test_depth_by_code_missing_code_fails():
    with pytest.raises(ValueError, match="codes"):
        plots.depth_by_code(nbl_points("ss", {0: 1.4, 1: 76.1, 3: 169.2}), "ss")


def test_spread_known_answer():
    mean, sigma, ratio = plots.spread([1.0, 2.0, 3.0])
    assert (mean, sigma, ratio) == (2.0, 1.0, 2.0)


def test_points_garbled_row_fails(tmp_path):
    path = tmp_path / "points.tsv"
    path.write_text(table([("nbl", "ss", "depth_mv", 1.0)]) + "nbl\tss\tdepth_mv\n")
    with pytest.raises(ValueError, match="fields"):
        plots.read_points(path)
    path.write_text("bench run figure value\n")
    with pytest.raises(ValueError, match="first line"):
        plots.read_points(path)


def test_draw_writes_small_pictures(tmp_path):
    points = []
    for corner in ("ss", "ff", "fs"):
        points += nbl_points(corner, {0: 1.0, 1: 80.0, 2: 150.0, 3: 190.0})
    points += [("wm", f"ss_temp_-40_sample_{n}", "wm_mv", 350.0 + n) for n in range(1, 41)]
    points += [("dynamic", f"ss_close_ns_2.1_sample_{n}", "margin_ns", 1.9 + 0.001 * n) for n in range(1, 41)]
    points += [("dynamic", f"ss_close_ns_2.1_temp_85_sample_{n}", "margin_ns", -5.0) for n in range(1, 41)]
    path = tmp_path / "points.tsv"
    path.write_text(table(points))
    written = plots.draw(plots.read_points(path), tmp_path)
    assert {p.name for p in written} == {"nbl_depth.png", "write_margin.png"}
    assert all(0 < p.stat().st_size < 100_000 for p in written)


def recorded_run(runs, name, bench, run, post, printed="post.log"):
    folder = runs / name / "spec" / bench / run
    folder.mkdir(parents=True)
    if printed == "post.log":
        (folder / "run.log").write_text("")
    if post is not None:
        (folder / printed).write_text(post)


def test_collect_keeps_the_plotted_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "COMMANDS", {"nbl_ss": "nbl --corner ss"})
    recorded_run(tmp_path, "nbl_ss", "nbl", "ss_nbl_code_2.0", "depth_mv = 138\nclose_mv = 35\n")
    out = tmp_path / "points.tsv"
    assert plots.collect(tmp_path, out) == 1
    assert plots.read_points(out) == [("nbl", "ss_nbl_code_2.0", "depth_mv", 138.0)]


def test_collect_reads_a_command_bench_from_its_command_log(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "COMMANDS", {"wm_ss": "wm --corner ss"})
    recorded_run(tmp_path, "wm_ss", "wm", "ss_temp_-40_sample_1", "wm_mv = 420\ntrip_mv = 280\n",
                 printed="command.log")
    out = tmp_path / "points.tsv"
    assert plots.collect(tmp_path, out) == 1
    assert plots.read_points(out) == [("wm", "ss_temp_-40_sample_1", "wm_mv", 420.0)]


@pytest.mark.parametrize("post", [None, "", "no figure here\n"])
def test_collect_fails_on_a_run_without_figures(tmp_path, monkeypatch, post):
    monkeypatch.setattr(plots, "COMMANDS", {"nbl_ss": "nbl --corner ss"})
    recorded_run(tmp_path, "nbl_ss", "nbl", "ss_nbl_code_2.0", "depth_mv = 138\n")
    recorded_run(tmp_path, "nbl_ss", "nbl", "ss_nbl_code_3.0", post)
    with pytest.raises(SystemExit, match="ss_nbl_code_3.0"):
        plots.collect(tmp_path, tmp_path / "points.tsv")


def test_collect_fails_on_a_missing_or_empty_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "COMMANDS", {"nbl_ss": "nbl --corner ss"})
    with pytest.raises(SystemExit, match="missing"):
        plots.collect(tmp_path, tmp_path / "points.tsv")
    (tmp_path / "nbl_ss" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit, match="holds no run"):
        plots.collect(tmp_path, tmp_path / "points.tsv")


def test_dynamic_samples_at_85_c_are_left_out():
    points = [("dynamic", f"ss_close_ns_2.1_sample_{n}", "margin_ns", 1.9) for n in range(1, 4)]
    points += [("dynamic", f"ss_close_ns_2.1_temp_85_sample_{n}", "margin_ns", -5.0) for n in range(1, 4)]
    points += [("wm", f"ss_temp_-40_sample_{n}", "wm_mv", 350.0) for n in range(1, 4)]
    points += [("wm", f"ss_temp_85_sample_{n}", "wm_mv", -1.0) for n in range(1, 4)]
    assert plots.write_margin_samples(points) == ([350.0] * 3, [1.9] * 3)
