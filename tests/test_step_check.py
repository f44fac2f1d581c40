import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("step_check", ROOT / "benches/step_check.py")
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

SPREADS = "".join(f"spread_pct = {v}\n" for v in (9.1, 5.9, 2.4, 1.7, 9.2))


@pytest.mark.parametrize("heavy, light, deepest", [((30.0, 20.0), (48.1, 41.0), 48.1),
                                                   ((30.0, 20.0), (41.0, 48.1), 48.1),
                                                   ((50.0, 49.0), (41.0, 40.0), 41.0)])
def test_the_deepest_dip_is_at_the_light_load(heavy, light, deepest):
    text = SPREADS + "".join(f"dip_pct = {v}\n" for v in (*heavy, *light))
    spreads, dip = step_check.figures(text)
    assert spreads == [9.1, 5.9, 2.4, 1.7, 9.2]
    assert dip == deepest


def test_a_static_cell_has_no_dip():
    assert step_check.figures(SPREADS)[1] is None


@pytest.mark.parametrize("text", ["", SPREADS.replace("spread_pct = 9.2\n", ""), SPREADS + "dip_pct = 40\n"])
def test_a_short_print_fails(text):
    with pytest.raises(ValueError):
        step_check.figures(text)
