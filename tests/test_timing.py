import pytest

from wakram import timing

ROW = """
[[spec]]
name = "{name}"
figure = "dynamic.margin_ns"
corners = ["ss"]
at = {{nbl_code = 2, {edges}}}
"""
EDGES = "kick_ns = 1.6, close_ns = 2.1, driver_off_ns = 2.0, mux_off_ns = 2.5, clamp_on_ns = 2.4, precharge_ns = 3.2"


def config(tmp_path, *rows):
    path = tmp_path / "config.toml"
    path.write_text("".join(ROW.format(name=name, edges=edges) for name, edges in rows))
    return path


def test_every_corner_of_the_generated_rows_agrees():
    assert timing.ROWS.name == "dynamic_rows.toml" and timing.ROWS.is_file()
    for corner in ("ss", "sf", "ff", "fs"):
        edges = timing.dynamic_edges(corner)
        assert set(edges) == set(timing.EDGES)
        assert 0 < edges["kick_ns"] < edges["close_ns"] < edges["precharge_ns"]
        assert timing.pulse_ns(corner) == edges["close_ns"]


def test_pulse_is_the_close_edge(tmp_path):
    path = config(tmp_path, ("a", EDGES))
    assert timing.pulse_ns("ss", path) == 2.1
    assert timing.pulse_ns("tt", path) == timing.PULSE_TT_NS


def test_rows_that_disagree_fail(tmp_path):
    path = config(tmp_path, ("a", EDGES), ("b", EDGES.replace("close_ns = 2.1", "close_ns = 2.2")))
    with pytest.raises(timing.TimingError, match="disagree: b"):
        timing.dynamic_edges("ss", path)


def test_missing_edge_row_or_file_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="lacks an edge"):
        timing.dynamic_edges("ss", config(tmp_path, ("a", EDGES.replace(", precharge_ns = 3.2", ""))))
    with pytest.raises(timing.TimingError, match="no dynamic row at ff"):
        timing.dynamic_edges("ff", config(tmp_path, ("a", EDGES)))
    with pytest.raises(timing.TimingError):
        timing.dynamic_edges("ss", tmp_path / "absent.toml")
