from pathlib import Path

from nitstay.bench import main, setting
from nitstay.waveform import crossings, read_table, value_at

# the short on VREF, then the zero-current state
FORCINGS = (("short", 80e-6), ("zero", 140e-6))
SETTLED_FOR = 10e-6
COLLAPSE = 0.10


def longest_stretch(times, flags):
    """Longest time over which flags hold at every sample, between sample instants."""
    if len(times) != len(flags):
        raise ValueError("times and flags differ in length")
    longest = 0.0
    start = None
    for time, flag in zip(times, flags):
        if flag and start is None:
            start = time
        elif not flag and start is not None:
            longest = max(longest, time - start)
            start = None
    if start is not None:
        longest = max(longest, times[-1] - start)
    return longest


def collapse_figures(table, vddl, forcings=FORCINGS):
    """RSTB against VREF when the core is forced out of regulation at given instants.

    VREF's settled value is its mean over the 10 us before the first forcing.
    RSTB must be high at each forcing. After each, it must fall and rise again
    once the core has formed anew, before the next forcing or the end.
    """
    times, vref, rstb = table["time"], table["vref"], table["rstb"]
    level = vddl / 2
    first = forcings[0][1]
    before = [value for time, value in zip(times, vref) if first - SETTLED_FOR <= time < first]
    if len(before) < 2:
        raise ValueError("too few samples before the first forcing")
    settled = sum(before) / len(before)
    if not 1.0 < settled < 1.4:
        raise ValueError(f"VREF settles at {settled:.4g} V before the first forcing")

    outside = [high > level and abs(value - settled) > COLLAPSE * settled for high, value in zip(rstb, vref)]
    found = {"vref_settled": settled, "collapse_us": 1e6 * longest_stretch(times, outside)}

    # a reset that never comes shows in the collapse figure; one that never ends is a failure
    ends = [instant for _, instant in forcings[1:]] + [times[-1]]
    for (name, forced), end in zip(forcings, ends):
        if value_at(times, rstb, forced) < level:
            raise ValueError(f"RSTB is low when the {name} forcing starts")
        falls = [instant for instant in crossings(times, rstb, level, rising=False) if forced < instant < end]
        if falls:
            rises = [instant for instant in crossings(times, rstb, level, rising=True) if falls[0] < instant < end]
            if not rises:
                raise ValueError(f"RSTB does not rise again after the {name} forcing")
            found[f"{name}_reset_us"] = 1e6 * (falls[0] - forced)
            found[f"{name}_release_us"] = 1e6 * (rises[0] - forced)
    return found


def figures():
    table = read_table(Path(setting("DIR")) / "collapse_wave.txt", ["vref", "rstb"])
    return collapse_figures(table, setting("VDDL", float))


if __name__ == "__main__":
    main(figures)
