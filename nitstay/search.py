from nitstay.bench import BenchError, preamble, run_deck, setting
from nitstay.trim import HIGHEST, LOWEST, code_to_word, plausible
from nitstay.trimpost import BITS, codes_at, read_codes

# production trim point and target; the target sits between 1.21 V and the
# zero-drift value of the simulated core so that the temperature curves centre
TRIM_TEMP = 27
TRIM_VDD = 3.3
TARGET = 1.219

FIRST_CODES = (16, -16)
# RSTB rose at 39.5 us at ss, 27 C, just late for codes from 45 us, once the start-up formed in 20 us
START = 55e-6
HOLD = 5e-6
SAMPLE_BEFORE = 0.5e-6
EDGE = 20e-9
ROUNDS = 4


def fitted_code(vref_by_code, target):
    """Code where a straight line through the measured codes meets the target, clipped to the range."""
    codes = sorted(vref_by_code)
    if len(codes) < 2:
        raise ValueError("a line needs two or more codes")
    values = [plausible(code, vref_by_code[code]) for code in codes]
    mean_code = sum(codes) / len(codes)
    mean_value = sum(values) / len(values)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (value - mean_value) for code, value in zip(codes, values)) / spread
    if not abs(slope) > 1e-6:
        raise ValueError(f"VREF does not move with the code (slope {slope:.3g} V a code)")
    code = round(mean_code + (target - mean_value) / slope)
    return min(max(code, LOWEST), HIGHEST)


def nearest_code(vref_by_code, target):
    """Measured code whose VREF lies nearest the target; a tie goes to the lower code."""
    if not vref_by_code:
        raise ValueError("no codes measured")
    return min(vref_by_code, key=lambda code: (abs(plausible(code, vref_by_code[code]) - target), code))


def checked(best, vref_by_code):
    """The nearest code, once VREF rises or falls steadily through it and its neighbours."""
    around = [vref_by_code[code] for code in (best - 1, best, best + 1) if code in vref_by_code]
    steps = [after - before for before, after in zip(around, around[1:])]
    if not steps or not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ValueError(f"VREF is not monotonic around code {best}: {around}")
    return best


def search_code(measure, target):
    """Code nearest the target, from a few short runs of measure(codes) -> {code: VREF}.

    The first run fits a line, the second takes the predicted code and its
    neighbours. The answer stands once both neighbours of the nearest code are
    measured (or out of range), which holds for a monotonic trim; otherwise the
    next run extends the search by two codes past the nearest.
    """
    measured = {}

    def take(codes):
        wanted = sorted({code for code in codes if LOWEST <= code <= HIGHEST} - set(measured))
        if not wanted:
            return
        found = measure(wanted)
        missing = [code for code in wanted if code not in found]
        if missing:
            raise ValueError(f"the run returned no VREF for codes {missing}")
        measured.update({code: plausible(code, value) for code, value in found.items()})

    take(FIRST_CODES)
    guess = fitted_code(measured, target)
    take([guess - 1, guess, guess + 1])
    for _ in range(ROUNDS):
        best = nearest_code(measured, target)
        unknown = [code for code in (best - 1, best + 1) if LOWEST <= code <= HIGHEST and code not in measured]
        if not unknown:
            return checked(best, measured), measured
        take([code + (code - best) * extra for code in unknown for extra in (0, 1)])
    raise ValueError(f"no code settles as nearest the target after {ROUNDS} more runs")


def codes_deck(codes, vddl):
    """Power-up at the trim point with code 00H through the release, then each code for 5 us."""
    changes = [(0.0, 0)] + [(START + HOLD * index, code) for index, code in enumerate(codes)]
    sources = []
    for bit in range(6):
        level = 0
        points = ["0 0"]
        for instant, code in changes[1:]:
            new = code_to_word(code) >> bit & 1
            if new != level:
                points += [f"{instant:.4g} {level * vddl:g}", f"{instant + EDGE:.6g} {new * vddl:g}"]
                level = new
        sources += [f"V{BITS[bit]} {BITS[bit]} 0 pwl({' '.join(points)})", f"Rt{bit} {BITS[bit]} t{bit} 1k"]
    stop = START + HOLD * len(codes)
    saved = " ".join(f"v({name})" for name in ["vref", "rstb"] + BITS)
    return f"""trim search at {TRIM_TEMP} C and {TRIM_VDD} V, codes {' '.join(map(str, codes))}
{preamble()}
.temp {TRIM_TEMP}
* gear, because trapezoidal steps of 1 us landed the extracted core on a false solution of the
* resistor model at tt (VREF 4.3 V, above the supply); device bypass takes a sixth off the time and
* moved no code's VREF by more than 0.03 mV at tt
.options reltol=1e-4 vntol=1e-7 method=gear bypass=1
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {TRIM_VDD})
Vddl vddl 0 {vddl}

* code 00h until {START * 1e6:g} us, then one code each {HOLD * 1e6:g} us; bits through 1 kohm with 20 ns edges
{chr(10).join(sources)}

.control
save {saved}
tran 1u {stop:.6g} uic
wrdata codes_wave.txt {saved}
.endc
.end
"""


def search(directory):
    """Code nearest the target at the trim point, and every VREF measured on the way."""
    vddl = setting("VDDL", float)
    runs = []

    # code 00h is read in every run before the first change, so it is not applied again
    def measure(codes):
        name = f"search{len(runs) + 1}"
        runs.append(name)
        applied = [code for code in codes if code != 0]
        run_deck(directory, name, codes_deck(applied, vddl))
        try:
            table = read_codes(directory / "codes_wave.txt")
            instants = [START + HOLD * index - SAMPLE_BEFORE for index in range(len(applied))]
            found = codes_at(table, vddl, instants + [table["time"][-1]])
        except ValueError as problem:
            raise BenchError(f"{name}: {problem}") from None
        if sorted(found) != sorted([0] + applied):
            raise BenchError(f"{name}: the run applied codes {sorted(found)}, not {sorted([0] + applied)}")
        return found

    try:
        return search_code(measure, TARGET)
    except ValueError as problem:
        raise BenchError(f"trim search: {problem}") from None
