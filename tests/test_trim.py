import math

import pytest

from nitstay.trim import HIGHEST, LOWEST, code_to_word, trim_figures, word_to_code

CODES = range(LOWEST, HIGHEST + 1)


def linear(step=0.003, centre=1.2):
    return {code: centre + step * code for code in CODES}


def test_word_round_trip():
    assert [code_to_word(code) for code in (-32, -1, 0, 31)] == [0x20, 0x3F, 0x00, 0x1F]
    assert all(word_to_code(code_to_word(code)) == code for code in CODES)


@pytest.mark.parametrize("code", [-33, 32])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        code_to_word(code)


def test_word_out_of_range():
    with pytest.raises(ValueError):
        word_to_code(64)


def test_figures_of_a_straight_sweep():
    figures = trim_figures(linear())
    assert figures["vref_code0"] == pytest.approx(1.2)
    assert figures["step_min_pct"] == pytest.approx(0.25)
    assert figures["step_max_pct"] == pytest.approx(0.25)
    assert figures["range_up_pct"] == pytest.approx(31 * 0.25)
    assert figures["range_down_pct"] == pytest.approx(32 * 0.25)


@pytest.mark.parametrize("low, high", [(-1, 10), (10, -1)])
def test_worst_steps_in_both_orders(low, high):
    sweep = linear()
    # shrink the step into code low + 1 and widen the one into code high + 1
    for code in CODES:
        if code > low:
            sweep[code] -= 0.001
        if code > high:
            sweep[code] += 0.002
    figures = trim_figures(sweep)
    assert figures["step_min_pct"] == pytest.approx(100 * 0.002 / sweep[0])
    assert figures["step_max_pct"] == pytest.approx(100 * 0.005 / sweep[0])


def test_insertion_order_does_not_matter():
    forward = linear()
    backward = dict(reversed(list(forward.items())))
    assert trim_figures(backward) == trim_figures(forward)


def test_missing_code_fails():
    sweep = linear()
    del sweep[17]
    with pytest.raises(ValueError):
        trim_figures(sweep)


@pytest.mark.parametrize("garbage", [math.nan, "1.2", 25.0, -1.0, None])
def test_garbled_value_fails(garbage):
    sweep = linear()
    sweep[3] = garbage
    with pytest.raises(ValueError):
        trim_figures(sweep)
