from pathlib import Path

from nitstay.bench import main, setting
from nitstay.trim import trim_figures, word_to_code
from nitstay.waveform import crossings, read_table, value_at

BITS = [f"b{bit}" for bit in range(6)]
SAMPLE_BEFORE = 0.5e-6
SETTLE = 5e-6


def read_codes(path):
    return read_table(path, ["vref", "rstb"] + BITS)


def codes_at(table, vddl, instants):
    """VREF at each instant, keyed by the code that the bits show then.

    The reset must release for the last time a code time before the first
    instant, because the trim block holds code 00H while it is asserted.
    """
    times = table["time"]
    level = vddl / 2
    rises = crossings(times, table["rstb"], level, True)
    falls = crossings(times, table["rstb"], level, False)
    if not rises or falls and falls[-1] > rises[-1]:
        raise ValueError("RSTB is low at the end of the run")
    if rises[-1] > instants[0] - SETTLE:
        raise ValueError("RSTB rises less than a code time before the first code is sampled")

    vref_by_code = {}
    for instant in instants:
        word = sum(1 << bit for bit, name in enumerate(BITS) if value_at(times, table[name], instant) > level)
        code = word_to_code(word)
        if code in vref_by_code:
            raise ValueError(f"code {code} appears twice in the run")
        vref_by_code[code] = value_at(times, table["vref"], instant)
    return vref_by_code


def code_sweep(path, vddl):
    """VREF at the end of each code of a counting sweep, keyed by code.

    Bit 0 toggles at every code, so its edges mark where each code ends; VREF
    is sampled 0.5 us before an edge and at the end of the run.
    """
    table = read_codes(path)
    times = table["time"]
    edges = sorted(crossings(times, table["b0"], vddl / 2, True) + crossings(times, table["b0"], vddl / 2, False))
    vref_by_code = codes_at(table, vddl, [edge - SAMPLE_BEFORE for edge in edges] + [times[-1]])
    if len(vref_by_code) != 64:
        raise ValueError(f"the sweep covers {len(vref_by_code)} codes, not 64")
    return vref_by_code


def figures():
    return trim_figures(code_sweep(Path(setting("DIR")) / "trim_wave.txt", setting("VDDL", float)))


if __name__ == "__main__":
    main(figures)
