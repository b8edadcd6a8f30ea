import shutil

from nitstay.bench import BenchError, ROOT, main, preamble, run_deck, setting, workdir
from nitstay.search import search
from nitstay.trim import code_to_word
from nitstay.waveform import crossings, read_table, value_at

NOMINAL = 1.21
START = 10e-6
SETTLE_AFTER = 100e-6
LOGIC_IMAGE = ROOT / "build" / "logic" / "loader_cosim.vvp"
SAVED = ["vdd", "vref", "rstb", "nvm_read", "bypass", "supply"]


def deck(code, vdd, tramp, vddl, tstop):
    word = code_to_word(code)
    bits = "\n".join(f"Vcode{bit} code{bit} 0 {vddl if word >> bit & 1 else 0}" for bit in range(6))
    return f"""whole circuit power-up with the trim loader, code {code}
{preamble()}
* gear and a tight tolerance, because the release latch can flip on a large trapezoidal step
.options method=gear reltol=1e-4
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd_source 0 pwl(0 0 {START} 0 {START + tramp} {vdd})
Rsupply vdd_source vdd 10
* the logic supply comes up first
Vddl vddl 0 pwl(0 0 2u {vddl})

* stored code
{bits}

* 1 mhz clock through 1 kohm, a sine between the logic levels that the input bridge squares;
* unlike a pulse it sets no breakpoints, so the solver keeps its 0.2 us maximum step once the
* code is loaded, which still samples every half period twice
Vclock clock_source 0 sin({vddl / 2} {vddl / 2} 1meg 0 0 -90)
Rclock clock_source clock 1k
Crstb_load rstb 0 10f

* loader and memory model under icarus; the thresholds are equal because a level
* between them reads as x, and verilog counts 0 to x as a rising clock edge
.model to_logic adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n
.model loader_logic d_cosim simulation="ivlng" sim_args=["loader.vvp"]
Ain [clock rstb code5 code4 code3 code2 code1 code0]
+ [clock_d rstb_d code5_d code4_d code3_d code2_d code1_d code0_d] to_logic
Aloader [code5_d code4_d code3_d code2_d code1_d code0_d rstb_d clock_d]
+ [read_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] loader_logic
Aout [read_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [read_o trim5_o trim4_o trim3_o trim2_o trim1_o trim0_o] to_analog
Rread read_o nvm_read 1k
Rt5 trim5_o t5 1k
Rt4 trim4_o t4 1k
Rt3 trim3_o t3 1k
Rt2 trim2_o t2 1k
Rt1 trim1_o t1 1k
Rt0 trim0_o t0 1k
Cread nvm_read 0 20f

.control
save v(vdd) v(vref) v(rstb) v(nvm_read) i(Vdd) @m.xtop.xcore.xstart.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n {tstop} 0 0.2u uic
let bypass = @m.xtop.xcore.xstart.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply = -i(Vdd)
wrdata powerup_wave.txt v(vdd) v(vref) v(rstb) v(nvm_read) bypass supply
.endc
.end
"""


def figures():
    directory = workdir()
    vdd = setting("VDD", float)
    tramp = setting("TRAMP", float)
    vddl = setting("VDDL", float)

    code, _ = search(directory)

    if not LOGIC_IMAGE.is_file():
        raise BenchError(f"{LOGIC_IMAGE} is missing; run make first")
    shutil.copyfile(LOGIC_IMAGE, directory / "loader.vvp")

    # the 1.8 V instant comes from the stimulus, because with source resistance
    # a 1.8 V supply may settle just below a measured crossing
    reach_18 = START + tramp * 1.8 / vdd
    tstop = max(START + tramp, reach_18 + SETTLE_AFTER) + 40e-6
    run_deck(directory, "powerup", deck(code, vdd, tramp, vddl, tstop))
    wave = read_table(directory / "powerup_wave.txt", SAVED)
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
        "bypass_na": 1e9 * abs(average("bypass")),
        "idd_ua": 1e6 * average("supply"),
    }


if __name__ == "__main__":
    main(figures)
