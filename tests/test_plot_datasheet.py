import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from plot_datasheet import common, figure, grid, run_conditions, run_figures, sweep, table_supply_phase

CASES = Path(__file__).resolve().parent / "cases"


def test_run_folder_names():
    assert run_conditions("tt_code_23.0_temp_-20.0_vdd_1.08") == ("tt", {"code": 23, "temp": -20, "vdd": 1.08})
    assert run_conditions("ss_cold_lo_vdd_1.32") == ("ss_cold_lo", {"vdd": 1.32})
    assert run_conditions("slow") == ("slow", {})
    assert run_conditions("tt_code_26.0_vdd_1.2_phase_0.25") == ("tt", {"code": 26, "vdd": 1.2, "phase": 0.25})
    for name in ("tt_temp_x", "tt_code_23.0_", "_temp_27.0", "tt_temp_27.0 copy"):
        with pytest.raises(MeasureError):
            run_conditions(name)


def test_figures_of_a_run():
    printed = run_figures(CASES / "datasheet/spec/sheet_osc/tt_code_23.0_temp_27.0_vdd_1.32")
    assert figure(printed, "f_khz") == 32.7549
    assert figure(printed, "first_period_ppm") == -58.2389
    assert figure(printed, "t1") == 3.580064e-05
    with pytest.raises(MeasureError):
        figure(printed, "idd_ua")


def test_a_post_log_adds_its_figures():
    printed = run_figures(CASES / "datasheet_wake/spec/wake_wave/slow")
    assert figure(printed, "t_ok_us") == 314.852
    assert figure(printed, "edges") == 8


def test_garbled_repeated_or_missing_figures_fail(tmp_path):
    printed = run_figures(CASES / "datasheet_garbled/spec/sheet_osc/tt_code_23.0_temp_27.0_vdd_1.2")
    with pytest.raises(MeasureError):
        figure(printed, "f_khz")
    with pytest.raises(MeasureError):
        figure({"f_khz": ["32.1", "32.2"]}, "f_khz")
    with pytest.raises(MeasureError):
        figure({"f_khz": ["nan"]}, "f_khz")
    with pytest.raises(MeasureError):
        run_figures(tmp_path)


def test_sweep_in_a_grid():
    runs = sweep(CASES / "datasheet", "sheet_osc", ["f_khz"])
    table = grid(runs, "temp", "f_khz")
    assert table == {("tt", ("code", 23), ("vdd", 1.08)): [(-20, 32.6012), (27, 32.6507)],
                     ("tt", ("code", 23), ("vdd", 1.32)): [(-20, 32.7031), (27, 32.7549)]}
    by_supply = grid(runs, "vdd", "f_khz")
    assert by_supply[("tt", ("code", 23), ("temp", -20))] == [(1.08, 32.6012), (1.32, 32.7031)]


def test_a_hole_in_the_grid_or_a_missing_bench_fails(tmp_path):
    shutil.copytree(CASES / "datasheet", tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs/spec/sheet_osc/tt_code_23.0_temp_27.0_vdd_1.32")
    with pytest.raises(MeasureError):
        grid(sweep(tmp_path / "runs", "sheet_osc", ["f_khz"]), "temp", "f_khz")
    with pytest.raises(MeasureError):
        sweep(tmp_path / "runs", "sheet_current", ["idd_ua"])
    with pytest.raises(MeasureError):
        sweep(CASES / "datasheet", "sheet_osc", ["idd_ua"])


def test_a_condition_shared_by_every_run():
    runs = sweep(CASES / "datasheet", "sheet_osc", ["f_khz"])
    assert common(runs, "code") == 23
    with pytest.raises(MeasureError):
        common(runs, "vdd")
    with pytest.raises(MeasureError):
        common(runs, "temp_step")


# SUPPLY STEP AGAINST ITS PHASE

def test_supply_phase_table_in_phase_order():
    lines = []
    table_supply_phase(CASES / "datasheet_phase", None, lines)
    rows = [line for line in lines if line.startswith("| 0.")]
    assert rows == ["| 0.25 | 0.1174 | 0.1173 | 3.125 | -0.2233 |",
                    "| 0.5 | -2.739 | 0.1173 | -0.2234 | -0.2235 |"]
    assert any("code 26" in line for line in lines)


def test_supply_phase_needs_tt_runs_swept_in_phase(tmp_path):
    runs = tmp_path / "supply_phase/spec/supply_step"
    shutil.copytree(CASES / "datasheet_phase/supply_phase/spec/supply_step", runs)
    (runs / "tt_code_26.0_phase_0.5_vdd_1.2").rename(runs / "slow_code_26.0_phase_0.5_vdd_1.2")
    with pytest.raises(MeasureError):
        table_supply_phase(tmp_path, None, [])
    (runs / "slow_code_26.0_phase_0.5_vdd_1.2").rename(runs / "tt_code_26.0_vdd_1.2")
    with pytest.raises(MeasureError):
        table_supply_phase(tmp_path, None, [])
    with pytest.raises(MeasureError):
        table_supply_phase(tmp_path / "nothing", None, [])
