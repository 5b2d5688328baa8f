import json
from pathlib import Path

import pytest

from scripts import flow, icarus_models, icarus_sdf, logic_bench

CASES = Path(__file__).parent / "cases"


def test_sdf_picks_each_end_of_the_derate():
    text = (CASES / "sdf_two_cells.sdf").read_text()
    late = icarus_sdf.convert(text, "late")
    early = icarus_sdf.convert(text, "early")
    assert "(IOPATH A Y (0.0700) (0.1100))" in late
    assert "(IOPATH A Y (0.0500) (0.0900))" in early
    assert "(IOPATH A X (0.6400) (0.6800))" in late
    assert "INTERCONNECT" not in late and "TIMINGCHECK" not in late
    assert "(INSTANCE phase_delay_0__long_stage_stage)" in late


def test_sdf_for_the_rtl_keeps_only_instantiated_cells():
    rtl = icarus_sdf.convert((CASES / "sdf_two_cells.sdf").read_text(), "late", rtl=True)
    assert "(INSTANCE phase_delay[0].long_stage.stage)" in rtl
    assert "_24_" not in rtl
    assert "(DIVIDER .)" in rtl


@pytest.mark.parametrize("text", ["", "(DELAYFILE (CELL\n (IOPATH A X (0.1::0.2) (0.1::0.2))"])
def test_sdf_garbled_fails(text):
    with pytest.raises(ValueError):
        icarus_sdf.convert(text, "late")


def untimed(text, arc="(IOPATH A Y (0.0500::0.0700) (0.0900::0.1100))"):
    return text.replace(arc, "(IOPATH A Y (0.0000::0.0000) (0.0000::0.0000))")


def test_sdf_untimed_arc_fails_unless_filled():
    text = (CASES / "sdf_two_cells.sdf").read_text()
    with pytest.raises(ValueError, match="no delay"):
        icarus_sdf.convert(untimed(text), "late")
    filled = icarus_sdf.fill(untimed(text), text)
    assert filled == text
    assert "(IOPATH A Y (0.0700) (0.1100))" in icarus_sdf.convert(filled, "late")


def test_sdf_fill_takes_only_untimed_arcs():
    text = (CASES / "sdf_two_cells.sdf").read_text()
    other = text.replace("(0.5800::0.6400)", "(0.9000::0.9900)").replace("(0.0500::0.0700)", "(0.0600::0.0800)")
    filled = icarus_sdf.fill(untimed(text), other)
    assert "(IOPATH A Y (0.0600::0.0800) (0.0900::0.1100))" in filled
    assert "(IOPATH A X (0.5800::0.6400) (0.6200::0.6800))" in filled


def test_sdf_untimed_in_both_fails():
    text = untimed((CASES / "sdf_two_cells.sdf").read_text())
    with pytest.raises(ValueError, match="either"):
        icarus_sdf.fill(text, text)


def test_model_paths_take_their_cell_types_mean_delay():
    delays = icarus_models.cell_delays(icarus_sdf.convert((CASES / "sdf_two_cells.sdf").read_text(), "late"))
    assert delays["sg13g2_inv_1"] == pytest.approx(0.09)
    assert delays["sg13g2_dlygate4sd3_1"] == pytest.approx(0.66)
    block = """
        if (B1 == 1'b0)
            (posedge A1 => (X : A1)) = (0.0,0.0);
        ifnone
            (negedge A1 => (X : A1)) = (0.0,0.0);
        (posedge B1 => (X : B1)) = (0.0,0.0);
        $width (posedge CLK, 0.0, 0, notifier);
    """
    cleaned = icarus_models.clean_specify(block, 0.25)
    assert cleaned.count("(A1 => X) = (0.2500, 0.2500);") == 1
    assert "(B1 => X)" in cleaned and "ifnone" not in cleaned and "$width" in cleaned


def test_route_violations_takes_the_last_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log) == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(log) == 3


def test_route_violations_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.route_violations(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("detailed route ended\n")
    with pytest.raises(SystemExit):
        flow.route_violations(tmp_path / "empty.log")


STA = """setup_slack = 3.7838
hold_slack = -0.0420
recovery_slack = 4.4130
removal_slack = 4.2874
input_setup = -0.0503
input_hold = 0.2234
clock_to_ready = 0.8645
kept go_delay\\[0\\].stage sg13g2_inv_1
kept sae_delay sg13g2_dlygate4sd3_1
"""
KEPT = {"go_delay[0].stage": "sg13g2_inv_1", "sae_delay": "sg13g2_dlygate4sd3_1"}


def test_sta_figures_read_with_their_sign():
    figures = flow.parse_sta(STA, KEPT, "slow")
    assert figures["setup_slack"] == pytest.approx(3.7838)
    assert figures["hold_slack"] == pytest.approx(-0.042)
    assert figures["input_setup"] == pytest.approx(-0.0503)


def test_sta_missing_figure_or_changed_cell_fails():
    with pytest.raises(SystemExit):
        flow.parse_sta(STA.replace("removal_slack = 4.2874\n", ""), KEPT, "slow")
    with pytest.raises(SystemExit):
        flow.parse_sta(STA, dict(KEPT, sae_delay="sg13g2_dlygate4sd1_1"), "slow")
    with pytest.raises(SystemExit):
        flow.parse_sta(STA, dict(KEPT, start_latch="sg13g2_dllrq_1"), "slow")


def test_kept_cells_are_the_netlists_keep_attributes(tmp_path):
    netlist = tmp_path / "sequencer.json"
    cells = {"start_latch": {"type": "sg13g2_dllrq_1", "attributes": {"keep": "00000000000000000000000000000001"}},
             "_12_": {"type": "sg13g2_nor2_1", "attributes": {}},
             "busy_gate": {"type": "sg13g2_and2_1", "attributes": {"keep": "1"}}}
    netlist.write_text(json.dumps({"modules": {"sequencer": {"cells": cells}}}))
    assert flow.netlist_kept_cells(netlist) == {"start_latch": "sg13g2_dllrq_1", "busy_gate": "sg13g2_and2_1"}
    cells.pop("start_latch")
    cells.pop("busy_gate")
    netlist.write_text(json.dumps({"modules": {"sequencer": {"cells": cells}}}))
    with pytest.raises(SystemExit):
        flow.netlist_kept_cells(netlist)


def test_bench_sums_failures_of_every_run():
    runs = {"rtl": {"failures": 2, "checks": 9000}, "netlist_slow": {"failures": 5, "checks": 8000}}
    figures = dict(logic_bench.bench_figures(runs))
    assert figures["failures"] == 7
    assert figures["failures_netlist_slow"] == 5


@pytest.mark.parametrize("counts", [{"checks": 9000}, {"failures": 0, "checks": 12}, {}])
def test_bench_run_without_counts_fails(counts):
    with pytest.raises(SystemExit):
        logic_bench.bench_figures({"rtl": counts})


def test_reset_takes_the_worse_run_in_either_order():
    first = {"unknown_outputs": 3, "outputs": 26}
    second = {"unknown_outputs": 26, "outputs": 26}
    assert dict(logic_bench.reset_figures({"a": first, "b": second}))["unknown_outputs"] == 26
    assert dict(logic_bench.reset_figures({"a": second, "b": first}))["unknown_outputs"] == 26
    with pytest.raises(SystemExit):
        logic_bench.reset_figures({"a": {"unknown_outputs": 0, "outputs": 20}})
