import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from plot_budget import BudgetError, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "budget"


def test_known_figures():
    figures = read_figures(CASES / "command.log")
    assert figures["share_plates_pct"] == 94.59
    assert figures["share_comparator_pct"] == 2.59
    assert figures["period_err_pct"] == 0.2216


@pytest.mark.parametrize("name", ["command_no_leak.log", "no_such.log"])
def test_missing_figures_fail(name):
    with pytest.raises(BudgetError):
        read_figures(CASES / name)
