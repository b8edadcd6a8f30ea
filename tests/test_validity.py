import pytest

from nitstay.brownout import BITS, hysteresis, longest_invalid, release_follow
from nitstay.trim import code_to_word
from nitstay.waveform import crossings

VDDL = 1.8
STEP = 0.05e-6
CODE = 31
UNTRIMMED = 1.20
TRIMMED = 1.30


def table_of(end, vdd, vref, rstb, word, vddl=lambda time: VDDL, release=lambda time: 3.3):
    """A sampled run from functions of time; word gives the word on the trim bits."""
    table = {name: [] for name in ["time", "vdd", "vddl", "vref", "rstb", "release"] + BITS}
    for index in range(int(round(end / STEP)) + 1):
        time = index * STEP
        supply = vddl(time)
        table["time"].append(time)
        table["vdd"].append(vdd(time))
        table["vddl"].append(supply)
        table["vref"].append(vref(time))
        table["rstb"].append(rstb(time) * supply)
        table["release"].append(release(time))
        for bit, name in enumerate(BITS):
            table[name].append(supply if word(time) >> bit & 1 else 0.0)
    return table


def steady(time):
    return 3.3


def released(time):
    return 1.0 if time >= 5e-6 else 0.0


def loaded(time):
    return code_to_word(CODE) if time >= 20e-6 else 0


def trimmed_run(*faults, vdd=steady, end=60e-6):
    """RSTB high from 5 us, code loaded at 20 us, VREF at the expected values but for faults.

    A fault is (start, end, value); between 20.1 and 21.85 us VREF is far off while the code settles.
    """
    def vref(time):
        for start, stop, value in faults:
            if start <= time < stop:
                return value
        if 20.1e-6 <= time < 21.85e-6:
            return 0.5
        return UNTRIMMED if time < 20.1e-6 else TRIMMED
    return table_of(end, vdd, vref, released, loaded)


def invalid_us(table, tolerance, skip_fast=True):
    return 1e6 * longest_invalid(table, VDDL, CODE, UNTRIMMED, TRIMMED, tolerance, skip_fast)


def test_clean_run_is_valid():
    table = trimmed_run()
    assert invalid_us(table, 0.01) == 0.0
    assert invalid_us(table, 0.10, False) == 0.0


def test_known_stretches_in_either_order():
    # 7 % low for 3 us and 15 % low for 1.5 us, in both orders
    small = (30e-6, 33e-6, TRIMMED * 0.93)
    large = (40e-6, 41.5e-6, TRIMMED * 0.85)
    for faults in [(small, large), ((30e-6, 31.5e-6, TRIMMED * 0.85), (40e-6, 43e-6, TRIMMED * 0.93))]:
        table = trimmed_run(*faults)
        assert invalid_us(table, 0.01) == pytest.approx(3.0, abs=0.06)
        assert invalid_us(table, 0.10, False) == pytest.approx(1.5, abs=0.1)


def test_expected_value_before_the_load_is_untrimmed():
    # 1.6 % high before the load, which the trimmed value would call 6 % low
    table = trimmed_run((8e-6, 10e-6, UNTRIMMED * 1.016))
    assert invalid_us(table, 0.01) == pytest.approx(2.0, abs=0.06)
    assert invalid_us(table, 0.10, False) == 0.0


def test_stretch_ends_when_rstb_falls():
    def rstb(time):
        return 0.0 if time < 5e-6 or 32e-6 <= time < 50e-6 else 1.0

    def vref(time):
        return TRIMMED if 22e-6 < time < 30e-6 else UNTRIMMED if time < 20e-6 or time >= 50e-6 else 0.9 * TRIMMED

    table = table_of(60e-6, steady, vref, rstb, lambda time: loaded(time) if time < 32e-6 else 0)
    # 30 to 32 us with RSTB high; VREF at 0.9 of the trimmed value while low is not judged
    assert invalid_us(table, 0.01) == pytest.approx(2.0, abs=0.06)


def falling_supply(slope):
    """VDD falling from 3.3 V at slope (V/s) between 45 and 46 us, then steady."""
    def vdd(time):
        return 3.3 - slope * min(max(time - 45e-6, 0.0), 1e-6)
    return vdd


def test_fast_supply_and_the_two_microseconds_after_are_left_out():
    fault = (45e-6, 50e-6, TRIMMED * 0.98)
    # 1 V/us: judged again from 48 us
    assert invalid_us(trimmed_run(fault, vdd=falling_supply(1e6)), 0.01) == pytest.approx(2.0, abs=0.15)
    # 0.1 V/us is slow enough to be judged
    assert invalid_us(trimmed_run(fault, vdd=falling_supply(0.1e6)), 0.01) == pytest.approx(5.0, abs=0.06)
    # the collapse tier leaves nothing out
    assert invalid_us(trimmed_run((45e-6, 50e-6, TRIMMED * 0.8), vdd=falling_supply(1e6)), 0.10, False) == \
        pytest.approx(5.0, abs=0.06)


def test_time_left_out_does_not_end_a_stretch():
    table = trimmed_run((44e-6, 50e-6, TRIMMED * 0.98), vdd=falling_supply(1e6))
    # 44 to 45 us and 48 to 50 us
    assert invalid_us(table, 0.01) == pytest.approx(3.0, abs=0.15)


@pytest.mark.parametrize("change", ["backwards", "never_high", "no_expected"])
def test_validity_of_garbled_runs_fails(change):
    table = trimmed_run()
    untrimmed = UNTRIMMED
    if change == "backwards":
        table["time"][100], table["time"][101] = table["time"][101], table["time"][100]
    elif change == "never_high":
        table["rstb"] = [0.0] * len(table["time"])
    else:
        untrimmed = 0.0
    with pytest.raises(ValueError):
        longest_invalid(table, VDDL, CODE, untrimmed, TRIMMED, 0.01, True)


def dipped(time):
    """VDDL from 1.8 to 0.9 V in 1 us at 10 us, back from 31 to 32 us."""
    if time < 10e-6 or time >= 32e-6:
        return VDDL
    if time < 11e-6:
        return VDDL - 0.9 * (time - 10e-6) / 1e-6
    if time < 31e-6:
        return 0.9
    return 0.9 + 0.9 * (time - 31e-6) / 1e-6


def release_low(time):
    """RELEASE falls in 0.1 us at 12 us and rises at 40 us."""
    if time < 12e-6 or time >= 40e-6:
        return 3.3
    return max(3.3 * (1 - (time - 12e-6) / 0.1e-6), 0.0)


def follow_us(rstb, window=(10e-6, 32e-6)):
    table = table_of(50e-6, steady, lambda time: UNTRIMMED, rstb, lambda time: 0, dipped, release_low)
    return 1e6 * release_follow(table, VDDL, window)


def test_rstb_follows_release():
    # RELEASE crosses VDD / 2 at 12.05 us, RSTB falls through half of the present 0.9 V at 12.65 us
    def rstb(time):
        return min(max(1.0 - (time - 12.6e-6) / 0.1e-6, 0.0), 1.0)
    assert follow_us(rstb) == pytest.approx(0.6, abs=0.06)


def test_rstb_is_read_against_the_present_logic_supply():
    # two thirds of the dipped supply is still high: the fall that counts is the one at 14 us
    def rstb(time):
        return 1.0 if time < 13e-6 else 0.67 if time < 15e-6 else 0.0
    assert follow_us(rstb) == pytest.approx(2.95, abs=0.06)


def test_rstb_that_stays_high_gives_the_whole_release_low_time():
    assert follow_us(lambda time: 1.0) == pytest.approx(40 - 12.05, abs=0.06)


def test_rstb_already_low():
    assert follow_us(lambda time: 1.0 if time < 11e-6 else 0.0) == 0.0


def test_release_that_never_falls_fails():
    with pytest.raises(ValueError):
        follow_us(lambda time: 1.0, window=(0.0, 11e-6))


def crawl(end=200e-6):
    """VDD falling at 1 mV/us from 1.70 V for 100 us, then rising at 1 mV/us."""
    times = [index * STEP for index in range(int(round(end / STEP)) + 1)]
    vdd = [1.70 - 1e3 * time if time < 100e-6 else 1.60 + 1e3 * (time - 100e-6) for time in times]
    return times, vdd


def test_slow_hysteresis_known_answer():
    times, vdd = crawl()
    # RSTB falls at 1.64 V on the way down and rises at 1.68 V on the way up
    rstb = [0.0 if (time >= 60e-6 and time < 180e-6) else VDDL for time in times]
    rises, falls = crossings(times, rstb, VDDL / 2, True), crossings(times, rstb, VDDL / 2, False)
    falling, rising = hysteresis(times, vdd, rises, falls, (0.0, 100e-6), (100e-6, 200e-6), 10e-6)
    assert falling == pytest.approx(1.64, abs=1e-4)
    assert rising == pytest.approx(1.68, abs=1e-4)


@pytest.mark.parametrize("fall, rise", [(5e-6, 180e-6), (60e-6, 105e-6), (60e-6, None), (None, 180e-6)])
def test_slow_hysteresis_outside_its_ramps_fails(fall, rise):
    times, vdd = crawl()
    rstb = [0.0 if fall is not None and time >= fall and (rise is None or time < rise) else VDDL for time in times]
    rises, falls = crossings(times, rstb, VDDL / 2, True), crossings(times, rstb, VDDL / 2, False)
    with pytest.raises(ValueError):
        hysteresis(times, vdd, rises, falls, (0.0, 100e-6), (100e-6, 200e-6), 10e-6)
