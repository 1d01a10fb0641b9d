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


def test_level_errors_are_the_distance_at_each_level_either_way():
    model = {0: -1.0, 1: 9.0, 2: 15.5, 3: 21.0}
    transistors = {0: -1.5, 1: 9.25, 2: 15.5, 3: 20.0}
    assert bench.level_errors(model, transistors) == pytest.approx({0: 0.5, 1: 0.25, 2: 0.0, 3: 1.0})
    assert bench.level_errors(transistors, model) == pytest.approx({0: 0.5, 1: 0.25, 2: 0.0, 3: 1.0})


def test_level_errors_refuse_levels_that_differ_or_are_not_finite():
    with pytest.raises(ValueError, match="levels"):
        bench.level_errors({0: 1.0, 1: 2.0}, {0: 1.0})
    with pytest.raises(ValueError, match="not finite"):
        bench.level_errors({0: 1.0, 1: math.nan}, {0: 1.0, 1: 2.0})


def test_the_levels_written_are_the_ones_the_table_generator_reads(tmp_path):
    from model import level_table

    model = {0: -2.1, 1: 8.05, 2: 14.02, 3: 20.0}
    transistors = {0: -2.0, 1: 8.0, 2: 14.0, 3: 19.9}
    path = bench.write_levels(tmp_path / bench.LEVELS_NAME, model, transistors, bench.level_errors(model, transistors))
    assert level_table.read_gains(path) == pytest.approx(model)
    assert level_table.outputs_cdbm(level_table.read_gains(path)) == {0: -20000, 1: -1210, 2: -195, 3: 402, 4: 1000}
