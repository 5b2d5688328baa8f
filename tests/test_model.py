import math
from pathlib import Path

import pytest

from model import bench
from model import wakram_model as model
from model.wakram_model import ModelError
from wakram import timing

CASES = Path(__file__).resolve().parent / "cases"


# NORMAL TAIL

@pytest.mark.parametrize("mu, sigma, expected", [
    (0.0, 10.0, 0.5),
    (30.0, 10.0, 1.349898e-3),       # 3 sigma
    (-10.0, 10.0, 0.8413447),        # a negative mean fails more often than not
    (60.0, 10.0, 9.865876e-10),      # 6 sigma
    (120.0, 20.0, 9.865876e-10),     # only the ratio counts
])
def test_failure_of_a_known_margin(mu, sigma, expected):
    assert model.failure(mu, sigma) == pytest.approx(expected, rel=1e-5)


def test_deep_tail_joins_erfc_at_the_switch():
    below = model.log10_failure(model.ASYMPTOTIC_Z - 1e-9, 1.0)
    above = model.log10_failure(model.ASYMPTOTIC_Z + 1e-9, 1.0)
    assert below == pytest.approx(-197.3092, abs=1e-3)     # Q(30) = 4.9067e-198
    assert above == pytest.approx(below, abs=1e-5)


def test_deep_tail_keeps_falling():
    assert model.log10_failure(400.0, 10.0) == pytest.approx(-349.437, abs=0.01)   # Q(40) = 3.656e-350
    assert model.log10_failure(400.0, 10.0) < model.log10_failure(300.0, 10.0)


@pytest.mark.parametrize("mu, sigma", [(30.0, 0.0), (30.0, -5.0), (math.nan, 5.0), ("30", 5.0), (30.0, None)])
def test_bad_margin_fails(mu, sigma):
    with pytest.raises(ModelError):
        model.log10_failure(mu, sigma)


# COMBINING FAILURES

def test_either_failure_in_both_orders():
    rare, common = -9.0, -6.0
    expected = math.log10(1e-9 + 1e-6)
    assert model.log10_either(rare, common) == pytest.approx(expected, abs=1e-9)
    assert model.log10_either(common, rare) == pytest.approx(expected, abs=1e-9)


def test_either_of_two_even_chances():
    assert model.log10_either(math.log10(0.5), math.log10(0.5)) == pytest.approx(math.log10(0.75))


def test_certain_failure_stays_certain():
    certain = model.log10_failure(-200.0, 10.0)
    assert certain == 0
    assert model.log10_either(certain, -9.0) == 0
    assert model.log10_array(certain) == 0


def test_array_of_cells():
    assert model.log10_array(-9.0) == pytest.approx(math.log10(256e-9), abs=1e-6)
    assert model.log10_array(math.log10(0.5), cells=2) == pytest.approx(math.log10(0.75))
    assert model.ppm(model.log10_array(-9.0)) == pytest.approx(0.256, rel=1e-6)


@pytest.mark.parametrize("cells", [0, -3, 2.5, True])
def test_array_needs_a_cell_count(cells):
    with pytest.raises(ModelError):
        model.log10_array(-9.0, cells=cells)


def test_probability_above_one_fails():
    with pytest.raises(ModelError):
        model.log10_either(-3.0, 0.2)


# NEGATIVE BITLINE

def test_ideal_depth_of_the_plan():
    # 1.08 V, four 2.17 fF units kicked, 46 fF without the units
    assert model.ideal_depth_mv(1.08, 2, 2.17, 46.0) == pytest.approx(164.896, abs=0.01)
    assert model.ideal_depth_mv(1.08, 3, 2.17, 46.0) == pytest.approx(164.896 * 5 / 4, abs=0.01)
    assert model.ideal_depth_mv(1.08, 0, 2.17, 46.0) == 0


@pytest.mark.parametrize("args", [(1.08, 4, 2.17, 46.0), (1.08, 2, 0.0, 46.0), (-1.0, 2, 2.17, 46.0)])
def test_ideal_depth_rejects_bad_inputs(args):
    with pytest.raises(ModelError):
        model.ideal_depth_mv(*args)


def test_droop_share_in_both_orders():
    assert model.fit_droop([100.0, 200.0], [60.0, 120.0]) == pytest.approx(0.6)
    assert model.fit_droop([200.0, 100.0], [120.0, 60.0]) == pytest.approx(0.6)


def test_droop_share_of_a_dead_kick():
    assert model.fit_droop([100.0, 125.0], [0.0, 0.0]) == 0


@pytest.mark.parametrize("ideal, measured", [([100.0], [130.0]), ([100.0], [-5.0]), ([], []), ([100.0], [60.0, 70.0])])
def test_droop_share_out_of_range_fails(ideal, measured):
    with pytest.raises(ModelError):
        model.fit_droop(ideal, measured)


def test_depth_adds_to_the_trip_point():
    # mu'_WM = mu_WM - NBL with NBL = -150 mV
    assert model.assisted_margin_mv(300.0, 150.0) == pytest.approx(450.0)
    assert model.assisted_margin_mv(300.0, -20.0) == pytest.approx(300.0)


def test_write_failure_with_the_assist():
    # 300 mV trip, 50 mV sigma: 6 sigma alone, 9 sigma with 150 mV of depth
    assert 10 ** model.log10_write_failure(300.0, 50.0, 0.0) == pytest.approx(9.865876e-10, rel=1e-5)
    assert 10 ** model.log10_write_failure(300.0, 50.0, 150.0) == pytest.approx(1.128588e-19, rel=1e-5)


# PULSE-WIDTH TERM

def test_pulse_penalty_falls_with_the_pulse():
    assert model.pulse_penalty_mv(0.0 + 1e-12, 200.0, 0.5) == pytest.approx(200.0, rel=1e-6)
    assert model.pulse_penalty_mv(0.5, 200.0, 0.5) == pytest.approx(200.0 / math.e)
    assert model.pulse_penalty_mv(1.0, 200.0, 0.5) < model.pulse_penalty_mv(0.5, 200.0, 0.5)


def test_short_pulse_fails_more_often():
    term = (200.0, 0.5)
    long_pulse = model.log10_write_failure(300.0, 50.0, 0.0, 5.0, term)
    short_pulse = model.log10_write_failure(300.0, 50.0, 0.0, 0.5, term)
    assert short_pulse > long_pulse
    assert long_pulse == pytest.approx(model.log10_write_failure(300.0, 50.0, 0.0), abs=0.01)


def test_pulse_term_is_recovered_from_known_counts():
    amplitude, tau = 150.0, 0.4
    static = {(0.8, -40.0): (100.0, 20.0), (0.75, -40.0): (80.0, 20.0)}
    records = []
    for supply, pulse in ((0.8, 0.5), (0.8, 0.8), (0.75, 0.6), (0.75, 1.0)):
        mu, sigma = static[(supply, -40.0)]
        p = model.failure(mu - model.pulse_penalty_mv(pulse, amplitude, tau), sigma)
        records.append((supply, -40.0, pulse, 100000, round(100000 * p)))
    fitted_amplitude, fitted_tau = model.fit_pulse_term(records, static)
    assert fitted_amplitude == pytest.approx(amplitude, rel=0.1)
    assert fitted_tau == pytest.approx(tau, rel=0.1)


def test_pulse_term_needs_the_static_margin():
    with pytest.raises(ModelError):
        model.fit_pulse_term([(0.9, -40.0, 0.8, 16, 3)], {(0.8, -40.0): (100.0, 20.0)})


def test_pulse_records_of_the_project():
    records = model.pulse_records()
    assert (0.8, -40.0, 0.8813, 16, 2) in records
    assert (0.75, -40.0, 1.0811, 16, 12) in records
    assert len(records) == 10         # code 10 left out


@pytest.mark.parametrize("name", ["model_pulse_garbled.tsv", "model_pulse_short_row.tsv",
                                  "model_pulse_too_many.tsv", "no_such_file.tsv"])
def test_bad_pulse_records_fail(name):
    with pytest.raises(ModelError):
        model.pulse_records(CASES / name)


# READ

def test_read_failure_takes_the_worse_in_both_orders():
    worse = model.log10_read_failure(60.0, 10.0, 700.0, 10.0)
    assert worse == pytest.approx(math.log10(9.865876e-10), abs=1e-4)
    assert model.log10_read_failure(700.0, 10.0, 60.0, 10.0) == pytest.approx(worse, abs=1e-9)


# BENCH INPUTS

def test_boosted_node_of_a_known_netlist():
    ballast, wire, column = bench.boosted_node((CASES / "model_netlist.sp").read_text())
    assert ballast == 3
    assert wire == pytest.approx(10.0)
    assert column == pytest.approx(4.0)


def test_boosted_node_needs_every_cell():
    text = (CASES / "model_netlist.sp").read_text()
    with pytest.raises(ModelError):
        bench.boosted_node(text.replace(".subckt bitcell", ".subckt other_cell"))


def test_boosted_node_counts_the_boost_units():
    text = (CASES / "model_netlist.sp").read_text()
    with pytest.raises(ModelError):
        bench.boosted_node(text.replace("X6 bc nbl cap_cmim", "X6 bc bd cap_cmim"))


@pytest.mark.parametrize("text, farads", [("c=0.24f", 0.24e-15), ("2e-15", 2e-15), ("1.5p", 1.5e-12)])
def test_capacitance_values(text, farads):
    assert bench.farads(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["c=big", "2x", ""])
def test_garbled_capacitance_fails(text):
    with pytest.raises(ModelError):
        bench.farads(text)


def test_mismatch_header_of_a_corner():
    header = bench.mismatch_header((CASES / "model_header.spice").read_text(), 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in header
    assert "cornerCAP.lib cap_wcs_mismatch" in header
    assert "cornerDIO.lib dio_ss\n" in header
    assert ".option seed=7 reltol=1e-4" in header


def test_mismatch_header_needs_a_seed():
    text = (CASES / "model_header.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(bench.RunError):
        bench.mismatch_header(text, 3)


def test_code_in_the_header():
    header = bench.with_code((CASES / "model_header.spice").read_text(), 3)
    assert ".param nbl_code=3" in header and "nbl_code=2" not in header
    with pytest.raises(bench.RunError):
        bench.with_code("* no code\n", 3)


def bench_figures(transistors_mv):
    ideal = model.ideal_depth_mv(1.08, 2, 2.17, 4 * 2.17 + 20.0 + 4.0)
    depths = {2: 0.6 * ideal, 3: 0.6 * ideal * 5 / 4}
    return bench.figures_at("ss", 1.08, 2, 2.17, 1.0, (4, 20.0, 4.0), depths, (200.0, 20.0),
                            (transistors_mv, 2.0), (300.0, 10.0), (1000.0, 5.0), (562.0, 0.53)), ideal


@pytest.mark.parametrize("offset", [+15.0, -15.0])
def test_bench_error_is_the_distance_either_side(offset):
    figures, ideal = bench_figures(200.0 + 0.6 * ideal_depth() + offset)
    assert figures["droop_share"] == pytest.approx(0.6)
    assert figures["depth_model_mv"] == pytest.approx(0.6 * ideal)
    assert figures["wm_model_mv"] == pytest.approx(200.0 + 0.6 * ideal)
    assert figures["wm_error_mv"] == pytest.approx(15.0)
    assert figures["write_fail_neg_log10"] > figures["write_fail_pulse_neg_log10"]


def ideal_depth():
    return model.ideal_depth_mv(1.08, 2, 2.17, 4 * 2.17 + 20.0 + 4.0)


def test_bench_at_a_corner_without_a_pulse_gives_no_figure():
    ideal = ideal_depth()
    depths = {2: 0.6 * ideal, 3: 0.6 * ideal * 5 / 4}
    with pytest.raises(timing.TimingError, match="no dynamic row at xx"):
        bench.figures_at("xx", 1.08, 2, 2.17, 1.0, (4, 20.0, 4.0), depths, (200.0, 20.0),
                         (300.0, 20.0), (300.0, 10.0), (1000.0, 5.0), (562.0, 0.53))
