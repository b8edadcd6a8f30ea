import os

from nitstay.bench import BenchError, main, run_deck, setting, workdir
from nitstay.search import search
from nitstay.trim import word_to_code
from nitstay.waveform import crossings, peak_before, read_table, value_at
from nitstay.whole import copy_logic, deck

NOMINAL = 1.21
START = 10e-6
SETTLE_AFTER = 100e-6
SAVED = ["vdd", "vref", "rstb", "nvm_read", "bypass", "kick", "supply"]
BYPASS = "@m.xtop.xcore.xstart.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]"
KICK = "@m.xtop.xpor.xmkick.msky130_fd_pr__nfet_g5v0d10v5[id]"


def stored_code():
    """Code given as a stored word such as 1fh in place of the trim search.

    The word keeps its h, because a bare 20 reaches the testbench as the number 20.0.
    """
    text = setting("STORED").lower()
    try:
        if not text.endswith("h") or len(text) != 3:
            raise ValueError
        return word_to_code(int(text[:-1], 16))
    except ValueError:
        raise BenchError(f"stored word {text!r} is not a word from 00h to 3fh") from None


def figures():
    directory = workdir()
    vdd = setting("VDD", float)
    tramp = setting("TRAMP", float)
    vddl = setting("VDDL", float)

    code = stored_code() if os.environ.get("SIGNOFF_STORED") else search(directory)[0]

    copy_logic(directory)

    # the 1.8 V instant comes from the stimulus, because with source resistance
    # a 1.8 V supply may settle just below a measured crossing
    reach_18 = START + tramp * 1.8 / vdd
    tstop = max(START + tramp, reach_18 + SETTLE_AFTER) + 40e-6
    # the logic supply comes up first
    text = deck(f"whole circuit power-up with the trim loader, code {code}", code,
                [(0, 0), (START, 0), (START + tramp, vdd)], [(0, 0), (2e-6, vddl)], vddl, tstop,
                ["v(vdd)", "v(vref)", "v(rstb)", "v(nvm_read)", "i(Vdd)", BYPASS, KICK],
                ["v(vdd)", "v(vref)", "v(rstb)", "v(nvm_read)", "bypass", "kick", "supply"],
                [("bypass", BYPASS), ("kick", KICK), ("supply", "-i(Vdd)")])
    run_deck(directory, "powerup", text)
    wave = read_table(directory / "wave.txt", SAVED)
    times = wave["time"]

    def average(name, span=5e-6):
        picked = [value for time, value in zip(times, wave[name]) if time >= tstop - span]
        if not picked:
            raise BenchError(f"no samples of {name} near the end")
        return sum(picked) / len(picked)

    final = average("vref")
    releases = crossings(times, wave["rstb"], vddl / 2, rising=True)
    if not releases:
        raise BenchError("RSTB never rises")
    reads = [instant for instant in crossings(times, wave["nvm_read"], vddl / 2, rising=True) if instant > releases[0]]
    if not reads:
        raise BenchError("the loader never reads the memory")

    # untrimmed settled value: just before the stored code is latched
    untrimmed = value_at(times, wave["vref"], reads[0])
    at_release = value_at(times, wave["vref"], releases[0])
    settled = value_at(times, wave["vref"], reach_18 + SETTLE_AFTER)
    return {
        "code": code,
        "release_us": 1e6 * releases[0],
        "release_v": value_at(times, wave["vdd"], releases[0]),
        "vref_v": final,
        "error_pct": 100 * abs(final - NOMINAL) / NOMINAL,
        "settle_pct": 100 * abs(settled - final) / final,
        "formed_pct": 100 * abs(at_release - untrimmed) / untrimmed,
        "vref_peak_v": peak_before(times, wave["vref"], releases[0]),
        "bypass_na": 1e9 * abs(average("bypass")),
        "kick_na": 1e9 * abs(average("kick")),
        "idd_ua": 1e6 * average("supply"),
    }


if __name__ == "__main__":
    main(figures)
