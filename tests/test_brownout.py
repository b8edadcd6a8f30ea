import pytest

from nitstay.brownout import BITS, Plan, figures_of_run, plan
from nitstay.trim import code_to_word
from nitstay.whole import logic_supply

VDDL = 1.8
STEP = 0.1e-6


def run(events, end=100e-6, code=31, vref_at=None):
    """A sampled run: RSTB levels, the read strobe and the loaded word from a list of events.

    events holds (time, rstb, read, loaded); VDD ramps 0 to 3.3 V over the run.
    """
    table = {name: [] for name in ["time", "vdd", "vddl", "vref", "rstb", "nvm_read"] + BITS}
    count = int(round(end / STEP)) + 1
    for index in range(count):
        time = index * STEP
        state = [event for event in events if event[0] <= time]
        rstb, read, loaded = state[-1][1:] if state else (0.0, 0.0, False)
        word = code_to_word(code) if loaded else 0
        table["time"].append(time)
        table["vdd"].append(3.3 * time / end)
        table["vddl"].append(VDDL)
        table["vref"].append(vref_at(time) if vref_at else 1.21)
        table["rstb"].append(rstb)
        table["nvm_read"].append(read)
        for bit, name in enumerate(BITS):
            table[name].append(VDDL if word >> bit & 1 else 0.0)
    return table


def marks(window=None):
    return Plan([], [], window=window)


def releases_with_errors(first, second):
    """Two releases: at 20 us with VREF off by first, at 60 us off by second (fractions)."""
    def vref(time):
        if 19e-6 < time < 21e-6:
            return 1.21 * (1 + first)
        if 59e-6 < time < 61e-6:
            return 1.21 * (1 + second)
        return 1.21
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True),
              (50e-6, 0, 0, False), (60e-6, VDDL, 0, False), (70e-6, VDDL, VDDL, False), (71e-6, VDDL, 0, True)]
    return run(events, vref_at=vref)


def test_release_error_known_answer():
    figures = figures_of_run(releases_with_errors(0.005, -0.009), VDDL, 31, marks())
    assert figures["release_error_pct"] == pytest.approx(0.9, abs=0.01)
    assert figures["releases"] == 2
    assert figures["missed_loads"] == 0


def test_release_error_worst_in_either_order():
    forward = figures_of_run(releases_with_errors(0.005, 0.009), VDDL, 31, marks())
    backward = figures_of_run(releases_with_errors(0.009, 0.005), VDDL, 31, marks())
    assert forward["release_error_pct"] == pytest.approx(0.9, abs=0.01)
    assert backward["release_error_pct"] == pytest.approx(0.9, abs=0.01)


def test_missed_reload_and_wrong_code_count():
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True),
              (50e-6, 0, 0, False), (60e-6, VDDL, 0, False)]
    assert figures_of_run(run(events), VDDL, 31, marks())["missed_loads"] == 1
    # the memory holds 1FH while the bench expects 20H
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, -32, marks())["missed_loads"] == 1


def test_rstb_peak_before_release():
    events = [(5e-6, 0.15, 0, False), (6e-6, 0.0, 0, False), (20e-6, VDDL, 0, False),
              (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, 31, marks())["rstb_peak_v"] == pytest.approx(0.15)
    # the release edge is not a peak before the release
    events = [(20e-6, 0.5, 0, False), (20.1e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, 31, marks())["rstb_peak_v"] == pytest.approx(0.0)


def test_hysteresis_on_the_slow_ramp():
    # vdd is 3.3 V times time over 100 us: the fall at 48.5 us reads 1.6005 V, the rise at 51.5 us 1.6995 V
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True),
              (48.5e-6, 0, 0, False), (51.5e-6, VDDL, 0, False), (60e-6, VDDL, VDDL, False), (61e-6, VDDL, 0, True)]
    figures = figures_of_run(run(events), VDDL, 31, marks((40e-6, 55e-6)))
    assert figures["hyst_mv"] == pytest.approx(99, abs=1)


@pytest.mark.parametrize("events, window", [
    ([], None),
    ([(20e-6, VDDL, 0, False)], None),
    ([(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)], (40e-6, 55e-6)),
    ([(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True), (48e-6, 0, 0, False)],
     (40e-6, 55e-6)),
])
def test_runs_that_cannot_be_judged_fail(events, window):
    with pytest.raises(ValueError):
        figures_of_run(run(events), VDDL, 31, marks(window))


def test_plan_orders():
    marks = plan("after", VDDL, brownout=True)
    assert marks.vddl[1] == (30e-6, 0.0) and marks.vddl[-1] == (32e-6, VDDL)
    assert marks.vdd[-1][1] == 5.5
    start, end = marks.window
    assert [value for time, value in marks.vdd if time == start] == [1.70]
    assert [value for time, value in marks.vdd if time == end] == [1.76]
    marks = plan("before", VDDL)
    assert marks.window is None and marks.vdd[1] == (10e-6, 0.0) and marks.vddl[-1] == (2e-6, VDDL)
    with pytest.raises(ValueError):
        plan("sideways", VDDL, brownout=True)


def level_at(points, instant):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= instant <= end:
            return low + (high - low) * (instant - start) / (end - start)
    raise AssertionError(f"{instant} outside the waveform")


def test_plan_slow_ramps_around_thresholds():
    marks = plan("with", VDDL, thresholds=(1.60, 1.69))
    start, end = marks.slow_fall
    assert level_at(marks.vdd, start) == pytest.approx(1.63)
    assert level_at(marks.vdd, end) == pytest.approx(1.595)
    assert end - start == pytest.approx(35e-6)
    start, end = marks.slow_rise
    assert start - marks.slow_fall[1] == pytest.approx(15e-6)
    assert level_at(marks.vdd, start) == pytest.approx(1.66)
    assert level_at(marks.vdd, end) == pytest.approx(1.695)
    assert end - start == pytest.approx(35e-6)
    assert marks.vdd[-1][0] == pytest.approx(end + 60e-6)
    # falling from 3.3 V at 0.1 V/us after the code has loaded
    assert marks.slow_fall[0] == pytest.approx(85e-6 + 16.7e-6)
    with pytest.raises(ValueError):
        plan("with", VDDL, thresholds=(3.28, 3.35))


def test_plan_logic_supply_dip():
    marks = plan("with", VDDL, dip=True)
    assert marks.dip == pytest.approx((85e-6, 107e-6))
    assert marks.settled_at == pytest.approx(85e-6)
    assert level_at(marks.vddl, 86e-6) == pytest.approx(0.9)
    assert level_at(marks.vddl, 106e-6) == pytest.approx(0.9)
    assert level_at(marks.vddl, 107e-6) == pytest.approx(VDDL)
    assert all(value == 3.3 for time, value in marks.vdd if time >= 20e-6)
    assert marks.vdd[-1][0] == pytest.approx(157e-6)


def test_logic_reads_rstb_against_its_own_supply():
    reset, lines = logic_supply(VDDL, True)
    assert reset == "rstb_logic"
    assert "Brstb_logic rstb_logic 0 v = v(rstb) * 1.8 / max(v(vddl), 0.5)" in lines
    assert "Btrim5_supplied trim5_s 0 v = v(trim5_o) * max(v(vddl), 0) / 1.8" in lines
    assert "Rt5 trim5_s t5 1k" in lines and "Rread read_s nvm_read 1k" in lines
    reset, lines = logic_supply(VDDL, False)
    assert reset == "rstb" and "B" not in lines and "Rt0 trim0_o t0 1k" in lines
