import pytest

from wakram import post, write_margin
from tests.test_post import VDD, Case, held, wrdata


def trip_case(trip, starts_with=1):
    # v(q) - v(qb) is linear around the trip point, so the interpolated crossing is exact
    sweep = []
    for index in range(151):
        bitline = VDD - 0.01 * index
        q = min(VDD, max(0.0, VDD / 2 + 5 * (bitline - trip)))
        sweep.append((bitline, bitline, q, VDD - q))
    return Case({"vdd": VDD}, {"xdut": held(starts_with, 0)},
                {"sweep.txt": wrdata(("v-sweep", "v(bl_dut)", "v(xdut.q)", "v(xdut.qb)"), sweep)})


def test_trip_point_of_the_lone_cell(tmp_path):
    assert write_margin.trip_mv(trip_case(0.3585).write(tmp_path)) == pytest.approx(358.5, abs=1e-6)


def test_cell_that_starts_at_0_gives_no_trip_point(tmp_path):
    with pytest.raises(post.BenchError, match="does not start holding 1"):
        write_margin.trip_mv(trip_case(0.3585, starts_with=0).write(tmp_path))


def test_lag_is_the_distance_to_the_static_trip_point(tmp_path, monkeypatch):
    trips = {write_margin.SWEEP: 0.3331, write_margin.STATIC: 0.3585}

    def simulate(folder, deck, header, netlist):
        return trip_case(trips[deck]).write(folder)

    monkeypatch.setattr(write_margin, "simulate", simulate)
    figures = write_margin.lag(tmp_path, "", "")
    assert figures["trip_mv"] == pytest.approx(333.1, abs=1e-6)
    assert figures["static_mv"] == pytest.approx(358.5, abs=1e-6)
    assert figures["lag_mv"] == pytest.approx(25.4, abs=1e-6)
