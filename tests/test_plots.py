import pytest

from nitstay import plots


def write_trimmed(spec, corner, rows):
    folder = spec / "trimmed" / corner
    folder.mkdir(parents=True)
    (folder / "temperature1.log").write_text("".join(f"vref_at {v} {t} = {x}\n" for v, t, x in rows))


def test_vref_temperature_takes_the_later_sweep(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        rows = [(vdd, temp, 1.21) for vdd in (1.8, 3.3, 5.5) for temp in (-40, 27, 125)]
        write_trimmed(spec, corner, rows + [(5.5, 125, 6.3)])
        (spec / "trimmed" / corner / "temperature2.log").write_text("vref_at 5.5 125 = 1.2\n")
    drawn = {}
    monkeypatch.setattr(plots.plt.Axes, "plot", lambda self, *a, **k: drawn.setdefault(k.get("label"), a))
    plots.vref_temperature(spec, tmp_path)
    assert drawn["tt, 5.5 V"][1] == (1.21, 1.21, 1.2)
    assert (tmp_path / "vref_temperature.png").is_file()


def test_a_missing_supply_fails(tmp_path):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        write_trimmed(spec, corner, [(1.8, 27, 1.21), (3.3, 27, 1.21)])
    with pytest.raises(ValueError, match="5.5 V"):
        plots.vref_temperature(spec, tmp_path)


def test_a_line_run_without_a_supply_fails(tmp_path):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        folder = spec / "line" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("v155 = 1.2\nv18 = 1.2\nv33 = 1.2\n")
    with pytest.raises(ValueError, match="v55"):
        plots.vref_supply(spec, tmp_path)


def test_supply_rejection_draws_the_transfer(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        folder = spec / "psrr" / corner
        folder.mkdir(parents=True)
        (folder / "rejection.txt").write_text("100 60\n1e5 28\n")
    drawn = {}
    monkeypatch.setattr(plots.plt.Axes, "semilogx", lambda self, *a, **k: drawn.setdefault(k.get("label"), a))
    plots.supply_rejection(spec, tmp_path)
    assert drawn["ss_cold, 1.8 V"] == ([100.0, 1e5], [-60.0, -28.0])
    assert (tmp_path / "supply_rejection.png").is_file()


def test_missing_runs_fail(tmp_path):
    for draw in (plots.trim_transfer, plots.reset_thresholds, plots.supply_rejection):
        with pytest.raises(ValueError):
            draw(tmp_path / "spec", tmp_path)
