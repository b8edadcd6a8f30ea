from dataclasses import dataclass

from nitstay.bench import BenchError, main, run_deck, setting, workdir
from nitstay.trim import code_to_word
from nitstay.waveform import crossings, read_table, value_at
from nitstay.whole import LOGIC_FLOOR, copy_logic, deck

BITS = [f"t{bit}" for bit in range(6)]
SIGNALS = {"vdd": "v(vdd)", "vddl": "v(vddl)", "vref": "v(vref)", "rstb": "v(rstb)", "nvm_read": "v(nvm_read)",
           "release": "v(xtop.release)", **{name: f"v({name})" for name in BITS}}
COLUMNS = list(SIGNALS)
PROBES = list(SIGNALS.values())

# supply steps: (duration, target) from the end of the power-up
SLOW = 4e3
BROWNOUT = [
    (16e-6, 1.70),
    (0.18 / SLOW, 1.52),
    (10e-6, 1.40),
    (10e-6, 1.52),
    (0.24 / SLOW, 1.76),
    (40e-6, 1.76),
    (15e-6, 3.3),
    (5e-6, 3.3),
    (2e-6, 1.45),
    (3e-6, 1.45),
    (10e-6, 3.3),
    (50e-6, 3.3),
    (2e-6, 1.5),
    (3e-6, 1.5),
    (4.0 / 185e3, 5.5),
    (50e-6, 5.5),
]
# the thresholds are crossed from the second step to the fifth; below 1.52 V the ramp is
# faster, and only a falling threshold moved far down by the loaded code is met there
SLOW_STEPS = (1, 4)
LOADED_AT = 85e-6
EDGE = 1e-6

# logic supply dip with VDD at 3.3 V
DIP_LEVEL = 0.9
DIP_EDGE = 1e-6
DIP_LENGTH = 20e-6
RELOAD = 50e-6

# ramps at 1 mV/us placed around the thresholds found at 4 mV/us, which a slower ramp moves
# towards each other by the comparator's delay (8 to 10 mV falling, 11 to 15 mV rising)
CRAWL = 1e3
APPROACH = 0.1e6
FALL_ABOVE = 0.030
FALL_BELOW = 0.005
RISE_BELOW = 0.030
RISE_ABOVE = 0.005
# a crossing counts after LEAD at 1 mV/us; DWELL and LEAD together outlast the release hold
# of 10 to 20 us, so the hold cannot delay the rise
LEAD = 10e-6
DWELL = 15e-6
# room for the load, a fall that the load itself can cause near the threshold, a full hold and a reload
TAIL = 60e-6

# validity of VREF while RSTB is high
GRID = 10e-9
FAST = 0.2e6
SLOPE_SPAN = 0.1e-6
AFTER_FAST = 2e-6
AFTER_LOAD = 2e-6
ACCURACY = 0.01
COLLAPSE = 0.10


@dataclass
class Plan:
    vdd: list
    vddl: list
    window: tuple = None
    slow_fall: tuple = None
    slow_rise: tuple = None
    dip: tuple = None
    settled_at: float = LOADED_AT


def plan(order, vddl, brownout=False, dip=False, thresholds=None):
    """Supply corners and the marks of one run.

    thresholds, the falling and rising VDD found at 4 mV/us, places the 1 mV/us ramps.
    """
    starts = {"before": (10e-6, 0.0, 2e-6), "with": (0.0, 0.0, 10e-6), "after": (0.0, 30e-6, 2e-6)}
    if order not in starts:
        raise ValueError(f"supply order {order!r} is not one of {sorted(starts)}")
    vdd_start, vddl_start, vddl_ramp = starts[order]
    vdd = [(0.0, 0.0), (vdd_start, 0.0), (vdd_start + 10e-6, 3.3), (LOADED_AT, 3.3)]
    vddl_points = [(0.0, 0.0), (vddl_start, 0.0), (vddl_start + vddl_ramp, vddl)]
    result = Plan(vdd, vddl_points)
    time = LOADED_AT

    if dip:
        corners = [time, time + DIP_EDGE, time + DIP_EDGE + DIP_LENGTH, time + 2 * DIP_EDGE + DIP_LENGTH]
        vddl_points += list(zip(corners, [vddl, DIP_LEVEL, DIP_LEVEL, vddl]))
        result.dip = (corners[0], corners[-1])
        time = corners[-1] + RELOAD
        vdd.append((time, 3.3))

    if brownout:
        edges = [time]
        for duration, target in BROWNOUT:
            time += duration
            vdd.append((time, target))
            edges.append(time)
        result.window = (edges[SLOW_STEPS[0]], edges[SLOW_STEPS[1] + 1])

    if thresholds:
        falling, rising = thresholds
        top, bottom = falling + FALL_ABOVE, falling - FALL_BELOW
        low, high = rising - RISE_BELOW, rising + RISE_ABOVE
        if not (bottom < top < vdd[-1][1] and low < high):
            raise ValueError(f"thresholds {falling:.4g} and {rising:.4g} V leave no room for the slow ramps")
        start = time + (vdd[-1][1] - top) / APPROACH
        end = start + (top - bottom) / CRAWL
        result.slow_fall = (start, end)
        rise_start = end + DWELL
        rise_end = rise_start + (high - low) / CRAWL
        result.slow_rise = (rise_start, rise_end)
        time = rise_end + TAIL
        vdd += [(start, top), (end, bottom), (rise_start, low), (rise_end, high), (time, high)]

    if not (dip or brownout or thresholds):
        vdd.append((time + 10e-6, 3.3))
    result.vdd = increasing(vdd)
    result.vddl = increasing(vddl_points)
    return result


def increasing(points):
    """Corners of a waveform without those that repeat the time before them."""
    return [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]


def logic_level(table, name, nominal):
    """A logic signal as the loader or the trim block reads it, against the present VDDL.

    The signal is scaled by the nominal over the present VDDL, as the bench's bridge does, so
    that half the nominal VDDL is the threshold.
    """
    return [value * nominal / max(supply, LOGIC_FLOOR) for value, supply in zip(table[name], table["vddl"])]


def words_of(bits, nominal):
    """The word that six sampled trim bits show at each sample, against half the nominal VDDL."""
    return [sum(1 << bit for bit, values in enumerate(bits) if values[index] > nominal / 2)
            for index in range(len(bits[0]))]


def trim_words(table, nominal):
    """The word on the trim bits at every sample."""
    return words_of([logic_level(table, name, nominal) for name in BITS], nominal)


def first_read_level(table, nominal):
    """VREF just before the first read of the memory after the first release: settled at code 00H."""
    times = table["time"]
    rises = crossings(times, logic_level(table, "rstb", nominal), nominal / 2, rising=True)
    if not rises:
        raise ValueError("RSTB never rises")
    reads = [instant for instant in crossings(times, logic_level(table, "nvm_read", nominal), nominal / 2, rising=True)
             if instant > rises[0]]
    if not reads:
        raise ValueError("the loader never reads the memory")
    return value_at(times, table["vref"], reads[0])


def hysteresis(times, vdd, rises, falls, fall_span, rise_span, lead=0.0):
    """VDD at the first fall of RSTB in fall_span and at the next rise, which must lie in rise_span.

    A crossing counts only after the ramp has run lead into its span.
    """
    down = [fall for fall in falls if fall_span[0] <= fall <= fall_span[1]]
    if not down:
        raise ValueError("RSTB does not fall on the slow ramp")
    if down[0] < fall_span[0] + lead:
        raise ValueError(f"RSTB falls {1e6 * (down[0] - fall_span[0]):.3g} us into the slow ramp")
    up = [rise for rise in rises if rise > down[0]]
    if not up or not rise_span[0] <= up[0] <= rise_span[1]:
        raise ValueError("RSTB does not rise again on the slow ramp")
    if up[0] < rise_span[0] + lead:
        raise ValueError(f"RSTB rises {1e6 * (up[0] - rise_span[0]):.3g} us into the slow ramp")
    return value_at(times, vdd, down[0]), value_at(times, vdd, up[0])


def figures_of_run(table, vddl, code, marks):
    """Reset figures of one whole-circuit run with its stored code.

    RSTB and the trim bits are read against half the present logic supply.
    VREF at each release is compared with VREF settled at code 00H just before
    the first read of the memory.
    """
    times = table["time"]
    level = vddl / 2
    rstb = logic_level(table, "rstb", vddl)
    rises = crossings(times, rstb, level, rising=True)
    falls = crossings(times, rstb, level, rising=False)
    untrimmed = first_read_level(table, vddl)

    # the release edge itself is left out of the peak
    before = [value for time, value in zip(times, table["rstb"]) if time < rises[0] - EDGE]
    if not before:
        raise ValueError("RSTB rises at the start of the run")
    errors = [abs(value_at(times, table["vref"], rise) - untrimmed) / untrimmed for rise in rises]

    missed = 0
    word = code_to_word(code)
    words = trim_words(table, vddl)
    for rise in rises:
        end = min([fall for fall in falls if fall > rise] + [times[-1]])
        if not any(loaded == word for time, loaded in zip(times, words) if rise < time < end):
            missed += 1

    figures = {"rstb_peak_v": max(before), "release_error_pct": 100 * max(errors), "missed_loads": missed,
               "releases": len(rises)}
    if marks.window is not None:
        falling, rising = hysteresis(times, table["vdd"], rises, falls, marks.window, marks.window)
        figures.update(fall_v=falling, rise_v=rising, hyst_mv=1000 * (rising - falling))
    return figures


def resample(times, values, grid):
    """Linear interpolation of a sampled signal at every instant of an increasing grid."""
    picked = []
    index = 1
    for instant in grid:
        while index < len(times) - 1 and times[index] < instant:
            index += 1
        start, end = times[index - 1], times[index]
        share = 0.0 if end == start else (instant - start) / (end - start)
        picked.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return picked


def longest_invalid(table, nominal, code, untrimmed, trimmed, tolerance, skip_fast):
    """Longest stretch, in seconds, with RSTB high and VREF further than tolerance from its expected value.

    VREF is expected at untrimmed from each rise of RSTB until the trim bits show
    the stored code, and at trimmed from AFTER_LOAD after that; in between it is
    not judged. With skip_fast neither is it while VDD moves faster than FAST,
    nor for AFTER_FAST after. Time that is not judged neither adds to a stretch
    nor ends it.
    """
    times = table["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the run's time does not increase")
    if untrimmed <= 0 or trimmed <= 0:
        raise ValueError("the expected values of VREF must be positive")
    grid = [times[0] + GRID * index for index in range(int((times[-1] - times[0]) / GRID) + 1)]
    vdd = resample(times, table["vdd"], grid)
    vref = resample(times, table["vref"], grid)
    rstb = resample(times, logic_level(table, "rstb", nominal), grid)
    bits = [resample(times, logic_level(table, name, nominal), grid) for name in BITS]
    words = words_of(bits, nominal)
    word = code_to_word(code)
    span = max(1, round(SLOPE_SPAN / GRID))

    longest = stretch = 0.0
    high = False
    ever_high = False
    load = None
    fast_until = None
    for index, instant in enumerate(grid):
        if skip_fast and index >= span and abs(vdd[index] - vdd[index - span]) > FAST * span * GRID:
            fast_until = instant + AFTER_FAST
        if rstb[index] <= nominal / 2:
            high = False
            stretch = 0.0
            continue
        if not high:
            high = ever_high = True
            load = None
        if load is None and words[index] == word:
            load = instant
        if load is None:
            expected = untrimmed
        elif instant >= load + AFTER_LOAD:
            expected = trimmed
        else:
            continue
        if fast_until is not None and instant <= fast_until:
            continue
        if abs(vref[index] - expected) > tolerance * expected:
            stretch += GRID
            longest = max(longest, stretch)
        else:
            stretch = 0.0
    if not ever_high:
        raise ValueError("RSTB is never high")
    return longest


def release_follow(table, nominal, dip):
    """Delay from RELEASE falling through half VDD to RSTB falling through half the present VDDL.

    The first fall of RELEASE within the dip counts. RSTB already low gives 0;
    RSTB that stays high while RELEASE is low gives the whole time RELEASE stays
    low, which the true delay exceeds.
    """
    times = table["time"]
    release = [value - supply / 2 for value, supply in zip(table["release"], table["vdd"])]
    falls = [fall for fall in crossings(times, release, 0.0, rising=False) if dip[0] <= fall <= dip[1]]
    if not falls:
        raise ValueError("RELEASE does not fall during the VDDL dip")
    start = falls[0]
    returns = [rise for rise in crossings(times, release, 0.0, rising=True) if rise > start] + [times[-1]]
    rstb = logic_level(table, "rstb", nominal)
    if value_at(times, rstb, start) <= nominal / 2:
        return 0.0
    lows = [fall for fall in crossings(times, rstb, nominal / 2, rising=False) if start < fall <= returns[0]]
    return (lows[0] if lows else returns[0]) - start


def validity(table, vddl, code, marks):
    """Longest stretches of RSTB high with VREF outside 1 % (fast VDD left out) and outside 10 %."""
    untrimmed = first_read_level(table, vddl)
    trimmed = value_at(table["time"], table["vref"], marks.settled_at)
    return {
        "valid_us": 1e6 * longest_invalid(table, vddl, code, untrimmed, trimmed, ACCURACY, True),
        "collapse_us": 1e6 * longest_invalid(table, vddl, code, untrimmed, trimmed, COLLAPSE, False),
        "trimmed_v": trimmed,
    }


# name, code, supply order, brown-out steps, logic supply dip, run whose thresholds place the 1 mV/us ramps
RUNS = [
    ("code_1f", 31, "after", True, False, None),
    ("code_20", -32, "before", True, False, None),
    ("together", 31, "with", False, True, "code_1f"),
    ("slow_20", -32, "before", False, False, "code_20"),
]
SLOW_FIGURES = {"together": "hyst_1f_slow_mv", "slow_20": "hyst_20_slow_mv"}


def figures():
    directory = workdir()
    vddl = setting("VDDL", float)
    copy_logic(directory)
    results = {}
    notes = []
    for name, code, order, brownout, dip, source in RUNS:
        thresholds = (results[source]["fall_v"], results[source]["rise_v"]) if source else None
        marks = plan(order, vddl, brownout, dip, thresholds)
        tstop = marks.vdd[-1][0]
        text = deck(f"brown-out with code {code}, vddl {order} vdd", code, marks.vdd, marks.vddl, vddl,
                    tstop, PROBES, PROBES, wave=f"{name}_wave.txt", follow_vddl=True)
        run_deck(directory, name, text)
        table = read_table(directory / f"{name}_wave.txt", COLUMNS)
        try:
            found = figures_of_run(table, vddl, code, marks)
            found.update(validity(table, vddl, code, marks))
        except ValueError as problem:
            raise BenchError(f"{name}: {problem}") from None

        # a slow figure that cannot be taken is left out, so that its row alone fails
        try:
            if marks.slow_fall:
                rstb = logic_level(table, "rstb", vddl)
                falling, rising = hysteresis(table["time"], table["vdd"], crossings(table["time"], rstb, vddl / 2, True),
                                             crossings(table["time"], rstb, vddl / 2, False),
                                             marks.slow_fall, marks.slow_rise, LEAD)
                found.update(fall_slow_v=falling, rise_slow_v=rising, hyst_slow_mv=1000 * (rising - falling))
        except ValueError as problem:
            notes.append(f"{name}: {problem}")
        try:
            if marks.dip:
                found["vddl_follow_us"] = 1e6 * release_follow(table, vddl, marks.dip)
        except ValueError as problem:
            notes.append(f"{name}: {problem}")
        results[name] = found

    report = {}
    for name, found in results.items():
        for figure, value in found.items():
            report[f"{name}_{figure}"] = value
    for name, figure in SLOW_FIGURES.items():
        if "hyst_slow_mv" in results[name]:
            report[figure] = results[name]["hyst_slow_mv"]
    if "vddl_follow_us" in results["together"]:
        report["vddl_follow_us"] = results["together"]["vddl_follow_us"]
    for figure in ["rstb_peak_v", "release_error_pct", "valid_us", "collapse_us"]:
        report[figure] = max(found[figure] for found in results.values())
    report["missed_loads"] = sum(found["missed_loads"] for found in results.values())
    for note in notes:
        print(f"note: {note}")
    return report


if __name__ == "__main__":
    main(figures)
