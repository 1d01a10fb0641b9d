import math

import pytest

import model_gain as bench


def test_gain_error_is_the_distance_either_way():
    assert bench.gain_error_db(14.2, 13.5) == pytest.approx(0.7)
    assert bench.gain_error_db(13.5, 14.2) == pytest.approx(0.7)


@pytest.mark.parametrize("model, transistors", [(math.nan, 14.0), (14.0, math.inf)])
def test_gain_error_refuses_a_value_that_is_not_finite(model, transistors):
    with pytest.raises(ValueError, match="not finite"):
        bench.gain_error_db(model, transistors)


def test_stage_ratios_divide_each_node_by_the_one_before():
    gains = {"gate_1": 0.5j, "gate_2": 2.0 + 0j, "gate_unit": -4.0 + 0j, "output": 8.0j}
    ratios = bench.stage_ratios(gains)
    assert ratios["gate_1"] == pytest.approx(0.5j)
    assert ratios["gate_2"] == pytest.approx(-4j)
    assert ratios["gate_unit"] == pytest.approx(-2.0)
    assert ratios["output"] == pytest.approx(-2j)


def test_stage_ratios_refuse_a_node_without_signal():
    with pytest.raises(ValueError, match="no signal at gate_2"):
        bench.stage_ratios({"gate_1": 1.0, "gate_2": 0.0, "gate_unit": 1.0, "output": 1.0})
