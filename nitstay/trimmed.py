import os
import re

from nitstay.bench import BenchError, main, preamble, run_deck, setting, workdir
from nitstay.search import search
from nitstay.trim import code_to_word

NOMINAL = 1.21
SUPPLIES = (1.8, 3.3, 5.5)

# five temperatures in CI; the parameter temperatures (3 or 9) picks another set
SWEEPS = {
    3: (-40, 27, 125),
    5: (-40, 0, 27, 85, 125),
    9: (-40, -20, 0, 20, 40, 60, 80, 100, 125),
}
CODE_AT = 80e-6
SETTLED_FROM, SETTLED_TO = 90e-6, 100e-6
SETTLED_WITHIN = 10e-3
LINE = re.compile(r"^vref_at (\S+) (\S+) = (\S+)$", re.MULTILINE)
RIPPLE = re.compile(r"^ripple_at (\S+) (\S+) = (\S+) (\S+)$", re.MULTILINE)
RELEASED = re.compile(r"^released_at (\S+) (\S+) = (\S+)$", re.MULTILINE)

# some power-ups land the resistor model on a false operating point (VREF near or above the
# supply), so a point whose VREF is implausible or moves by 10 mV or more over the averaging
# window is run again with other steps, and fails only if no method settles it
METHODS = {
    "trapezoidal": ("reltol=1e-4", "0.5u"),
    "gear": ("method=gear reltol=1e-4", "0.1u"),
    "trapezoidal, short steps": ("reltol=1e-4", "0.2u"),
}


def temperatures():
    if os.environ.get("SIGNOFF_TEMPERATURES") in (None, ""):
        return SWEEPS[5]
    count = setting("TEMPERATURES", float)
    if count not in SWEEPS:
        raise BenchError(f"temperatures = {count:g}; the sets have {', '.join(map(str, SWEEPS))}")
    return SWEEPS[int(count)]


def deck(code, vddl, points, method):
    """Short power-ups at the given supplies and temperatures, trim code held on the pins.

    A DC temperature sweep is not used: the resistor model loses the operating
    point at -40 C, while a power-up from 0 V always reaches it.
    """
    word = code_to_word(code)
    bits = "\n".join(f"Rt{bit} t{bit} logic{word >> bit & 1} 1k" for bit in range(6))
    options, step = METHODS[method]
    runs = []
    for vdd in sorted({vdd for vdd, _ in points}):
        runs += [f"alterparam supply={vdd:g}", "reset"]
        for temp in [temp for supply, temp in points if supply == vdd]:
            runs += [f"option temp={temp}",
                     f"tran 0.5u {SETTLED_TO:g} 0 {step} uic",
                     f"meas tran settled avg v(vref) from={SETTLED_FROM:g} to={SETTLED_TO:g}",
                     f"meas tran lowest min v(vref) from={SETTLED_FROM:g} to={SETTLED_TO:g}",
                     f"meas tran highest max v(vref) from={SETTLED_FROM:g} to={SETTLED_TO:g}",
                     f"meas tran released min v(rstb) from={CODE_AT:g} to={SETTLED_TO:g}",
                     f'echo "vref_at {vdd:g} {temp} = $&settled"',
                     f'echo "ripple_at {vdd:g} {temp} = $&highest $&lowest"',
                     f'echo "released_at {vdd:g} {temp} = $&released"']
    runs = "\n".join(runs)
    return f"""temperature sweeps after trim, code {code}
{preamble()}
.options {options}
.param supply={SUPPLIES[0]}
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {{supply}})
Vddl vddl 0 {vddl}
Vlogic0 logic0 0 0
{bits}

* the code reaches the pins at {CODE_AT * 1e6:g} us, after the release, because a code that switched
* in with the release sent the resistor model to a false operating point at some temperatures; the
* release came at 65 us at ss, 125 C and 5.5 V, and a point whose RSTB is not high from then on is not taken
Vlogic1 logic1 0 pwl(0 0 {CODE_AT:g} 0 {CODE_AT + 20e-9:g} {vddl})

.control
{runs}
.endc
.end
"""


def settled(output, points, vddl):
    """VREF of each point that was released before its code and stayed within 10 mV over the averaging
    window; the others are left out."""
    averages = {(float(vdd), int(temp)): float(value) for vdd, temp, value in LINE.findall(output)}
    ripples = {(float(vdd), int(temp)): (float(high), float(low)) for vdd, temp, high, low in RIPPLE.findall(output)}
    releases = {(float(vdd), int(temp)): float(value) for vdd, temp, value in RELEASED.findall(output)}
    found = {}
    for point in points:
        if point not in averages or point not in ripples or point not in releases:
            raise BenchError(f"no VREF at {point[0]:g} V, {point[1]} C")
        high, low = ripples[point]
        if 0.5 < averages[point] < 2.0 and high - low < SETTLED_WITHIN and releases[point] > vddl / 2:
            found[point] = averages[point]
    return found


def sweep(directory, code, vddl, temps):
    """VREF at every supply and temperature, each point taken again with the next method until it settles."""
    points = [(vdd, temp) for vdd in SUPPLIES for temp in temps]
    found = {}
    runs = 0
    for method in METHODS:
        missing = [point for point in points if point not in found]
        if not missing:
            break
        runs += 1
        output = run_deck(directory, f"temperature{runs}", deck(code, vddl, missing, method))
        found.update(settled(output, missing, vddl))
    unsettled = [point for point in points if point not in found]
    if unsettled:
        raise BenchError("VREF does not settle at " + ", ".join(f"{vdd:g} V {temp} C" for vdd, temp in unsettled))
    return {vdd: [found[vdd, temp] for temp in temps] for vdd in SUPPLIES}, runs


def figures():
    directory = workdir()
    temps = temperatures()
    code, _ = search(directory)
    sweeps, runs = sweep(directory, code, setting("VDDL", float), temps)

    worst = max(abs(value - NOMINAL) for values in sweeps.values() for value in values)

    # box method at 3.3 V
    middle = sweeps[3.3]
    span = max(temps) - min(temps)
    drift = (max(middle) - min(middle)) / (sum(middle) / len(middle)) / span
    return {"code": code, "error_pct": 100 * worst / NOMINAL, "error_mv": 1e3 * worst, "drift_ppm": 1e6 * drift,
            "vref_cold_v": middle[0], "vref_hot_v": middle[-1], "sweep_runs": runs}


if __name__ == "__main__":
    main(figures)
