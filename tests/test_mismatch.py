import statistics

import pytest

from nitstay.mismatch import sample_errors, spread, table


def write_samples(folder, pairs):
    for index, text in enumerate(pairs, 1):
        run = folder / f"tt_temperatures_3_sample_{index}"
        run.mkdir()
        (run / "command.log").write_text(text)


def test_spread_of_known_samples():
    mean, three_sigma = spread([10.0, 12.0, 14.0])
    assert mean == pytest.approx(12.0)
    assert three_sigma == pytest.approx(6.0)


@pytest.mark.parametrize("values", [[5.0, 1.0, 3.0], [1.0, 3.0, 5.0]])
def test_spread_in_both_orders(values):
    assert spread(values) == pytest.approx((3.0, 3 * statistics.stdev([1.0, 3.0, 5.0])))


def test_samples_read_from_the_run(tmp_path):
    write_samples(tmp_path, ["code = 5\nerror_pct = 0.5\nerror_mv = 6.05\n", "error_mv = 12.1\nerror_pct = 1\n"])
    assert sample_errors(tmp_path) == ([(6.05, 0.5), (12.1, 1.0)], [])
    assert "mean + 3 sigma" in table(sample_errors(tmp_path)[0])


def test_failed_sample_is_listed(tmp_path):
    write_samples(tmp_path, ["error_mv = 6\nerror_pct = 0.5\n", "bench failed: VREF does not settle at 5.5 V -40 C\n"])
    errors, failed = sample_errors(tmp_path)
    assert errors == [(6.0, 0.5)]
    assert [log.parent.name for log in failed] == ["tt_temperatures_3_sample_2"]


def test_nominal_run_is_not_a_sample(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("error_mv = 1\nerror_pct = 0.1\n")
    with pytest.raises(ValueError, match="no mismatch samples"):
        sample_errors(tmp_path)


@pytest.mark.parametrize("text", ["error_pct = 0.5\n", "error_mv = x\nerror_pct = 0.5\n", ""])
def test_garbled_sample_fails(tmp_path, text):
    write_samples(tmp_path, ["error_mv = 6\nerror_pct = 0.5\n", text])
    with pytest.raises(ValueError):
        sample_errors(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, float("nan")])
