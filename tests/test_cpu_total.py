import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cpu_total", ROOT / "scripts" / "cpu_total.py")
cpu_total = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_total)

TIMED = "Circuit: one\nTotal elapsed time (seconds) = 60.5 \nTotal analysis time (seconds) = 12\n"
SILENT = "Circuit: two\nNo. of Data Rows : 10\n"


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_elapsed_time_by_bench(tmp_path, capsys):
    write(tmp_path / "wakram" / "spec" / "wm" / "tt", TIMED)
    write(tmp_path / "wakram" / "spec" / "wm" / "ss", TIMED)
    write(tmp_path / "wakram" / "spec" / "nbl" / "ss", TIMED)
    assert cpu_total.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ngspice runs: 3, 3 reporting their time" in out
    assert "ngspice time: 3.0 min" in out
    assert "wm" in out and "2.0 min in 2 runs" in out


def test_lists_runs_without_time(tmp_path, capsys):
    write(tmp_path / "spec" / "flip" / "ss", SILENT)
    write(tmp_path / "spec" / "flip" / "tt", TIMED)
    assert cpu_total.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ngspice runs: 2, 1 reporting their time" in out
    assert "no rusage:" in out and "flip/ss/run.log" in out


def test_no_runs_fails(tmp_path, capsys):
    (tmp_path / "notes.log").write_text("not a simulation\n")
    assert cpu_total.main([str(tmp_path)]) == 1
    assert cpu_total.main([str(tmp_path / "missing")]) == 1
