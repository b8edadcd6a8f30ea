import pytest

from nitstay.bench import BenchError
from nitstay.trimmed import SUPPLIES, curves, temperatures


@pytest.mark.parametrize("value, count", [(None, 5), ("3", 3), ("9", 9), ("5", 5)])
def test_temperature_sets_reach_both_ends(monkeypatch, value, count):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMPERATURES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMPERATURES", value)
    temps = temperatures()
    assert len(temps) == count
    assert (min(temps), max(temps)) == (-40, 125)


@pytest.mark.parametrize("value", ["4", "five"])
def test_unknown_temperature_set_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TEMPERATURES", value)
    with pytest.raises(BenchError):
        temperatures()


def log(temps, skip=None):
    return "\n".join(f"vref_at {vdd:g} {temp} = {1.2 + temp * 1e-5:.6f}"
                     for vdd in SUPPLIES for temp in temps if (vdd, temp) != skip)


def test_curves_in_temperature_order():
    found = curves(log((125, -40, 27)), (-40, 27, 125))
    assert found[3.3] == pytest.approx([1.1996, 1.20027, 1.20125])


def test_missing_point_fails():
    with pytest.raises(BenchError):
        curves(log((-40, 27, 125), skip=(5.5, 27)), (-40, 27, 125))
