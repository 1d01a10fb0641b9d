import math

import numpy
import pytest

import hqspice
import ramp

RTL = """
module hq_ladder #(
    parameter int BIAS_WAIT  = 6,  // clocks from bias_en to the first unit
    parameter int FIRST_STEP = 7,  // clocks that the first unit holds level 0
    parameter int RAMP_STEP  = 4   // clocks that each later level holds
) ();
endmodule
"""


# CONTROLLER PARAMETERS

def test_parameters_read_from_the_source():
    assert ramp.controller_parameters(RTL) == (6, 7, 4)


def test_parameters_in_another_order():
    text = RTL.replace("BIAS_WAIT  = 6", "SWAP = 1").replace("RAMP_STEP  = 4", "BIAS_WAIT = 3")
    text = text.replace("SWAP = 1", "RAMP_STEP = 5")
    assert ramp.controller_parameters(text) == (3, 7, 5)


@pytest.mark.parametrize("text, message", [
    (RTL.replace("RAMP_STEP", "STEP"), "no RAMP_STEP"),
    (RTL.replace("RAMP_STEP  = 4", "RAMP_STEP = 0"), "fewer than one clock"),
    (RTL + "parameter int BIAS_WAIT = 2;", "twice"),
    ("", "no BIAS_WAIT, FIRST_STEP, RAMP_STEP"),
])
def test_parameters_missing_or_wrong_fail(text, message):
    with pytest.raises(ValueError, match=message):
        ramp.controller_parameters(text)


# SCHEDULE

def test_schedule_follows_the_registers():
    times = ramp.schedule(6, 8, 4)
    expected = numpy.array(times["expected"]) * 1e9
    # bias_en on the sixth edge, the first unit six clocks later and level 1 eight after it, then a
    # level every four clocks, and the bias one clock after the last unit
    assert expected == pytest.approx([203.125, 390.625, 640.625, 765.625, 890.625, 1015.625, 1140.625,
                                      1265.625, 1390.625, 1421.875])
    assert times["stop"] == pytest.approx(1431.875e-9)
    assert 890.625e-9 < times["target_low"] < 1015.625e-9 - ramp.CLOCK_PERIOD
    assert 1140.625e-9 < times["tx_off"] < 1265.625e-9 - ramp.CLOCK_PERIOD
    assert times["drive_start"] <= 390.625e-9 - ramp.DRIVE_LEAD
    assert times["drive_start"] / hqspice.PERIOD == pytest.approx(round(times["drive_start"] / hqspice.PERIOD))


# LEVELS IN TIME

ROWS = ramp.enable_rows()


def enable_waveforms(states, times, vdd=1.8, stop=2e-6):
    time = numpy.linspace(0, stop, 20001)
    logic = {port: numpy.zeros_like(time) for port in hqspice.ENABLE_PORTS}
    for state, start in zip(states, [0.0] + list(times)):
        for port, value in ROWS[state].items():
            logic[port][time >= start] = value * vdd
    return time, logic


def test_rows_of_the_ramp():
    assert ROWS[ramp.OFF] == {port: 0 for port in hqspice.ENABLE_PORTS}
    assert ROWS[ramp.WAIT] == dict(ROWS[ramp.OFF], bias_en=1)
    assert ROWS[0] == dict(ROWS[1], unit_1_low=1)
    assert ROWS[3]["branch_b_en"] == 1 and ROWS[2]["unit_en_1"] == 1 and ROWS[2]["unit_en_2"] == 0


def test_changes_give_the_ramp_and_its_times():
    times = [100e-9 * index for index in range(1, len(ramp.RAMP))]
    time, logic = enable_waveforms(ramp.RAMP, times)
    timeline = ramp.changes(time, logic, 1.8, ROWS)
    assert [state for _, state in timeline] == list(ramp.RAMP)
    assert [moment for moment, _ in timeline[1:]] == pytest.approx(times, abs=2e-10)
    ramp.check_timeline(timeline, times)


def test_enables_a_hair_apart_make_one_change():
    time, logic = enable_waveforms([ramp.OFF, ramp.WAIT, 0], [100e-9, 300e-9])
    logic["unit_1_low"][(time >= 300e-9) & (time < 300.3e-9)] = 0.0
    timeline = ramp.changes(time, logic, 1.8, ROWS)
    assert [state for _, state in timeline] == [ramp.OFF, ramp.WAIT, 0]


def test_a_pattern_of_no_state_fails():
    time, logic = enable_waveforms([ramp.OFF, ramp.WAIT, 0], [100e-9, 300e-9])
    logic["unit_en_2"][time >= 500e-9] = 1.8
    with pytest.raises(ValueError, match="no state of the ramp"):
        ramp.changes(time, logic, 1.8, ROWS)


def test_a_missing_enable_fails():
    time, logic = enable_waveforms([ramp.OFF, ramp.WAIT], [100e-9])
    del logic["branch_b_en"]
    with pytest.raises(ValueError, match="branch_b_en"):
        ramp.changes(time, logic, 1.8, ROWS)


def test_a_jump_fails_the_timeline():
    states = [ramp.OFF, ramp.WAIT, 0, 3, 2, 1, 0, ramp.WAIT, ramp.OFF]
    times = [100e-9 * index for index in range(1, len(states))]
    time, logic = enable_waveforms(states, times)
    with pytest.raises(ValueError, match="not the ramp"):
        ramp.check_timeline(ramp.changes(time, logic, 1.8, ROWS), times)


def test_a_late_change_fails_the_timeline():
    times = [100e-9 * index for index in range(1, len(ramp.RAMP))]
    time, logic = enable_waveforms(ramp.RAMP, times)
    expected = list(times)
    expected[4] -= 3e-9
    with pytest.raises(ValueError, match="came at"):
        ramp.check_timeline(ramp.changes(time, logic, 1.8, ROWS), expected)


def test_held_nodes_leave_out_the_switched_unit():
    first_unit = ramp.held_nodes(ramp.WAIT, 0, ROWS)
    assert "v(xdut.unit_1)" not in first_unit and "v(xdut.gate_u1p)" not in first_unit
    assert "v(xdut.unit_2)" in first_unit and "v(xdut.bias_2b)" in first_unit
    # SP2b's tail waits on its trickle while branch_b_en is low, and holds nothing
    assert "v(xdut.tail_2b)" not in first_unit and "v(xdut.supply_2b)" not in first_unit
    top = ramp.held_nodes(2, 3, ROWS)
    assert "v(xdut.tail_2b)" not in top and "v(xdut.unit_3)" not in top and "v(xdut.unit_4)" not in top
    assert "v(xdut.unit_1)" in top and "v(xdut.unit_2)" in top


# GROWTH

FLOOR = {"dm": -100.0, "cm": -100.0}


@pytest.mark.parametrize("dm, cm, expected", [
    ((-60.0, -59.5), (-70.0, -70.2), 0.5),
    ((-70.0, -70.2), (-60.0, -59.5), 0.5),
    ((-60.0, -62.0), (-70.0, -71.0), -1.0),
])
def test_growth_is_the_largest_among_the_modes(dm, cm, expected):
    early = {"dm": dm[0], "cm": cm[0]}
    late = {"dm": dm[1], "cm": cm[1]}
    assert ramp.growth(early, late, FLOOR) == pytest.approx(expected)


def test_growth_judges_only_modes_above_their_floor():
    early = {"dm": -95.0, "cm": -60.0}
    late = {"dm": -91.0, "cm": -60.2}
    # dm rises 4 dB but stays within 10 dB of its floor
    assert ramp.growth(early, late, FLOOR) == pytest.approx(-0.2)
    assert ramp.growth({"dm": -99.0, "cm": -99.0}, {"dm": -95.0, "cm": -96.0}, FLOOR) == ramp.UNJUDGED_DB


# MEASUREMENT

FREQUENCY = hqspice.FREQUENCY
PERIOD = hqspice.PERIOD


def uneven_time(stop, seed=3):
    generator = numpy.random.default_rng(seed)
    steps_taken = generator.uniform(PERIOD / 80, PERIOD / 40, int(stop / (PERIOD / 80)) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps_taken)])
    return time[time <= stop]


def dbm(peak):
    return 10 * math.log10(peak ** 2 / 2 / 50.0 / 1e-3)


def test_measure_ramp_reads_each_level():
    # Bias alone, then levels 0, 1 and 2 at 0.25, 0.5 and 1 V, each reached 5 ns after its change, the
    # first unit held for 250 ns, and SP2a's bias node 20 mV off after the change to level 2, settling
    # with 10 ns
    changes = [40e-9, 80e-9, 330e-9, 455e-9]
    end = 580e-9
    timeline = [(0.0, ramp.OFF), (changes[0], ramp.WAIT), (changes[1], 0), (changes[2], 1), (changes[3], 2)]
    time = uneven_time(end + 2 * PERIOD)
    angle = 2 * numpy.pi * FREQUENCY * time
    amplitude = numpy.zeros_like(time)
    for change, peak in zip(changes[1:], (0.25, 0.5, 1.0)):
        amplitude[time > change + 5e-9] = peak
    output = {"time": time, "v(outp)": 0.5 * amplitude * numpy.sin(angle), "v(outn)": -0.5 * amplitude * numpy.sin(angle)}
    grid = {"time": time}
    for node in ramp.startup_post.BIAS_NODES:
        grid[node] = numpy.full(time.size, 0.7) + 0.02 * numpy.sin(angle)
    after = numpy.clip(time - changes[3], 0, None)
    grid["v(xdut.bias_2a)"] = 1.28 + 0.02 * numpy.exp(-after / 10e-9) * (time >= changes[3])
    static = {0: dbm(0.25), 1: dbm(0.5), 2: dbm(1.0)}
    floors = {level: {"dm": -200.0, "cm": -200.0} for level in (0, 1, 2)}

    results = ramp.measure_ramp(output, grid, timeline, end, static, ROWS, floors, 25e-9)

    assert [result["name"] for result in results] == ["bias to 0", "0 to 1", "1 to 2"]
    for result in results:
        assert result["settle_db"] == pytest.approx(0.0, abs=1e-3)
        assert result["output_within"] == pytest.approx(result["change"] + 5e-9, abs=2 * PERIOD)
    assert results[2]["node"] == "v(xdut.bias_2a)"
    assert results[2]["bias_v"] == pytest.approx(0.02 * math.exp(-2), rel=0.05)
    assert results[0]["bias_v"] == pytest.approx(0.0, abs=1e-4)
    assert "v(xdut.unit_1)" not in results[0]["errors"] and "v(xdut.tail_2b)" not in results[0]["errors"]


def test_measure_ramp_judges_the_last_stretch_of_a_long_step():
    # The first unit reaches its level only 200 ns after its change, inside its 250 ns step
    changes = [40e-9, 80e-9, 330e-9]
    end = 455e-9
    timeline = [(0.0, ramp.OFF), (changes[0], ramp.WAIT), (changes[1], 0), (changes[2], 1)]
    time = uneven_time(end + 2 * PERIOD)
    angle = 2 * numpy.pi * FREQUENCY * time
    amplitude = numpy.where(time > changes[1] + 200e-9, 0.25, 0.125)
    amplitude[time > changes[2] + 5e-9] = 0.5
    output = {"time": time, "v(outp)": 0.5 * amplitude * numpy.sin(angle), "v(outn)": -0.5 * amplitude * numpy.sin(angle)}
    grid = {"time": time, **{node: numpy.full(time.size, 0.7) for node in ramp.startup_post.BIAS_NODES}}
    floors = {level: {"dm": -200.0, "cm": -200.0} for level in (0, 1)}
    results = ramp.measure_ramp(output, grid, timeline, end, {0: dbm(0.25), 1: dbm(0.5)}, ROWS, floors, 25e-9)
    assert results[0]["settle_db"] == pytest.approx(0.0, abs=1e-3)

    late = numpy.where(time > changes[1] + 240e-9, 0.25, 0.125)
    late[time > changes[2] + 5e-9] = 0.5
    output = {"time": time, "v(outp)": 0.5 * late * numpy.sin(angle), "v(outn)": -0.5 * late * numpy.sin(angle)}
    results = ramp.measure_ramp(output, grid, timeline, end, {0: dbm(0.25), 1: dbm(0.5)}, ROWS, floors, 25e-9)
    assert results[0]["settle_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_measure_ramp_fails_on_a_missing_node():
    time = uneven_time(300e-9)
    timeline = [(0.0, ramp.WAIT), (40e-9, 0)]
    output = {"time": time, "v(outp)": numpy.sin(2 * numpy.pi * FREQUENCY * time), "v(outn)": numpy.zeros(time.size)}
    grid = {"time": time}
    with pytest.raises(ValueError, match="lacks"):
        ramp.measure_ramp(output, grid, timeline, 290e-9, {0: 0.0}, ROWS, {0: FLOOR}, 25e-9)
