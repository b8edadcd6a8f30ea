from pathlib import Path

from nitstay.bench import main, setting
from nitstay.trim import trim_figures, word_to_code
from nitstay.waveform import crossings, read_table, value_at

BITS = [f"b{bit}" for bit in range(6)]
SAMPLE_BEFORE = 0.5e-6
SETTLE = 5e-6


def read_codes(path, gate="rstb"):
    return read_table(path, ["vref", gate] + BITS)


def codes_at(table, vddl, instants, gate="rstb", gate_level=None):
    """VREF at each instant, keyed by the code that the bits show then.

    The release (RSTB, or the trim block's RELEASE where a testbench drives
    it) must rise for the last time a code time before the first instant,
    because the trim block holds code 00H while it is low.
    """
    times = table["time"]
    level = vddl / 2
    name = gate.upper()
    threshold = level if gate_level is None else gate_level
    rises = crossings(times, table[gate], threshold, True)
    falls = crossings(times, table[gate], threshold, False)
    if not rises or falls and falls[-1] > rises[-1]:
        raise ValueError(f"{name} is low at the end of the run")
    if rises[-1] > instants[0] - SETTLE:
        raise ValueError(f"{name} rises less than a code time before the first code is sampled")

    vref_by_code = {}
    for instant in instants:
        word = sum(1 << bit for bit, name in enumerate(BITS) if value_at(times, table[name], instant) > level)
        code = word_to_code(word)
        if code in vref_by_code:
            raise ValueError(f"code {code} appears twice in the run")
        vref_by_code[code] = value_at(times, table["vref"], instant)
    return vref_by_code


def code_sweep(path, vddl, vdd):
    """VREF at the end of each code of a counting sweep, keyed by code.

    Bit 0 toggles at every code, so its edges mark where each code ends; VREF
    is sampled 0.5 us before an edge and at the end of the run. The testbench
    drives the trim block's RELEASE, a VDD-domain signal.
    """
    table = read_codes(path, "release")
    times = table["time"]
    edges = sorted(crossings(times, table["b0"], vddl / 2, True) + crossings(times, table["b0"], vddl / 2, False))
    instants = [edge - SAMPLE_BEFORE for edge in edges] + [times[-1]]
    vref_by_code = codes_at(table, vddl, instants, "release", vdd / 2)
    if len(vref_by_code) != 64:
        raise ValueError(f"the sweep covers {len(vref_by_code)} codes, not 64")
    return vref_by_code


def figures():
    directory = Path(setting("DIR"))
    return trim_figures(code_sweep(directory / "trim_wave.txt", setting("VDDL", float), setting("VDD", float)))


if __name__ == "__main__":
    main(figures)
