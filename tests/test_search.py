import math

import pytest

from nitstay.search import FIRST_CODES, fitted_code, nearest_code, search_code
from nitstay.trim import HIGHEST, LOWEST


class Part:
    """A trim transfer curve that counts the codes each run asks for."""

    def __init__(self, vref_of):
        self.vref_of = vref_of
        self.runs = []

    def __call__(self, codes):
        self.runs.append(list(codes))
        return {code: self.vref_of(code) for code in codes}


def line(step=0.003, centre=1.2):
    return lambda code: centre + step * code


def test_known_answer_in_two_runs():
    # 1.219 V lies between code 6 (1.218 V) and code 7 (1.221 V)
    part = Part(line())
    code, measured = search_code(part, 1.219)
    assert code == 6
    assert part.runs == [sorted(FIRST_CODES), [5, 6, 7]]
    assert measured[6] == pytest.approx(1.218)


def test_double_step_and_swapped_sign():
    assert search_code(Part(line(step=0.006)), 1.219)[0] == 3
    assert search_code(Part(line(step=-0.003)), 1.219)[0] == -6


def test_bowed_curve_extends_past_the_guess():
    # the straight line through -16, 0 and 16 predicts code 3; the nearest is 6
    part = Part(lambda code: 1.2 + 0.003 * code + 5e-5 * code ** 2)
    code, _ = search_code(part, 1.219)
    assert code == 6
    assert len(part.runs) > 2
    assert all(abs(part.vref_of(6) - 1.219) <= abs(part.vref_of(other) - 1.219) for other in range(LOWEST, HIGHEST + 1))


@pytest.mark.parametrize("target, expected", [(1.5, HIGHEST), (0.9, LOWEST)])
def test_target_beyond_the_range_gives_the_end_code(target, expected):
    assert search_code(Part(line()), target)[0] == expected


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_unequal_values_in_both_orders(order):
    values = {4: 1.2170, 5: 1.2185, 6: 1.2193}
    shuffled = dict(sorted(values.items(), reverse=order < 0))
    assert nearest_code(shuffled, 1.219) == 6
    assert nearest_code(shuffled, 1.2186) == 5


def test_nearest_tie_goes_to_lower_code():
    assert nearest_code({1: 1.0 + 2**-8, 0: 1.0}, 1.0 + 2**-9) == 0


def test_fitted_code_of_a_line():
    assert fitted_code({-16: line()(-16), 0: line()(0), 16: line()(16)}, 1.219) == 6


def test_missing_code_fails():
    def forgetful(codes):
        return {code: line()(code) for code in codes[1:]}

    with pytest.raises(ValueError, match="no VREF"):
        search_code(forgetful, 1.219)


@pytest.mark.parametrize("garbage", [math.nan, "1.2", 3.3, -200.0, None])
def test_garbled_value_fails(garbage):
    part = Part(lambda code: garbage if code == FIRST_CODES[0] else line()(code))
    with pytest.raises(ValueError):
        search_code(part, 1.219)


def test_flat_curve_fails():
    with pytest.raises(ValueError, match="does not move"):
        search_code(Part(lambda code: 1.2), 1.219)


def test_kink_at_the_answer_fails():
    # code 7 reads 10 mV low, as a false operating point in its run would leave it
    part = Part(lambda code: line()(code) - (0.01 if code == 7 else 0.0))
    with pytest.raises(ValueError, match="not monotonic"):
        search_code(part, 1.2185)
