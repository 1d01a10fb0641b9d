import math

import numpy
import pytest

import hqspice
import ramp
from hqmeasure import steps

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
CHANGE = 100 * PERIOD
STOP = 300 * PERIOD


def uneven_time(stop, seed=7):
    # ngspice-like steps between 1/80 and 1/40 of a period
    generator = numpy.random.default_rng(seed)
    steps_taken = generator.uniform(PERIOD / 80, PERIOD / 40, int(stop / (PERIOD / 80)) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps_taken)])
    return time[time <= stop]


TIME = uneven_time(STOP + 2 * PERIOD)
ANGLE = 2 * numpy.pi * FREQUENCY * TIME


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 50.0) / 1e-3)


def stepped_sine(before, after, change=CHANGE):
    # A differential output whose amplitude steps at a cycle boundary, with harmonics and an offset
    amplitude = numpy.where(TIME < change, before, after)
    return 0.1 + amplitude * numpy.sin(ANGLE + 0.7) + 0.2 * amplitude * numpy.cos(2 * ANGLE)


# ENVELOPE

def test_envelope_reads_each_cycle_amplitude():
    starts, peaks = steps.envelope(TIME, stepped_sine(1.0, 0.5), FREQUENCY, 90 * PERIOD, 110 * PERIOD)

    assert starts.size == 20
    assert starts[0] == pytest.approx(90 * PERIOD, rel=1e-9)
    assert numpy.diff(starts) == pytest.approx(numpy.full(19, PERIOD), rel=1e-6)
    # The spline through the jump itself spills a little into the cycle before it
    assert peaks[:10] == pytest.approx(numpy.full(10, 1.0), abs=3e-3)
    assert peaks[10:] == pytest.approx(numpy.full(10, 0.5), abs=1e-4)


def test_envelope_takes_only_whole_cycles_inside_the_window():
    starts, _ = steps.envelope(TIME, stepped_sine(1.0, 1.0), FREQUENCY, 90.5 * PERIOD, 110.2 * PERIOD)
    assert starts[0] == pytest.approx(91 * PERIOD, rel=1e-9)
    assert starts[-1] == pytest.approx(109 * PERIOD, rel=1e-9)


def test_cycle_means_drop_the_rf():
    value = 0.8 + 0.01 * (TIME > CHANGE) + 0.3 * numpy.sin(ANGLE) + 0.1 * numpy.cos(3 * ANGLE)
    _, means = steps.cycle_means(TIME, value, FREQUENCY, 95 * PERIOD, 105 * PERIOD)
    assert means == pytest.approx([0.8] * 5 + [0.81] * 5, abs=1e-4)


def test_window_without_a_whole_cycle_fails():
    with pytest.raises(ValueError, match="no whole RF cycle"):
        steps.envelope(TIME, stepped_sine(1.0, 1.0), FREQUENCY, 100.2 * PERIOD, 100.9 * PERIOD)


# SETTLE ERROR

def test_settled_step_reads_no_error():
    error, _, level = steps.settle_error_db(TIME, stepped_sine(1.0, 0.5), FREQUENCY, CHANGE, STOP, dbm(0.5), 50.0)
    assert error == pytest.approx(0.0, abs=1e-3)
    assert level == pytest.approx(dbm(0.5), abs=1e-3)


@pytest.mark.parametrize("before, after", [(1.0, 0.5), (0.5, 1.0)])
def test_a_factor_of_two_reads_six_db_either_way(before, after):
    # The window opens one cycle before the change, where the old level stands 6.02 dB off
    error, at, level = steps.settle_error_db(TIME, stepped_sine(before, after), FREQUENCY, CHANGE - PERIOD, STOP,
                                             dbm(after), 50.0)
    assert error == pytest.approx(20 * math.log10(2), abs=0.05)
    assert at == pytest.approx(CHANGE - PERIOD, rel=1e-9)
    assert level == pytest.approx(dbm(before), abs=0.05)


def test_static_on_the_wrong_side_reads_its_distance():
    # 0.9 V held against a static 1 V, and 1 V against a static 0.9 V, are both 0.915 dB off
    low = steps.settle_error_db(TIME, stepped_sine(0.9, 0.9), FREQUENCY, CHANGE, STOP, dbm(1.0), 50.0)[0]
    high = steps.settle_error_db(TIME, stepped_sine(1.0, 1.0), FREQUENCY, CHANGE, STOP, dbm(0.9), 50.0)[0]
    assert low == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-3)
    assert high == pytest.approx(low, abs=1e-3)


def test_exponential_approach_is_worst_at_the_window_start():
    # 10 % above the final amplitude at the change, decaying with 10 ns, judged from 20 ns on
    tau = 10e-9
    amplitude = 1.0 + 0.1 * numpy.exp(-numpy.clip(TIME - CHANGE, 0, None) / tau)
    value = amplitude * numpy.sin(ANGLE)
    start = CHANGE + 49 * PERIOD

    error, at, _ = steps.settle_error_db(TIME, value, FREQUENCY, start, STOP, dbm(1.0), 50.0)

    # The cycle's fundamental is the mean amplitude over the cycle
    mean = 1.0 + 0.1 * tau / PERIOD * (math.exp(-49 * PERIOD / tau) - math.exp(-50 * PERIOD / tau))
    assert at == pytest.approx(start, rel=1e-9)
    assert error == pytest.approx(20 * math.log10(mean), rel=2e-3)


def test_missing_or_garbled_output_fails():
    value = stepped_sine(1.0, 0.5)
    garbled = value.copy()
    garbled[len(garbled) // 2] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        steps.settle_error_db(TIME, garbled, FREQUENCY, CHANGE, STOP, dbm(0.5), 50.0)
    with pytest.raises(ValueError, match="differ in shape"):
        steps.settle_error_db(TIME, value[:-3], FREQUENCY, CHANGE, STOP, dbm(0.5), 50.0)
    with pytest.raises(ValueError, match="not inside the data"):
        steps.settle_error_db(TIME, value, FREQUENCY, CHANGE, STOP + 10 * PERIOD, dbm(0.5), 50.0)
    with pytest.raises(ValueError, match="not finite"):
        steps.settle_error_db(TIME, value, FREQUENCY, CHANGE, STOP, float("nan"), 50.0)
    with pytest.raises(ValueError, match="falls to zero"):
        steps.settle_error_db(TIME, stepped_sine(1.0, 0.0) - 0.1, FREQUENCY, CHANGE, STOP, dbm(0.5), 50.0)


# BIAS ERROR

def bias_trace(offset, tau, level=1.2, ripple=0.05):
    # A node that jumps by offset at the change and settles with tau, under RF ripple
    settling = offset * numpy.exp(-numpy.clip(TIME - CHANGE, 0, None) / tau) * (TIME >= CHANGE)
    return level + settling + ripple * numpy.sin(ANGLE + 0.3) + 0.3 * ripple * numpy.cos(2 * ANGLE)


def cycle_mean_offset(offset, tau, cycle):
    return offset * tau / PERIOD * (math.exp(-cycle * PERIOD / tau) - math.exp(-(cycle + 1) * PERIOD / tau))


def test_bias_error_known_answer():
    # 30 mV settling with 5 ns reads its cycle mean 20 ns after the change, and the last 25 cycles
    # before the stop stand within a few nV of the final value
    traces = {"v(a)": bias_trace(0.030, 5e-9), "v(b)": bias_trace(-0.002, 5e-9, level=0.6)}
    start = CHANGE + 49 * PERIOD

    worst, errors = steps.bias_errors(TIME, traces, ["v(a)", "v(b)"], FREQUENCY, start, STOP, 25, 0.01)

    assert worst == "v(a)"
    assert errors["v(a)"][0] == pytest.approx(cycle_mean_offset(0.030, 5e-9, 49), rel=1e-3)
    assert errors["v(a)"][1] == pytest.approx(start, rel=1e-9)
    assert errors["v(a)"][2] == pytest.approx(1.2, abs=1e-6)
    assert errors["v(b)"][0] == pytest.approx(cycle_mean_offset(0.002, 5e-9, 49), rel=1e-3)
    assert errors["v(b)"][2] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.004, -0.011), (-0.011, 0.004)])
def test_bias_error_picks_the_worst_node_in_either_order(first, second):
    traces = {"v(a)": bias_trace(first, 8e-9), "v(b)": bias_trace(second, 8e-9, level=0.9)}
    start = CHANGE + 49 * PERIOD
    worst, errors = steps.bias_errors(TIME, traces, ["v(a)", "v(b)"], FREQUENCY, start, STOP, 25, 0.01)

    assert worst == ("v(a)" if abs(first) > abs(second) else "v(b)")
    assert errors[worst][0] == pytest.approx(cycle_mean_offset(0.011, 8e-9, 49), rel=1e-3)


def test_bias_error_reads_when_a_node_comes_within_its_tolerance():
    # 100 mV settling with 10 ns stays outside 10 mV for about 23 ns, past the window's start at 20 ns
    start = CHANGE + 49 * PERIOD
    _, errors = steps.bias_errors(TIME, {"v(a)": bias_trace(0.1, 10e-9)}, ["v(a)"], FREQUENCY, start, STOP, 25, 0.01)

    last = max(cycle for cycle in range(49, 200) if cycle_mean_offset(0.1, 10e-9, cycle) > 0.01)
    assert 52 <= last <= 58
    assert errors["v(a)"][3] == pytest.approx(CHANGE + (last + 1) * PERIOD, rel=1e-9)

    _, settled = steps.bias_errors(TIME, {"v(a)": bias_trace(0.002, 10e-9)}, ["v(a)"], FREQUENCY, start, STOP, 25,
                                   0.01)
    assert settled["v(a)"][3] == pytest.approx(start, rel=1e-9)


def test_last_outside_takes_the_last_cycle_over_the_tolerance():
    starts = numpy.arange(6) * PERIOD
    assert steps.last_outside(starts, [0.5, 0.01, 0.3, 0.01, 0.0, 0.0], 0.1, FREQUENCY) == pytest.approx(3 * PERIOD)
    assert steps.last_outside(starts, [0.0, 0.01, 0.3, 0.01, 0.0, 0.5], 0.1, FREQUENCY) == pytest.approx(6 * PERIOD)
    assert steps.last_outside(starts, numpy.zeros(6), 0.1, FREQUENCY) == 0.0
    with pytest.raises(ValueError, match="do not pair up"):
        steps.last_outside(starts, numpy.zeros(5), 0.1, FREQUENCY)
    with pytest.raises(ValueError, match="tolerance"):
        steps.last_outside(starts, numpy.zeros(6), 0.0, FREQUENCY)


def test_a_node_still_moving_at_the_stop_reads_its_drift():
    # A ramp of 1 mV per ns over 100 cycles against the mean of its last 25 cycles, whose centre
    # lies 87 cycles after the centre of the first
    ramp = 0.9 + 1e6 * numpy.clip(TIME - CHANGE, 0, None)
    start = STOP - 100 * PERIOD
    _, errors = steps.bias_errors(TIME, {"v(a)": ramp}, ["v(a)"], FREQUENCY, start, STOP, 25, 0.01)
    assert errors["v(a)"][0] == pytest.approx(1e6 * 87 * PERIOD, rel=1e-3)


def test_bias_error_input_fails():
    traces = {"v(a)": bias_trace(0.01, 5e-9)}
    with pytest.raises(ValueError, match=r"lacks v\(b\)"):
        steps.bias_errors(TIME, traces, ["v(a)", "v(b)"], FREQUENCY, CHANGE, STOP, 25, 0.01)
    with pytest.raises(ValueError, match="no bias nodes"):
        steps.bias_errors(TIME, traces, [], FREQUENCY, CHANGE, STOP, 25, 0.01)
    with pytest.raises(ValueError, match="fewer than the 25"):
        steps.bias_errors(TIME, traces, ["v(a)"], FREQUENCY, STOP - 10 * PERIOD, STOP, 25, 0.01)
    with pytest.raises(ValueError, match="settled_cycles"):
        steps.bias_errors(TIME, traces, ["v(a)"], FREQUENCY, CHANGE, STOP, 0, 0.01)
    garbled = dict(traces)
    garbled["v(a)"] = traces["v(a)"].copy()
    garbled["v(a)"][100] = numpy.inf
    with pytest.raises(ValueError, match=r"v\(a\).*NaN or infinite"):
        steps.bias_errors(TIME, garbled, ["v(a)"], FREQUENCY, CHANGE, STOP, 25, 0.01)


# LADDER ENABLES

@pytest.mark.parametrize("level, expected", [
    (3, (1, 1, 1, 1, 1, 1, 0)),
    (2, (1, 0, 1, 1, 0, 0, 0)),
    (1, (1, 0, 1, 0, 0, 0, 0)),
    (0, (1, 0, 1, 0, 0, 0, 1)),
])
def test_enable_state_follows_the_ladder(level, expected):
    state = ramp.enable_state(level)
    assert tuple(state[port] for port in hqspice.ENABLE_PORTS) == expected


def test_enable_state_refuses_an_unknown_level_or_gain(monkeypatch):
    with pytest.raises(ValueError, match="level 4"):
        ramp.enable_state(4)
    monkeypatch.setattr(hqspice, "ENABLES", (("bias_en", "{level > 1}"),))
    with pytest.raises(ValueError, match="bias_en"):
        ramp.enable_state(3)


def test_held_nodes_leave_out_what_a_change_switches():
    rows = ramp.enable_rows()
    down = set(ramp.startup_post.BIAS_NODES) - set(ramp.held_nodes(3, 2, rows))
    assert down == {"v(xdut.tail_2b)", "v(xdut.supply_2b)", *ramp.unit_nodes(3), *ramp.unit_nodes(4)}
    assert set(ramp.held_nodes(2, 3, rows)) == set(ramp.held_nodes(3, 2, rows))
    assert "v(xdut.bias_2b)" in ramp.held_nodes(3, 2, rows)
    assert "v(xdut.xsplit_2b.drive)" in ramp.held_nodes(3, 2, rows)
    low = set(ramp.startup_post.BIAS_NODES) - set(ramp.held_nodes(1, 0, rows))
    assert low == {"v(xdut.tail_2b)", "v(xdut.supply_2b)", *ramp.unit_nodes(1)}


# RESIDUAL BESIDE THE CARRIER

SPUR = 0.7e9


def spur_dbm(peak, resistance=50.0):
    return 10 * math.log10(peak ** 2 / 2 / resistance / 1e-3)


def carrier_with_harmonics(amplitude=1.0):
    return amplitude * (numpy.sin(ANGLE) + 0.2 * numpy.sin(3 * ANGLE + 0.4) + 0.05 * numpy.cos(7 * ANGLE))


def test_residual_reads_a_spur_beside_the_carrier():
    trace = carrier_with_harmonics() + 1e-3 * numpy.sin(2 * numpy.pi * SPUR * TIME)
    level = steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, STOP, 15, 50.0)
    assert level == pytest.approx(spur_dbm(1e-3), abs=0.3)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_residual_of_twice_the_spur_reads_six_db_more(first, second):
    levels = [steps.carrier_residual_dbm(TIME, carrier_with_harmonics() + peak * numpy.sin(2 * numpy.pi * SPUR * TIME),
                                         FREQUENCY, CHANGE, STOP, 15, 50.0) for peak in (first, second)]
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(second / first), abs=0.2)


def test_residual_leaves_out_the_harmonics_and_a_settling_envelope():
    # A 2 % drift of the envelope across the window, on a carrier with its third harmonic
    envelope = 1.0 + 0.02 * (TIME - CHANGE) / (STOP - CHANGE)
    trace = envelope * (numpy.sin(ANGLE) + 0.2 * numpy.sin(3 * ANGLE + 0.4))
    level = steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, STOP, 15, 50.0)
    assert level < spur_dbm(1e-3) - 30


def test_residual_keeps_a_harmonic_above_the_order_fitted():
    fewer = steps.carrier_residual_dbm(TIME, carrier_with_harmonics(), FREQUENCY, CHANGE, STOP, 5, 50.0)
    assert fewer == pytest.approx(spur_dbm(0.05), abs=0.5)


def test_residual_input_fails():
    trace = carrier_with_harmonics()
    with pytest.raises(ValueError, match="harmonics"):
        steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, STOP, 0, 50.0)
    with pytest.raises(ValueError, match="cannot hold"):
        steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, STOP, 40, 50.0)
    with pytest.raises(ValueError, match="resistance"):
        steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, STOP, 15, 0.0)
    with pytest.raises(ValueError, match="not inside the data"):
        steps.carrier_residual_dbm(TIME, trace, FREQUENCY, CHANGE, 2 * STOP, 15, 50.0)
    garbled = trace.copy()
    garbled[50] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        steps.carrier_residual_dbm(TIME, garbled, FREQUENCY, CHANGE, STOP, 15, 50.0)
