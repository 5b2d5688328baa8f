import pytest

from wakram import MeasureError, patterns, post, write_margin
from tests.test_post import VDD, Case, array_pairs, held, wrdata


def trip_case(trip, starts_with=1):
    # v(q) - v(qb) is linear around the trip point, so the interpolated crossing is exact
    sweep = []
    for index in range(151):
        bitline = VDD - 0.01 * index
        q = min(VDD, max(0.0, VDD / 2 + 5 * (bitline - trip)))
        sweep.append((bitline, bitline, q, VDD - q))
    return Case({"vdd": VDD}, {"xdut": held(starts_with, 0)},
                {"sweep.txt": wrdata(("v-sweep", "v(bl_dut)", "v(xdut.q)", "v(xdut.qb)"), sweep)})


def boost_case(lowest):
    boost = [(0.0, VDD), (1.0e-9, 0.0), (1.5e-9, lowest), (2.0e-9, lowest / 2), (4.0e-9, 0.0)]
    column = {(row, 0): 0 for row in range(patterns.ROWS)}
    return Case({"vdd": VDD}, array_pairs(column, column, "xcolumn."),
                {"boost.txt": wrdata(("time", "v(blb3)"), boost)})


def decks(monkeypatch, cases):
    def simulate(folder, deck, header, netlist):
        return cases[deck].write(folder)
    monkeypatch.setattr(write_margin, "simulate", simulate)


def test_trip_point_of_the_lone_cell(tmp_path):
    assert write_margin.trip_mv(trip_case(0.3585).write(tmp_path)) == pytest.approx(358.5, abs=1e-6)


def test_cell_that_starts_at_0_gives_no_trip_point(tmp_path):
    with pytest.raises(post.BenchError, match="does not start holding 1"):
        write_margin.trip_mv(trip_case(0.3585, starts_with=0).write(tmp_path))


def test_wm_is_trip_point_less_boosted_minimum(tmp_path, monkeypatch):
    decks(monkeypatch, {write_margin.SWEEP: trip_case(0.3085), write_margin.BOOST: boost_case(-0.1329)})
    figures = write_margin.wm(tmp_path, "", "")
    assert figures["trip_mv"] == pytest.approx(308.5, abs=1e-6)
    assert figures["boosted_min_mv"] == pytest.approx(-132.9, abs=1e-6)
    assert figures["wm_mv"] == pytest.approx(441.4, abs=1e-6)


def test_wm_without_the_boosted_level_fails(tmp_path, monkeypatch):
    boost = boost_case(-0.1329)
    del boost.files["boost.txt"]
    decks(monkeypatch, {write_margin.SWEEP: trip_case(0.3085), write_margin.BOOST: boost})
    with pytest.raises(MeasureError, match="boost.txt"):
        write_margin.wm(tmp_path, "", "")


def test_wm_with_a_column_cell_left_unresolved_fails(tmp_path, monkeypatch):
    boost = boost_case(-0.1329)
    boost.pairs["xcolumn.xr3c0"] = (VDD / 2, VDD / 2, VDD / 2, VDD / 2)
    decks(monkeypatch, {write_margin.SWEEP: trip_case(0.3085), write_margin.BOOST: boost})
    with pytest.raises(post.BenchError, match="xcolumn.xr3c0"):
        write_margin.wm(tmp_path, "", "")


def test_lag_is_the_distance_to_the_static_trip_point(tmp_path, monkeypatch):
    decks(monkeypatch, {write_margin.SWEEP: trip_case(0.3331), write_margin.STATIC: trip_case(0.3585)})
    figures = write_margin.lag(tmp_path, "", "")
    assert figures["trip_mv"] == pytest.approx(333.1, abs=1e-6)
    assert figures["static_mv"] == pytest.approx(358.5, abs=1e-6)
    assert figures["lag_mv"] == pytest.approx(25.4, abs=1e-6)


def test_command_outside_a_run_gives_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert write_margin.main(["wm"]) == 1
    assert "no figure" in capsys.readouterr().err
    assert write_margin.main(["other"]) == 1
