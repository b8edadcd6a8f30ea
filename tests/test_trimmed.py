import pytest

from nitstay.bench import BenchError
from nitstay.trimmed import SUPPLIES, settled, sweep, temperatures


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


def log(points, value=lambda vdd, temp: 1.2 + temp * 1e-5, ripple=0.0, rstb=1.8):
    lines = []
    for vdd, temp in points:
        lines.append(f"vref_at {vdd:g} {temp} = {value(vdd, temp):.6f}")
        lines.append(f"ripple_at {vdd:g} {temp} = {value(vdd, temp) + ripple:.6f} {value(vdd, temp):.6f}")
        lines.append(f"released_at {vdd:g} {temp} = {rstb:.6f}")
    return "\n".join(lines)


POINTS = [(vdd, temp) for vdd in SUPPLIES for temp in (-40, 27, 125)]


def test_settled_points_in_any_order():
    found = settled(log(reversed(POINTS)), POINTS, 1.8)
    assert found[3.3, 125] == pytest.approx(1.20125)
    assert sorted(found) == sorted(POINTS)


@pytest.mark.parametrize("value, ripple", [(lambda vdd, temp: 4.28, 0.0), (lambda vdd, temp: 1.26, 0.8)])
def test_false_state_or_spike_is_left_out(value, ripple):
    assert settled(log([(5.5, -40)], value, ripple), [(5.5, -40)], 1.8) == {}


def test_missing_point_fails():
    with pytest.raises(BenchError):
        settled(log(POINTS[1:]), POINTS, 1.8)


def test_unsettled_point_is_run_again(monkeypatch, tmp_path):
    decks = []

    def fake_run(directory, name, text):
        decks.append(text)
        if len(decks) == 1:
            return log(POINTS[:-1]) + "\n" + log(POINTS[-1:], lambda vdd, temp: 5.16)
        return log(POINTS[-1:])

    monkeypatch.setattr("nitstay.trimmed.run_deck", fake_run)
    monkeypatch.setattr("nitstay.trimmed.preamble", lambda: "")
    curves, runs = sweep(tmp_path, 5, 1.8, (-40, 27, 125))
    assert runs == 2
    assert "method=gear" in decks[1] and decks[1].count("\ntran ") == 1
    assert curves[5.5] == pytest.approx([1.1996, 1.20027, 1.20125])


def test_point_that_never_settles_fails(monkeypatch, tmp_path):
    monkeypatch.setattr("nitstay.trimmed.run_deck", lambda directory, name, text: log(POINTS, ripple=0.05))
    monkeypatch.setattr("nitstay.trimmed.preamble", lambda: "")
    with pytest.raises(BenchError, match="does not settle"):
        sweep(tmp_path, 5, 1.8, (-40, 27, 125))


def test_point_not_released_before_its_code_is_left_out():
    # ss, 125 C, 5.5 V released at 65 us, and VREF in the window was still the value at code 00H
    assert settled(log([(5.5, 125)], rstb=0.0), [(5.5, 125)], 1.8) == {}
    assert settled(log([(5.5, 125)], rstb=1.62), [(5.5, 125)], 1.62) == {(5.5, 125): pytest.approx(1.20125)}


def test_missing_release_line_fails():
    text = "\n".join(line for line in log([(5.5, 125)]).split("\n") if not line.startswith("released_at"))
    with pytest.raises(BenchError):
        settled(text, [(5.5, 125)], 1.8)
