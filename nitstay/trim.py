CODE_BITS = 6
LOWEST = -(1 << (CODE_BITS - 1))
HIGHEST = (1 << (CODE_BITS - 1)) - 1


def code_to_word(code):
    """Two's complement code (-32 to 31) to the stored 6-bit word (0 to 63)."""
    if not LOWEST <= code <= HIGHEST:
        raise ValueError(f"code {code} outside {LOWEST} to {HIGHEST}")
    return code & ((1 << CODE_BITS) - 1)


def word_to_code(word):
    """Stored 6-bit word (0 to 63) to the two's complement code."""
    if not 0 <= word < (1 << CODE_BITS):
        raise ValueError(f"word {word} outside 0 to 63")
    return word - (1 << CODE_BITS) if word & (1 << (CODE_BITS - 1)) else word


def plausible(code, value):
    """VREF of one code as a float, or ValueError if it cannot be a reference voltage."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or not 0.5 < value < 2.0:
        raise ValueError(f"VREF {value!r} at code {code} is not a plausible reference")
    return float(value)


def _checked(vref_by_code):
    missing = [code for code in range(LOWEST, HIGHEST + 1) if code not in vref_by_code]
    if missing:
        raise ValueError(f"no VREF for codes {missing[:4]}")
    return [plausible(code, vref_by_code[code]) for code in range(LOWEST, HIGHEST + 1)]


def trim_figures(vref_by_code):
    """Steps and ranges of a 64-code sweep, in percent of VREF at code 00H."""
    values = _checked(vref_by_code)
    centre = vref_by_code[0]
    steps = [100.0 * (after - before) / centre for before, after in zip(values, values[1:])]
    return {
        "vref_code0": centre,
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "range_up_pct": 100.0 * (vref_by_code[HIGHEST] - centre) / centre,
        "range_down_pct": 100.0 * (centre - vref_by_code[LOWEST]) / centre,
    }
