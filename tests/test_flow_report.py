from pathlib import Path

import pytest

from flow import (FlowError, antenna_count, corner_slack, electrical_count, figures, route_drc_count, routed_counter,
                  same_counter, spice_counter)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
BROKEN = CASES / "broken"


def test_each_report_counts_its_own_violations():
    assert route_drc_count(CASES / "routed" / "5_route_drc.rpt") == 3
    assert antenna_count(CASES / "routed" / "drt_antennas.log") == 2
    assert electrical_count(CASES / "routed" / "6_finish.rpt") == 3


def test_routed_figures():
    found = figures(CASES / "routed", {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"})
    assert found["violations"] == 8
    assert found["setup_slack_ns"] == pytest.approx(12499.7422, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(-0.0620, abs=1e-4)


def test_worst_corner_in_either_order():
    found = figures(CASES / "clean", {"slow": CASES / "sta_fast.log", "fast": CASES / "sta_slow.log"})
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(12499.7422, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(-0.0620, abs=1e-4)


def test_one_corner_gives_its_own_slack():
    assert corner_slack(CASES / "sta_slow.log") == pytest.approx((12499.7422, 0.4439), abs=1e-4)


@pytest.mark.parametrize("read, name", [
    (route_drc_count, "drc_no_box.rpt"),
    (route_drc_count, "drc_stray_line.rpt"),
    (antenna_count, "antenna_clean_net.log"),
    (electrical_count, "finish_no_count.rpt"),
    (electrical_count, "finish_no_fanout.rpt"),
    (corner_slack, "sta_unconstrained.log"),
    (corner_slack, "sta_unannotated.log"),
    (corner_slack, "sta_no_hold.log"),
    (corner_slack, "sta_unit.log"),
])
def test_garbled_report_fails(read, name):
    with pytest.raises(FlowError):
        read(BROKEN / name)


@pytest.mark.parametrize("read", [route_drc_count, antenna_count, electrical_count, corner_slack])
def test_missing_report_fails(read):
    with pytest.raises(FlowError):
        read(CASES / "missing.rpt")


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        figures(CASES / "routed", {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_typical.log"})
    with pytest.raises(FlowError):
        figures(CASES / "routed", {})


def test_counter_through_an_include():
    assert spice_counter(CASES / "cells.spice") == ({"clk", "rst", "clk_ok"}, 4)
    assert routed_counter(CASES / "final.v") == ({"clk", "rst", "clk_ok"}, 4)
    same_counter(CASES / "cells.spice", CASES / "final.v")


@pytest.mark.parametrize("netlist, routed", [
    (BROKEN / "counter_three_flops.spice", CASES / "final.v"),
    (CASES / "cells.spice", BROKEN / "final_renamed_port.v"),
    (BROKEN / "counter_no_ends.spice", CASES / "final.v"),
    (CASES / "cells.spice", BROKEN / "final_other_module.v"),
    (CASES / "sta_slow.log", CASES / "final.v"),
    (CASES / "missing.spice", CASES / "final.v"),
])
def test_another_counter_fails(netlist, routed):
    with pytest.raises(FlowError):
        same_counter(netlist, routed)
