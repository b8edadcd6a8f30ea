import pytest

from nitstay.release import PHASES, release_figures, rising_edges

VDD = 5.5
VDDL = 1.8
STEP = 10e-9


def run(release_edges=((34e-6, None),), rstb_rises=(34.01e-6,), dip=(72e-6, 87e-6), stop=140e-6):
    """VDD up from 1 to 11 us and dipped to 1.5 V over dip; RELEASE high over each (start, end) span.

    RELEASE and RSTB are high from each of their starts until the end of the span or the next dip.
    """
    times, vdd, release, rstb = [], [], [], []
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        supply = min(VDD, max(0.0, (time - 1e-6) / 10e-6 * VDD))
        dipped = dip[0] <= time < dip[1]
        if dipped:
            supply = 1.5
        high = not dipped and any(start <= time and (end is None or time < end) and not start < dip[0] <= time
                                  for start, end in release_edges)
        risen = not dipped and any(rise <= time and not (rise < dip[0] <= time) for rise in rstb_rises)
        times.append(time)
        vdd.append(supply)
        release.append(supply if high else 0.0)
        rstb.append(VDDL if risen else 0.0)
    return {"time": times, "vdd": vdd, "release": release, "rstb": rstb}


def test_edges_of_known_signal():
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    supply = [5.0] * 8
    # up, down, a turn-back at 1 V (0.2 of VDD), then up again
    signal = [0, 5, 0, 1.0, 0, 5, 5, 0]
    assert rising_edges(times, supply, signal, 0, 7) == 2
    assert rising_edges(times, supply, signal, 2, 7) == 1
    assert rising_edges(times, [0.5] * 8, signal, 0, 7) == 0


def test_a_climb_that_turns_back_above_low_is_one_edge():
    times = list(range(8))
    signal = [0, 2, 1, 2, 1, 5, 5, 5]
    assert rising_edges(times, [5.0] * 8, signal, 0, 7) == 1


def test_clean_release_in_both_phases():
    figures = release_figures(run(release_edges=((34e-6, None), (99e-6, None)), rstb_rises=(34.01e-6, 99.01e-6)),
                              VDDL, PHASES)
    assert figures["powerup_edges"] == 1
    assert figures["recovery_edges"] == 1
    assert figures["edges"] == 1
    assert figures["powerup_rstb_us"] == pytest.approx(34.01, abs=0.02)
    assert figures["recovery_rstb_us"] == pytest.approx(99.01, abs=0.02)


@pytest.mark.parametrize("phase", ["powerup", "recovery"])
def test_failed_attempts_counted_in_either_phase(phase):
    # three set attempts that turn back, then a clean set, in one phase or the other
    start = 34e-6 if phase == "powerup" else 99e-6
    attempts = tuple((start + index * 0.1e-6, start + index * 0.1e-6 + 0.05e-6) for index in range(3))
    clean = start + 0.4e-6
    other = 99e-6 if phase == "powerup" else 34e-6
    figures = release_figures(run(release_edges=attempts + ((clean, None), (other, None)),
                                  rstb_rises=(clean + 0.01e-6, other + 0.01e-6)), VDDL, PHASES)
    assert figures[f"{phase}_edges"] == 4
    assert figures["edges"] == 4


def test_worst_count_is_the_one_furthest_from_one():
    # a phase whose RSTB rises with no RELEASE edge at all counts 0, which is as far from one as 2
    figures = release_figures(run(release_edges=((99e-6, None),), rstb_rises=(34.01e-6, 99.01e-6)), VDDL, PHASES)
    assert figures["powerup_edges"] == 0
    assert figures["edges"] == 0


def test_rstb_that_never_rises_fails():
    with pytest.raises(ValueError, match="powerup"):
        release_figures(run(release_edges=((34e-6, 34.05e-6),), rstb_rises=()), VDDL, PHASES)
    with pytest.raises(ValueError, match="recovery"):
        release_figures(run(rstb_rises=(34.01e-6,)), VDDL, PHASES)


def test_rstb_that_never_falls_in_the_dip_fails():
    table = run(release_edges=((34e-6, None), (99e-6, None)), rstb_rises=(34.01e-6, 99.01e-6))
    table["rstb"] = [VDDL if time >= 34.01e-6 else 0.0 for time in table["time"]]
    with pytest.raises(ValueError, match="fall"):
        release_figures(table, VDDL, PHASES)


def test_garbled_waveforms_fail():
    table = run(release_edges=((34e-6, None), (99e-6, None)), rstb_rises=(34.01e-6, 99.01e-6))
    with pytest.raises(ValueError):
        release_figures({**table, "release": table["release"][:-1]}, VDDL, PHASES)
    with pytest.raises(ValueError):
        release_figures({**table, "rstb": [0.0] * len(table["time"])}, VDDL, PHASES)
