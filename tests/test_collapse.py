import pytest

from nitstay.collapse import collapse_figures, longest_stretch

VDDL = 1.8
STEP = 0.1e-6
FORCINGS = (("short", 80e-6), ("zero", 140e-6))


def run(reset_after=0.5e-6, collapse_for=20e-6, release_after=40e-6, stop=220e-6):
    """VREF settled at 1.2 V and pulled to 0.2 V after each forcing; RSTB low from reset_after to release_after."""
    times, vref, rstb = [], [], []
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        collapsed = any(forced <= time < forced + collapse_for for _, forced in FORCINGS)
        low = time < 40e-6 or any(reset_after is not None and forced + reset_after <= time < forced + release_after
                                  for _, forced in FORCINGS)
        times.append(time)
        vref.append(0.2 if collapsed else 1.2)
        rstb.append(0.0 if low else VDDL)
    return {"time": times, "vref": vref, "rstb": rstb}


def test_stretch_of_known_flags():
    assert longest_stretch([0, 1, 2, 3, 4, 5], [False, True, True, False, True, False]) == 2
    assert longest_stretch([0, 1, 2, 3], [True, False, True, True]) == 1
    assert longest_stretch([0, 1, 2], [False, False, False]) == 0


def test_stretch_in_either_order_of_runs():
    # a long stretch first or last gives the same answer
    assert longest_stretch([0, 1, 2, 3, 4, 5, 6], [True, True, True, False, True, False, False]) == 3
    assert longest_stretch([0, 1, 2, 3, 4, 5, 6], [True, False, False, True, True, True, True]) == 3


def test_prompt_reset_after_each_forcing():
    figures = collapse_figures(run(), VDDL)
    assert figures["vref_settled"] == pytest.approx(1.2)
    assert figures["collapse_us"] == pytest.approx(0.5, abs=0.15)
    for name in ("short", "zero"):
        assert figures[f"{name}_reset_us"] == pytest.approx(0.5, abs=0.1)
        assert figures[f"{name}_release_us"] == pytest.approx(40, abs=0.1)


def test_missing_reset_shows_as_collapse():
    figures = collapse_figures(run(reset_after=None), VDDL)
    assert figures["collapse_us"] == pytest.approx(20, abs=0.15)
    assert "short_reset_us" not in figures


def test_reset_that_never_ends_fails():
    with pytest.raises(ValueError):
        collapse_figures(run(release_after=70e-6), VDDL)


def test_garbled_waveforms_fail():
    table = run()
    with pytest.raises(ValueError):
        collapse_figures({**table, "vref": [3.0] * len(table["time"])}, VDDL)
    with pytest.raises(ValueError):
        collapse_figures({**table, "rstb": [0.0] * len(table["time"])}, VDDL)
    with pytest.raises(ValueError):
        longest_stretch([0, 1], [True])
