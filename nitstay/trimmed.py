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
CODE_AT = 40e-6
SETTLED_FROM, SETTLED_TO = 50e-6, 60e-6
LINE = re.compile(r"^vref_at (\S+) (\S+) = (\S+)$", re.MULTILINE)


def temperatures():
    if os.environ.get("SIGNOFF_TEMPERATURES") in (None, ""):
        return SWEEPS[5]
    count = setting("TEMPERATURES", float)
    if count not in SWEEPS:
        raise BenchError(f"temperatures = {count:g}; the sets have {', '.join(map(str, SWEEPS))}")
    return SWEEPS[int(count)]


def deck(code, vddl, temps):
    """Short power-ups at each supply and temperature, trim code held on the pins.

    A DC temperature sweep is not used: the resistor model loses the operating
    point at -40 C, while a power-up from 0 V always reaches it.
    """
    word = code_to_word(code)
    bits = "\n".join(f"Rt{bit} t{bit} logic{word >> bit & 1} 1k" for bit in range(6))
    supplies = " ".join(f"{vdd:g}" for vdd in SUPPLIES)
    temperatures = " ".join(str(temp) for temp in temps)
    return f"""temperature sweeps after trim, code {code}
{preamble()}
.options reltol=1e-4
.param supply={SUPPLIES[0]}
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {{supply}})
Vddl vddl 0 {vddl}
Vlogic0 logic0 0 0
{bits}

* the code reaches the pins at {CODE_AT * 1e6:g} us, after the release, because a code that switched
* in with the release sent the resistor model to a false operating point at some temperatures
Vlogic1 logic1 0 pwl(0 0 {CODE_AT:g} 0 {CODE_AT + 20e-9:g} {vddl})

.control
foreach supply {supplies}
alterparam supply=$supply
reset
foreach temperature {temperatures}
option temp=$temperature
tran 0.5u {SETTLED_TO} uic
meas tran settled avg v(vref) from={SETTLED_FROM} to={SETTLED_TO}
echo "vref_at $supply $temperature = $&settled"
end
end
.endc
.end
"""


def curves(output, temps):
    found = {}
    for supply, temperature, value in LINE.findall(output):
        found.setdefault(float(supply), {})[int(temperature)] = float(value)
    for vdd in SUPPLIES:
        got = found.get(vdd, {})
        if sorted(got) != sorted(temps):
            raise BenchError(f"{vdd} V: VREF at {len(got)} of {len(temps)} temperatures")
    return {vdd: [found[vdd][temp] for temp in temps] for vdd in SUPPLIES}


def figures():
    directory = workdir()
    temps = temperatures()
    code, _ = search(directory)
    sweeps = curves(run_deck(directory, "temperature", deck(code, setting("VDDL", float), temps)), temps)

    worst = max(abs(value - NOMINAL) for values in sweeps.values() for value in values)

    # box method at 3.3 V
    middle = sweeps[3.3]
    span = max(temps) - min(temps)
    drift = (max(middle) - min(middle)) / (sum(middle) / len(middle)) / span
    return {"code": code, "error_pct": 100 * worst / NOMINAL, "error_mv": 1e3 * worst, "drift_ppm": 1e6 * drift,
            "vref_cold_v": middle[0], "vref_hot_v": middle[-1]}


if __name__ == "__main__":
    main(figures)
