import pytest

from nitstay.brownout import BITS, figures_of_run, plan
from nitstay.trim import code_to_word

VDDL = 1.8
STEP = 0.1e-6


def run(events, end=100e-6, code=31, vref_at=None):
    """A sampled run: RSTB levels, the read strobe and the loaded word from a list of events.

    events holds (time, rstb, read, loaded); VDD ramps 0 to 3.3 V over the run.
    """
    table = {name: [] for name in ["time", "vdd", "vref", "rstb", "nvm_read"] + BITS}
    count = int(round(end / STEP)) + 1
    for index in range(count):
        time = index * STEP
        state = [event for event in events if event[0] <= time]
        rstb, read, loaded = state[-1][1:] if state else (0.0, 0.0, False)
        word = code_to_word(code) if loaded else 0
        table["time"].append(time)
        table["vdd"].append(3.3 * time / end)
        table["vref"].append(vref_at(time) if vref_at else 1.21)
        table["rstb"].append(rstb)
        table["nvm_read"].append(read)
        for bit, name in enumerate(BITS):
            table[name].append(VDDL if word >> bit & 1 else 0.0)
    return table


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
    figures = figures_of_run(releases_with_errors(0.005, -0.009), VDDL, 31, None)
    assert figures["release_error_pct"] == pytest.approx(0.9, abs=0.01)
    assert figures["releases"] == 2
    assert figures["missed_loads"] == 0


def test_release_error_worst_in_either_order():
    forward = figures_of_run(releases_with_errors(0.005, 0.009), VDDL, 31, None)
    backward = figures_of_run(releases_with_errors(0.009, 0.005), VDDL, 31, None)
    assert forward["release_error_pct"] == pytest.approx(0.9, abs=0.01)
    assert backward["release_error_pct"] == pytest.approx(0.9, abs=0.01)


def test_missed_reload_and_wrong_code_count():
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True),
              (50e-6, 0, 0, False), (60e-6, VDDL, 0, False)]
    assert figures_of_run(run(events), VDDL, 31, None)["missed_loads"] == 1
    # the memory holds 1FH while the bench expects 20H
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, -32, None)["missed_loads"] == 1


def test_rstb_peak_before_release():
    events = [(5e-6, 0.15, 0, False), (6e-6, 0.0, 0, False), (20e-6, VDDL, 0, False),
              (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, 31, None)["rstb_peak_v"] == pytest.approx(0.15)
    # the release edge is not a peak before the release
    events = [(20e-6, 0.5, 0, False), (20.1e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True)]
    assert figures_of_run(run(events), VDDL, 31, None)["rstb_peak_v"] == pytest.approx(0.0)


def test_hysteresis_on_the_slow_ramp():
    # vdd is 3.3 V times time over 100 us: the fall at 48.5 us reads 1.6005 V, the rise at 51.5 us 1.6995 V
    events = [(20e-6, VDDL, 0, False), (30e-6, VDDL, VDDL, False), (31e-6, VDDL, 0, True),
              (48.5e-6, 0, 0, False), (51.5e-6, VDDL, 0, False), (60e-6, VDDL, VDDL, False), (61e-6, VDDL, 0, True)]
    figures = figures_of_run(run(events), VDDL, 31, (40e-6, 55e-6))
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
        figures_of_run(run(events), VDDL, 31, window)


def test_plan_orders():
    vdd, vddl, window = plan("after", VDDL, True)
    assert vddl[1] == (30e-6, 0.0) and vddl[-1] == (32e-6, VDDL)
    assert vdd[-1][1] == 5.5
    start, end = window
    assert [value for time, value in vdd if time == start] == [1.70]
    assert [value for time, value in vdd if time == end] == [1.76]
    vdd, vddl, window = plan("before", VDDL, False)
    assert window is None and vdd[1] == (10e-6, 0.0) and vddl[-1] == (2e-6, VDDL)
    with pytest.raises(ValueError):
        plan("sideways", VDDL, True)
