"""Datasheet curves from the outputs of one sign-off run.

python3 -m nitstay.plots RUN OUTPUT reads RUN/spec (the run folders of build/signoff/nitstay after
`make signoff` or .ci/run) and writes the PNGs into OUTPUT.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nitstay.powerup import SAVED as POWERUP_SIGNALS  # noqa: E402
from nitstay.trimpost import code_sweep  # noqa: E402
from nitstay.waveform import read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_SUPPLIES = {"tt": 3.3, "ss_cold": 1.8, "ff_hot": 5.5}
SUPPLIES = (1.8, 3.3, 5.5)
VDDL = 1.8
LINE = re.compile(r"^vref_at (\S+) (\S+) = (\S+)$", re.MULTILINE)
MEASURE = re.compile(r"^(v155|v18|v33|v55)\s+=\s+(\S+)", re.MULTILINE)
SIZE = (6.0, 3.6)


def figure():
    plot, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, color="#dddddd")
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)


def runs_of(spec, bench, pattern):
    runs = sorted((spec / bench).glob(pattern))
    if not runs:
        raise ValueError(f"no {bench} run like {pattern} in {spec}")
    return runs


def vref_temperature(spec, output):
    plot, axes = figure()
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        logs = sorted((spec / "trimmed" / corner).glob("temperature*.log"))
        if not logs:
            raise ValueError(f"no trimmed run at {corner} in {spec}")
        # a point that did not settle is run again in a later sweep, whose value stands
        points = {}
        for log in logs:
            for vdd, temp, vref in LINE.findall(log.read_text()):
                points[(float(vdd), float(temp))] = float(vref)
        for vdd in SUPPLIES:
            curve = sorted((temp, vref) for (supply, temp), vref in points.items() if supply == vdd)
            if not curve:
                raise ValueError(f"no VREF at {vdd} V in the trimmed run at {corner}")
            temps, vrefs = zip(*curve)
            axes.plot(temps, vrefs, style, marker="o", markersize=3, label=f"{corner}, {vdd:g} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF after trim (V)")
    axes.legend(fontsize=6, ncol=3)
    save(plot, output / "vref_temperature.png")


def vref_supply(spec, output):
    plot, axes = figure()
    supplies = {"v155": 1.55, "v18": 1.8, "v33": 3.3, "v55": 5.5}
    for corner in CORNERS:
        found = dict(MEASURE.findall((spec / "line" / corner / "run.log").read_text()))
        if set(found) != set(supplies):
            raise ValueError(f"the line run at {corner} lacks {sorted(set(supplies) - set(found))}")
        points = sorted((supplies[name], float(value)) for name, value in found.items())
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF at code 00H (V)")
    axes.legend(fontsize=7)
    save(plot, output / "vref_supply.png")


def powerup(spec, output):
    folder = spec / "powerup" / "tt_tramp_1e-05_vdd_3.3"
    wave = read_table(folder / "wave.txt", POWERUP_SIGNALS)
    plot, axes = figure()
    times = [t * 1e6 for t in wave["time"]]
    for name, label in (("vdd", "VDD"), ("vref", "VREF"), ("rstb", "RSTB"), ("nvm_read", "NVM read")):
        axes.plot(times, wave[name], label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7)
    save(plot, output / "powerup.png")


def trim_transfer(spec, output):
    plot, axes = figure()
    runs = runs_of(spec, "trim", "tt_temp_27_vdd_3.3_sample_*")
    for run in runs:
        sweep = code_sweep(run / "trim_wave.txt", VDDL, 3.3)
        codes = sorted(sweep)
        axes.plot(codes, [sweep[code] for code in codes], color="#1f77b4", alpha=0.3, linewidth=0.8)
    axes.set_xlabel("trim code (two's complement)")
    axes.set_ylabel("VREF at 27 C, 3.3 V (V)")
    axes.set_title(f"tt, {len(runs)} mismatch samples", fontsize=8)
    save(plot, output / "trim_transfer.png")


def reset_thresholds(spec, output):
    plot, axes = figure()
    runs = runs_of(spec, "por", "tt_sample_*")
    wave = read_table(runs[0] / "por_wave.txt", ["vdd", "rstb"])
    rising = [i for i, t in enumerate(wave["time"]) if 13e-6 <= t <= 283e-6]
    falling = [i for i, t in enumerate(wave["time"]) if t >= 294e-6]
    for indices, label in ((rising, "VDD rising"), (falling, "VDD falling")):
        axes.plot([wave["vdd"][i] for i in indices], [wave["rstb"][i] for i in indices], label=label)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("RSTB (V)")
    axes.set_title(f"tt, {runs[0].name.replace('tt_', '').replace('_', ' ')}, 1 mV/us", fontsize=8)
    axes.legend(fontsize=7)
    save(plot, output / "reset_thresholds.png")


def supply_rejection(spec, output):
    plot, axes = figure()
    for corner in CORNERS:
        path = spec / "psrr" / corner / "rejection.txt"
        if not path.is_file():
            raise ValueError(f"no psrr run at {corner} in {spec}")
        curve = read_table(path, ["rejection"])
        axes.semilogx(curve["time"], [-value for value in curve["rejection"]],
                      label=f"{corner}, {CORNER_SUPPLIES[corner]:g} V")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF / VDD (dB)")
    axes.legend(fontsize=7)
    save(plot, output / "supply_rejection.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m nitstay.plots RUN OUTPUT")
    spec, output = Path(sys.argv[1]) / "spec", Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    for draw in (vref_temperature, vref_supply, powerup, trim_transfer, reset_thresholds, supply_rejection):
        draw(spec, output)


if __name__ == "__main__":
    main()
