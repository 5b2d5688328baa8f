import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

from wakram import timing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("edges", ROOT / "scripts" / "edges.py")
edges = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edges)

# run folders as signoff sim names them
FOLDERS = {
    "ss": ("flip", "ss", "edges_flip_ss.txt"),
    "sf": ("flip", "sf", "edges_flip_sf.txt"),
    "ff": ("disturb", "ff_nbl_code_3.0_temp_85.0", "edges_disturb_ff.txt"),
    "fs": ("disturb", "fs_nbl_code_3.0_temp_85.0", "edges_disturb_fs.txt"),
}
KNOWN = {
    "ss": {"kick_ns": 1.611, "close_ns": 2.087, "driver_off_ns": 2.082, "mux_off_ns": 2.530,
           "clamp_on_ns": 2.454, "precharge_ns": 3.240},
    "sf": {"kick_ns": 1.209, "close_ns": 1.838, "driver_off_ns": 1.846, "mux_off_ns": 2.194,
           "clamp_on_ns": 2.132, "precharge_ns": 2.755},
    "ff": {"kick_ns": 0.670, "close_ns": 1.134, "driver_off_ns": 1.128, "mux_off_ns": 1.323,
           "clamp_on_ns": 1.286, "precharge_ns": 1.640},
    "fs": {"kick_ns": 0.842, "close_ns": 1.327, "driver_off_ns": 1.313, "mux_off_ns": 1.553,
           "clamp_on_ns": 1.509, "precharge_ns": 1.936},
}


def make_runs(tmp_path, skip=(), **replaced):
    """One --out folder a corner; replaced maps a corner to (run folder name, figures text)."""
    runs = tmp_path / "runs"
    for corner, (bench, name, case) in FOLDERS.items():
        if corner in skip:
            continue
        name, text = replaced.get(corner, (name, (CASES / case).read_text()))
        folder = runs / corner / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text(text)
    return runs


def case(name):
    return (CASES / name).read_text()


# SCRIPT ON HAND-MADE RUNS

def test_known_runs_give_their_edges_to_the_picosecond(tmp_path):
    assert edges.collect(make_runs(tmp_path)) == KNOWN


def test_written_rows_give_the_edges_back(tmp_path, capsys):
    out = tmp_path / "rows.toml"
    assert edges.main(["--runs", str(make_runs(tmp_path)), "--out", str(out), "--source", "hand-made cases"]) == 0
    for corner, known in KNOWN.items():
        assert timing.dynamic_edges(corner, out) == known
    assert edges.parse(out) == (KNOWN, "hand-made cases")
    rows = tomllib.loads(out.read_text())["spec"]
    assert len(rows) == 14
    assert "wrote" in capsys.readouterr().out


def test_a_missing_run_folder_fails_with_its_command(tmp_path):
    with pytest.raises(edges.EdgeError, match="make it with: signoff sim signoff/wakram.toml disturb "
                                             "--corner fs --at nbl_code=3 --at temp=85 --out build/edges/fs"):
        edges.collect(make_runs(tmp_path, skip=("fs",)))


@pytest.mark.parametrize("corner, name", [
    ("ff", "ff_nbl_code_2.0_temp_85.0"),
    ("ff", "ff_temp_85.0"),
    ("ff", "ff_nbl_code_3.0_temp_85.0_sample_1"),
    ("ss", "ss_vdd_1.0"),
    ("ss", "ss_sample_1"),
    ("sf", "ss"),
])
def test_a_run_at_other_conditions_is_not_taken(tmp_path, corner, name):
    text = case(FOLDERS[corner][2])
    with pytest.raises(edges.EdgeError, match=f"no run at {corner}"):
        edges.collect(make_runs(tmp_path, **{corner: (name, text)}))


def test_a_missing_figure_fails(tmp_path):
    runs = make_runs(tmp_path, ss=("ss", case("edges_flip_no_kick.txt")))
    with pytest.raises(edges.EdgeError, match="no kick_after_wl_ns, clamp_on_after_wl_ns"):
        edges.collect(runs)


def test_missing_figures_file_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "sf" / "spec" / "flip" / "sf" / "figures.txt").unlink()
    with pytest.raises(edges.EdgeError, match="figures.txt: missing"):
        edges.collect(runs)


def test_a_garbled_figure_fails(tmp_path):
    runs = make_runs(tmp_path, ss=("ss", case("edges_flip_garbled.txt")))
    with pytest.raises(edges.EdgeError, match="'2.530218e' is not a number"):
        edges.collect(runs)


def test_precharge_before_the_write_mux_closes_fails(tmp_path):
    runs = make_runs(tmp_path, ss=("ss", case("edges_flip_precharge_early.txt")))
    with pytest.raises(edges.EdgeError, match="ss: mux_off_ns 2.530 is not before precharge_ns 2.411"):
        edges.collect(runs)


def test_a_kick_at_the_wordline_rise_fails(tmp_path):
    text = case("edges_disturb_ff.txt").replace("kick_after_wl_ns 0.670381", "kick_after_wl_ns 0.000312")
    runs = make_runs(tmp_path, ff=(FOLDERS["ff"][1], text))
    with pytest.raises(edges.EdgeError, match="ff: kick_ns 0.000 is not after the wordline rise"):
        edges.collect(runs)


def test_runs_that_their_post_voids_fail(tmp_path):
    flip = case("edges_flip_sf.txt").replace("times_ok 1", "times_ok 0")
    with pytest.raises(edges.EdgeError, match="times_ok"):
        edges.collect(make_runs(tmp_path, sf=("sf", flip)))
    disturb = case("edges_disturb_fs.txt").replace("code 3", "code 2")
    with pytest.raises(edges.EdgeError, match="code 2.0, the rows need 3"):
        edges.collect(make_runs(tmp_path / "code", fs=(FOLDERS["fs"][1], disturb)))


def test_a_failed_run_leaves_the_rows_alone(tmp_path, capsys):
    out = tmp_path / "rows.toml"
    out.write_text("kept\n")
    runs = make_runs(tmp_path, ss=("ss", case("edges_flip_garbled.txt")))
    assert edges.main(["--runs", str(runs), "--out", str(out), "--source", "x"]) == 1
    assert out.read_text() == "kept\n"
    assert "edges:" in capsys.readouterr().err


# COMMITTED ROWS

def configuration(path):
    """Every file that a configuration pulls in through include, itself first."""
    files = [path]
    include = tomllib.loads(path.read_text()).get("include", [])
    for name in [include] if isinstance(include, str) else include:
        files += configuration(ROOT / name)
    return files


def test_the_macro_rows_are_the_generated_rows():
    files = configuration(ROOT / "signoff" / "wakram.toml")
    assert timing.ROWS in files
    rows = [(path, spec) for path in files for spec in tomllib.loads(path.read_text()).get("spec", [])
            if spec["figure"].startswith("dynamic.")]
    assert {path for path, _ in rows} == {timing.ROWS}
    names = [spec["name"] for _, spec in rows]
    assert len(names) == 14 and len(set(names)) == 14
    for _, spec in rows:
        (corner,) = spec["corners"]
        assert {edge: spec["at"][edge] for edge in timing.EDGES} == timing.dynamic_edges(corner)


def test_the_generated_rows_are_as_the_script_writes_them():
    assert edges.render(*edges.parse()) == timing.ROWS.read_text()


def test_the_generated_edges_keep_the_release_order():
    for corner in edges.SOURCES:
        edges.check_order(timing.dynamic_edges(corner), corner)
