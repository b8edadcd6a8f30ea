from nitstay.bench import BenchError, main, run_deck, setting, workdir
from nitstay.trim import code_to_word
from nitstay.waveform import crossings, read_table, value_at
from nitstay.whole import copy_logic, deck

BITS = [f"t{bit}" for bit in range(6)]
COLUMNS = ["vdd", "vref", "rstb", "nvm_read"] + BITS
PROBES = [f"v({name})" for name in COLUMNS]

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


def plan(order, vddl, brownout):
    """VDD and VDDL corners and the span of the slow ramps, for one supply order."""
    starts = {"before": (10e-6, 0.0, 2e-6), "with": (0.0, 0.0, 10e-6), "after": (0.0, 30e-6, 2e-6)}
    if order not in starts:
        raise ValueError(f"supply order {order!r} is not one of {sorted(starts)}")
    vdd_start, vddl_start, vddl_ramp = starts[order]
    vdd = [(0.0, 0.0), (vdd_start, 0.0), (vdd_start + 10e-6, 3.3), (LOADED_AT, 3.3)]
    vddl_points = [(0.0, 0.0), (vddl_start, 0.0), (vddl_start + vddl_ramp, vddl)]
    window = None
    if brownout:
        time = LOADED_AT
        edges = [time]
        for duration, target in BROWNOUT:
            time += duration
            vdd.append((time, target))
            edges.append(time)
        window = (edges[SLOW_STEPS[0]], edges[SLOW_STEPS[1] + 1])
    else:
        vdd.append((LOADED_AT + 10e-6, 3.3))
    return increasing(vdd), increasing(vddl_points), window


def increasing(points):
    """Corners of a waveform without those that repeat the time before them."""
    return [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]


def loaded_word(table, instant, vddl):
    return sum(1 << bit for bit, name in enumerate(BITS) if value_at(table["time"], table[name], instant) > vddl / 2)


def figures_of_run(table, vddl, code, window):
    """Reset figures of one whole-circuit run with its stored code.

    RSTB and the trim bits are read against half the logic supply. VREF at each
    release is compared with VREF settled at code 00H just before the first
    read of the memory.
    """
    times = table["time"]
    level = vddl / 2
    rises = crossings(times, table["rstb"], level, rising=True)
    falls = crossings(times, table["rstb"], level, rising=False)
    if not rises:
        raise ValueError("RSTB never rises")
    reads = [instant for instant in crossings(times, table["nvm_read"], level, rising=True) if instant > rises[0]]
    if not reads:
        raise ValueError("the loader never reads the memory")
    untrimmed = value_at(times, table["vref"], reads[0])

    # the release edge itself is left out of the peak
    before = [value for time, value in zip(times, table["rstb"]) if time < rises[0] - EDGE]
    if not before:
        raise ValueError("RSTB rises at the start of the run")
    errors = [abs(value_at(times, table["vref"], rise) - untrimmed) / untrimmed for rise in rises]

    missed = 0
    word = code_to_word(code)
    for rise in rises:
        ends = [fall for fall in falls if fall > rise] + [times[-1]]
        samples = [time for time in times if rise < time < ends[0]]
        if not any(loaded_word(table, time, vddl) == word for time in samples):
            missed += 1

    figures = {"rstb_peak_v": max(before), "release_error_pct": 100 * max(errors), "missed_loads": missed,
               "releases": len(rises)}
    if window is not None:
        start, end = window
        down = [fall for fall in falls if start <= fall <= end]
        if not down:
            raise ValueError("RSTB does not fall on the slow ramp")
        up = [rise for rise in rises if down[0] < rise <= end]
        if not up:
            raise ValueError("RSTB does not rise again on the slow ramp")
        figures["hyst_mv"] = 1000 * (value_at(times, table["vdd"], up[0]) - value_at(times, table["vdd"], down[0]))
    return figures


RUNS = [
    ("code_1f", 31, "after", True),
    ("code_20", -32, "before", True),
    ("together", 31, "with", False),
]


def figures():
    directory = workdir()
    vddl = setting("VDDL", float)
    copy_logic(directory)
    results = {}
    for name, code, order, brownout in RUNS:
        vdd_points, vddl_points, window = plan(order, vddl, brownout)
        tstop = vdd_points[-1][0]
        text = deck(f"brown-out with code {code}, vddl {order} vdd", code, vdd_points, vddl_points, vddl,
                    tstop, PROBES, PROBES, wave=f"{name}_wave.txt")
        run_deck(directory, name, text)
        table = read_table(directory / f"{name}_wave.txt", COLUMNS)
        try:
            results[name] = figures_of_run(table, vddl, code, window)
        except ValueError as problem:
            raise BenchError(f"{name}: {problem}") from None

    report = {}
    for name, found in results.items():
        for figure, value in found.items():
            report[f"{name}_{figure}"] = value
    report["rstb_peak_v"] = max(found["rstb_peak_v"] for found in results.values())
    report["release_error_pct"] = max(found["release_error_pct"] for found in results.values())
    report["missed_loads"] = sum(found["missed_loads"] for found in results.values())
    return report


if __name__ == "__main__":
    main(figures)
