from pathlib import Path

from nitstay.bench import main, setting
from nitstay.waveform import crossings, read_table

# the power-up from 0 V, then the recovery from the brown-out, each with its start
PHASES = (("powerup", 0.0), ("recovery", 70e-6))
# RELEASE rises when it passes HIGH of VDD after it was below LOW of VDD; below FLOOR of
# VDD the latch's devices do not conduct and its node is not counted
LOW = 0.1
HIGH = 0.3
FLOOR = 1.0


def rising_edges(times, vdd, signal, start, end):
    """Rising edges of a signal against fractions of the present supply, between two instants.

    An edge is counted each time the signal passes HIGH of VDD after it was below
    LOW of VDD, so an attempt that turns back between the two is not one, and one
    that reaches HIGH and falls back below LOW before the next is counted again.
    """
    if not len(times) == len(vdd) == len(signal):
        raise ValueError("times, supply and signal differ in length")
    edges = 0
    armed = False
    for time, supply, value in zip(times, vdd, signal):
        if time < start or time > end or supply < FLOOR:
            continue
        if value < LOW * supply:
            armed = True
        elif armed and value > HIGH * supply:
            edges += 1
            armed = False
    return edges


def release_figures(table, vddl, phases=PHASES):
    """Rising edges of RELEASE in each phase until RSTB first rises in it.

    RSTB is read against half the logic supply and must rise in every phase, and
    fall before each phase after the first. The figure edges is the count furthest
    from one, so that a latch that sets cleanly in every phase gives exactly one.
    """
    times, vdd, release, rstb = table["time"], table["vdd"], table["release"], table["rstb"]
    level = vddl / 2
    rises = crossings(times, rstb, level, rising=True)
    falls = crossings(times, rstb, level, rising=False)
    ends = [start for _, start in phases[1:]] + [times[-1]]
    found = {}
    for (name, start), end in zip(phases, ends):
        if start > 0 and not any(start <= fall <= end for fall in falls):
            raise ValueError(f"RSTB does not fall in the {name} phase")
        risen = [rise for rise in rises if start <= rise <= end]
        counted = rising_edges(times, vdd, release, start, risen[0] if risen else end)
        found[f"{name}_edges"] = counted
        if not risen:
            raise ValueError(f"RSTB does not rise in the {name} phase, where RELEASE rose {counted} times")
        found[f"{name}_rstb_us"] = 1e6 * risen[0]
    found["edges"] = max((found[f"{name}_edges"] for name, _ in phases), key=lambda count: abs(count - 1))
    return found


def figures():
    table = read_table(Path(setting("DIR")) / "release_wave.txt", ["vdd", "rstb", "release"])
    return release_figures(table, setting("VDDL", float))


if __name__ == "__main__":
    main(figures)
