import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import logic

RTL = Path(__file__).resolve().parents[2] / "rtl/por_sync.sv"


@pytest.mark.parametrize("design", sorted(logic.DESIGNS))
def test_bench_passes(design):
    failures, checks, _ = logic.simulate(logic.DESIGNS[design])
    assert checks > 40
    assert failures == 0


# each mutant must be caught by the same bench
MUTANTS = {
    "three_edges": ("assign rst_n = stages[3];", "assign rst_n = stages[2];"),
    "reset_to_ones": ("stages <= '0;", "stages <= '1;"),
    "synchronous_assert": ("always_ff @(posedge clk or negedge por_ok)", "always_ff @(posedge clk)"),
    "unknown_at_power_up": ("if (!por_ok)\n            stages <= '0;", "if (!por_ok)\n            stages <= 'x;"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_mutant(name, tmp_path):
    original, mutated = MUTANTS[name]
    text = RTL.read_text()
    assert original in text
    mutant = tmp_path / "por_sync.sv"
    mutant.write_text(text.replace(original, mutated))
    failures, _, _ = logic.simulate([mutant])
    assert failures > 0


def test_missing_design_fails():
    with pytest.raises(FileNotFoundError):
        logic.simulate([Path("/nonexistent/por_sync.sv")])
