import shutil

from nitstay.bench import BenchError, ROOT, preamble
from nitstay.trim import code_to_word

LOGIC_IMAGE = ROOT / "build" / "logic" / "loader_cosim.vvp"
# below this logic supply the bridges scale no further
LOGIC_FLOOR = 0.5
# loader output, analog net and resistor between them
OUTPUTS = [("read", "nvm_read", "Rread")] + [(f"trim{bit}", f"t{bit}", f"Rt{bit}") for bit in range(5, -1, -1)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def copy_logic(directory):
    if not LOGIC_IMAGE.is_file():
        raise BenchError(f"{LOGIC_IMAGE} is missing; run make first")
    shutil.copyfile(LOGIC_IMAGE, directory / "loader.vvp")


def logic_supply(vddl, follow):
    """Lines between the logic and the analog nets, with the logic on a fixed or a moving supply.

    With follow, RSTB enters the input bridge scaled by the nominal over the present VDDL and
    the loader's outputs leave scaled by the present over the nominal VDDL, so that the fixed
    bridge thresholds stand for half the present logic supply.
    """
    lines = []
    if follow:
        lines.append(f"Brstb_logic rstb_logic 0 v = v(rstb) * {vddl} / max(v(vddl), {LOGIC_FLOOR})")
        lines += [f"B{name}_supplied {name}_s 0 v = v({name}_o) * max(v(vddl), 0) / {vddl}" for name, _, _ in OUTPUTS]
    ending = "s" if follow else "o"
    lines += [f"{resistor} {name}_{ending} {net} 1k" for name, net, resistor in OUTPUTS]
    return "rstb_logic" if follow else "rstb", "\n".join(lines)


def deck(title, code, vdd_points, vddl_points, vddl, tstop, probes, columns, lets=(), wave="wave.txt",
         maximum_step=0.2e-6, follow_vddl=False):
    """Whole circuit with the loader and memory model under Icarus in d_cosim.

    probes are the vectors saved, lets the vectors made from them, and columns
    those written to the wave file, in order. With follow_vddl the logic sees
    RSTB against its own supply and drives its outputs from it.
    """
    word = code_to_word(code)
    bits = "\n".join(f"Vcode{bit} code{bit} 0 {vddl if word >> bit & 1 else 0}" for bit in range(6))
    derived = "\n".join(f"let {name} = {expression}" for name, expression in lets)
    reset, outputs = logic_supply(vddl, follow_vddl)
    return f"""{title}
{preamble()}
* gear and a tight tolerance, because the release latch can flip on a large trapezoidal step;
* device bypass takes a sixth off the brown-out runs and moved no figure by more than 0.02 mV at ss_cold
.options method=gear reltol=1e-4 bypass=1
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd_source 0 {pwl(vdd_points)}
Rsupply vdd_source vdd 10
Vddl vddl 0 {pwl(vddl_points)}

* stored code
{bits}

* 1 mhz clock with edges of about 25 ns through 1 kohm; a pulse source restarts the timestep
* at each of its corners, which took two thirds of the run time, and this source has none
Bclock clock_source 0 v = {vddl / 2} - {vddl / 2} * tanh(20 * sin(6.283185307e6 * time))
Rclock clock_source clock 1k
Crstb_load rstb 0 10f

* loader and memory model under icarus; the thresholds are equal because a level
* between them reads as x, and verilog counts 0 to x as a rising clock edge
.model to_logic adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n
.model loader_logic d_cosim simulation="ivlng" sim_args=["loader.vvp"]
Ain [clock {reset} code5 code4 code3 code2 code1 code0]
+ [clock_d rstb_d code5_d code4_d code3_d code2_d code1_d code0_d] to_logic
Aloader [code5_d code4_d code3_d code2_d code1_d code0_d rstb_d clock_d]
+ [read_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] loader_logic
Aout [read_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [read_o trim5_o trim4_o trim3_o trim2_o trim1_o trim0_o] to_analog
{outputs}
Cread nvm_read 0 20f

.control
save {" ".join(probes)}
tran 10n {tstop:.6g} 0 {maximum_step:.6g} uic
{derived}
wrdata {wave} {" ".join(columns)}
.endc
.end
"""
