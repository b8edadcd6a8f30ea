import math
import re
import subprocess
import sys
from dataclasses import dataclass

from nitstay.bench import BenchError, ROOT, main, preamble, run_deck, setting, tool, workdir
from nitstay.netlist import logical_lines
from nitstay.trim import code_to_word
from nitstay.waveform import crossings, read_table, value_at

MODEL_SOURCES = (ROOT / "rtl" / "nitstay_model.sv", ROOT / "benches" / "model" / "points.sv")
POR = ROOT / "cells" / "por.spice"

ZERO_CELSIUS = 273.15
REFERENCE = 27.0
BOLTZMANN_EV = 8.617333262e-5
LN8 = math.log(8.0)
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.8, 3.3, 5.5)

# ladder as drawn: the branch of weight w is 16 / w units, and code 00H has the weight-32 branch alone
UNITS_PER_WEIGHT = 16
WEIGHTS = (1, 2, 4, 8, 16, 32)
CODE_00H = 0
CODE_20H = -32

# pnp block: Q1's unit and Q2's eight units at three PTAT currents, which span the core's current at every corner
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BLOCK_CURRENT = 3e-6
SCALES = (0.8, 1.0, 1.25)
Q2_UNITS = 8
BLOCK_LINE = re.compile(r"^block_at (\S+) (\S+) = (\S+) (\S+)$", re.MULTILINE)

# core transients: power-up to the first supply, release at 15 us, then a code or a supply each step
RAMP_END = 10e-6
RELEASE_AT = 15e-6
# the core forms 28 us into the run at 1.8 V, ss_cold, and at 24 us the fit once read VREF 94 mV short
FIRST_END = 45e-6
# a step to code 20h at 5.5 V, tt, still rang by 0.7 mV after 6 us with the compensation to vdd
CODE_TIME = 10e-6
SUPPLY_RAMP = 2e-6
SUPPLY_TIME = 10e-6
EDGE = 20e-9
SAMPLE_BEFORE = 0.1e-6
SETTLE_SPAN = 0.5e-6
SETTLED_WITHIN = 0.5e-3
CORE_VDD_MIN = 1.55
SAVED = ["vdd", "vref", "ina", "inb", "emit", "reg"]

# a run whose VREF is implausible or still moving is taken again with shorter steps, because
# the resistor model can land a step on a false solution
MAXIMUM_STEPS = (0.25e-6, 0.1e-6)

# reset divider: the release shorts the top of the VDD string, and the VREF string has nine taps
SUPPLY_TOP = "vdd"
FALLING_TOP = "div_top"
SENSE = "sense"
REFERENCE_TOP = "vref"
# the collapse test, the restart kick and the logic-supply detector also hang from VDD, VREF and VPB
OTHER_STRINGS = ("collapse_", "kick", "vddl_")
TAPS = ("tap_m4", "tap_m3", "tap_m2", "tap_m1", "tap_0", "tap_1", "tap_2", "tap_3", "tap_4")


@dataclass(frozen=True)
class Step:
    vdd: float
    code: int
    role: str


@dataclass(frozen=True)
class Sample:
    vdd: float
    temp: float
    code: int
    role: str
    vref: float
    ina: float
    inb: float
    emit: float


def thermal_voltage(celsius):
    return BOLTZMANN_EV * (celsius + ZERO_CELSIUS)


def kelvin_ratio(celsius):
    return (celsius + ZERO_CELSIUS) / (REFERENCE + ZERO_CELSIUS)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def least_squares(rows, values):
    width = len(rows[0])
    if len(rows) < width:
        raise ValueError(f"{len(rows)} points for {width} coefficients")
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(width)]
    return solve(normal, right)


def line_fit(points):
    """Intercept and slope of a least-squares line through (x, y) points."""
    if len({x for x, _ in points}) < 2:
        raise ValueError("a line needs two distinct abscissae")
    return tuple(least_squares([[1.0, x] for x, _ in points], [y for _, y in points]))


def quadratic_fit(points):
    """Coefficients a, b, c of a + b x + c x^2 through three or more (x, y) points."""
    return least_squares([[1.0, x, x * x] for x, _ in points], [y for _, y in points])


def veb_model(vg0, veb_27, eta, celsius):
    """VEB at a PTAT current: vg0 (1 - x) + veb_27 x - (eta - 1) VT ln x, with x = T / 300.15 K."""
    ratio = kelvin_ratio(celsius)
    return vg0 * (1 - ratio) + veb_27 * ratio - (eta - 1) * thermal_voltage(celsius) * math.log(ratio)


def fit_veb(veb_by_temp):
    """vg0, veb_27 and eta from VEB at three or more temperatures."""
    if len(veb_by_temp) < 3:
        raise ValueError(f"VEB at {len(veb_by_temp)} temperatures; the fit needs three")
    for celsius, veb in veb_by_temp.items():
        if not 0.2 < veb < 1.2:
            raise ValueError(f"VEB {veb!r} at {celsius} C is not a junction voltage")
    rows = []
    for celsius in veb_by_temp:
        ratio = kelvin_ratio(celsius)
        rows.append([1 - ratio, ratio, -thermal_voltage(celsius) * math.log(ratio)])
    vg0, veb_27, curvature = least_squares(rows, list(veb_by_temp.values()))
    return {"vg0": vg0, "veb_27": veb_27, "eta": curvature + 1}


def block_deck(temperatures, current):
    """Q1's unit and Q2's eight units, each pair at equal PTAT currents of three sizes, at each temperature.

    Only PNPs and current sources, so an operating point is safe here.
    """
    devices = []
    for index, scale in enumerate(SCALES):
        devices.append(f"XQ1s{index} 0 0 one{index} {PNP}")
        devices += [f"XQ2s{index}u{unit} 0 0 eight{index} {PNP}" for unit in range(Q2_UNITS)]
        devices += [f"Ione{index} 0 one{index} {scale * current:.6e}",
                    f"Ieight{index} 0 eight{index} {scale * current:.6e}"]
    runs = []
    for celsius in temperatures:
        for index, scale in enumerate(SCALES):
            runs += [f"alter Ione{index} dc = {scale * current * kelvin_ratio(celsius):.6e}",
                     f"alter Ieight{index} dc = {scale * current * kelvin_ratio(celsius):.6e}"]
        runs += [f"option temp = {celsius}", "op"]
        for index, scale in enumerate(SCALES):
            runs += [f"let one = v(one{index})", f"let eight = v(eight{index})",
                     f'echo "block_at {celsius} {scale} = $&one $&eight"']
    newline = "\n"
    return f"""pnp pair at ptat currents
.include {setting('HEADER')}
{newline.join(devices)}

.control
{newline.join(runs)}
.endc
.end
"""


def block_results(output, temperatures):
    """VEB of Q1 and of Q2 by temperature and current scale."""
    found = {}
    for celsius, scale, one, eight in BLOCK_LINE.findall(output):
        try:
            found.setdefault(float(celsius), {})[float(scale)] = (float(one), float(eight))
        except ValueError:
            raise ValueError(f"unreadable VEB at {celsius} C: {one} {eight}") from None
    for celsius in temperatures:
        if sorted(found.get(float(celsius), {})) != sorted(SCALES):
            raise ValueError(f"no VEB at every current at {celsius} C")
    for celsius, by_scale in found.items():
        for one, eight in by_scale.values():
            if not 0.2 < eight < one < 1.2:
                raise ValueError(f"VEB {one}, {eight} at {celsius} C is not a 1:8 pair")
    return found


def pair_at_core(block, celsius, ina):
    """VEB of Q1 and the pair's n at the core's own PTAT current, from the block.

    The core's current is k times the block's middle one at every temperature, since both are
    PTAT; k follows from Q1's VEB against current at the fit temperature and the core's INA.
    """
    def logarithmic(by_scale, temp):
        vt = thermal_voltage(temp)
        return line_fit([(vt * math.log(scale), one) for scale, (one, _) in by_scale.items()])

    level, emission = logarithmic(block[float(celsius)], celsius)
    factor = math.exp((ina - level) / (emission * thermal_voltage(celsius)))
    if not min(SCALES) / 1.5 < factor < max(SCALES) * 1.5:
        raise ValueError(f"the core runs at {factor:.3g} times the block current, far outside the block's range")

    veb, ptat_n, slopes = {}, {}, {}
    for temp, by_scale in block.items():
        vt = thermal_voltage(temp)
        level_at, emission_at = logarithmic(by_scale, temp)
        veb[temp] = level_at + emission_at * vt * math.log(factor)
        intercept, slope = line_fit([(scale, (one - eight) / (vt * LN8)) for scale, (one, eight) in by_scale.items()])
        ptat_n[temp] = intercept + slope * factor
        slopes[temp] = slope * factor
    return {"factor": factor, "emission": emission, "veb": veb, "ptat_n": ptat_n, "ptat_n_current": slopes}


def timeline(steps):
    """Start and end of each step: the first holds through power-up and release, a code and a new supply 10 us each."""
    spans = [(0.0, FIRST_END)]
    for previous, step in zip(steps, steps[1:]):
        start = spans[-1][1]
        spans.append((start, start + (SUPPLY_TIME if step.vdd != previous.vdd else CODE_TIME)))
    return spans


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def core_deck(steps, celsius, vddl, maximum_step):
    """Core and trim wired as in the trim testbench, with a supply and code schedule."""
    if steps[0].code != CODE_00H:
        raise ValueError("the schedule must start at code 00H, which the trim block holds until release")
    spans = timeline(steps)

    supply = [(0.0, 0.0), (RAMP_END, steps[0].vdd)]
    for (start, _), previous, step in zip(spans[1:], steps, steps[1:]):
        if step.vdd != previous.vdd:
            supply += [(start, previous.vdd), (start + SUPPLY_RAMP, step.vdd)]
    release = [(0.0, 0.0), (RELEASE_AT, 0.0), (RELEASE_AT + EDGE, steps[0].vdd)]
    release += [point for point in supply if point[0] > RELEASE_AT]

    sources = []
    for bit in range(6):
        level = code_to_word(steps[0].code) >> bit & 1
        points = [(0.0, level * vddl)]
        for (start, _), step in zip(spans[1:], steps[1:]):
            new = code_to_word(step.code) >> bit & 1
            if new != level:
                points += [(start, level * vddl), (start + EDGE, new * vddl)]
                level = new
        sources += [f"Vb{bit} b{bit} 0 {pwl(points)}", f"Rt{bit} b{bit} t{bit} 1k"]
    saved = " ".join(f"v({name})" for name in SAVED)
    newline = "\n"
    return f"""model fit and comparison, core and trim at {celsius:g} C
{preamble()}
* gear and a tight tolerance, as in the trim search
.options method=gear reltol=1e-4 vntol=1e-7 bypass=1
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 {pwl(supply)}
Vddl vddl 0 {vddl}
Vrelease release 0 {pwl(release)}

* codes through 1 kohm with 20 ns edges
{newline.join(sources)}

.control
option temp = {celsius:g}
save {saved}
tran {maximum_step:.3g} {spans[-1][1]:.6g} uic
wrdata core_wave.txt {saved}
.endc
.end
"""


def samples_of(table, steps, celsius):
    """Core voltages at the end of each step; a false solution or an unsettled VREF fails."""
    times = table["time"]
    found = []
    for step, (_, end) in zip(steps, timeline(steps)):
        instant = end - SAMPLE_BEFORE
        values = {name: value_at(times, table[name], instant) for name in ("vref", "ina", "inb", "emit")}
        earlier = value_at(times, table["vref"], instant - SETTLE_SPAN)
        where = f"{step.vdd:g} V, {celsius:g} C, code {step.code}"
        if not 0.9 < values["vref"] < 1.6 or not 0.2 < values["ina"] < 1.0:
            raise ValueError(f"VREF {values['vref']:.4g} V, INA {values['ina']:.4g} V at {where}")
        if not 0.02 < values["inb"] - values["emit"] < 0.12:
            raise ValueError(f"INB - EMIT {values['inb'] - values['emit']:.4g} V at {where}")
        if abs(values["vref"] - earlier) > SETTLED_WITHIN:
            raise ValueError(f"VREF still moves by {1e3 * abs(values['vref'] - earlier):.2f} mV at {where}")
        found.append(Sample(step.vdd, celsius, step.code, step.role, **values))
    return found


def forming_time(table):
    """From VDD reaching the core's lowest supply to the first rise of REG after it, in us."""
    times = table["time"]
    reached = crossings(times, table["vdd"], CORE_VDD_MIN, True)
    if not reached:
        raise ValueError(f"VDD never reaches {CORE_VDD_MIN} V")
    margin = [reg - vdd / 2 for reg, vdd in zip(table["reg"], table["vdd"])]
    if value_at(times, margin, reached[0]) > 0:
        return 0.0
    formed = [instant for instant in crossings(times, margin, 0.0, True) if instant >= reached[0]]
    if not formed:
        raise ValueError("REG never rises once VDD reaches the core's lowest supply")
    return 1e6 * (formed[0] - reached[0])


def run_core(directory, name, steps, celsius, vddl):
    """Samples of one schedule, run again with shorter steps if the first run fails its checks."""
    problem = None
    for maximum_step in MAXIMUM_STEPS:
        run_deck(directory, name, core_deck(steps, celsius, vddl, maximum_step))
        try:
            table = read_table(directory / "core_wave.txt", SAVED)
            return samples_of(table, steps, celsius), forming_time(table)
        except ValueError as error:
            problem = error
            print(f"{name}, {1e6 * maximum_step:g} us steps: {problem}", file=sys.stderr)
    raise BenchError(f"{name}: {problem}")


def other_supplies(vdd):
    """The supply farthest from the fit point, for the line term, and the rest."""
    line = max(SUPPLIES, key=lambda supply: abs(supply - vdd))
    rest = [supply for supply in SUPPLIES if supply != line and abs(supply - vdd) > 0.01]
    return line, rest


def by_supply(groups):
    """Steps grouped by supply in rising order, because a fast fall of VDD collapses the core for some 10 us."""
    return [step for supply in sorted(groups) for step in groups[supply]]


def fit_schedule(vdd):
    """Codes 00H and 20H at the fit point and 00H at a second supply for the line term; the rest compared.

    Every branch alone, both ends of the range and the other supplies are compared.
    """
    line, rest = other_supplies(vdd)
    groups = {vdd: [Step(vdd, CODE_00H, "fit")]
              + [Step(vdd, weight - 32, "compare") for weight in reversed(WEIGHTS[:-1])]
              + [Step(vdd, CODE_20H, "fit"), Step(vdd, -1, "compare"), Step(vdd, 31, "compare")],
              line: [Step(line, CODE_00H, "line"), Step(line, 31, "compare"), Step(line, CODE_20H, "compare")]}
    groups.update({supply: [Step(supply, code, "compare") for code in (CODE_00H, 31, CODE_20H)] for supply in rest})
    return by_supply(groups)


def compare_schedule(vdd):
    line, _ = other_supplies(vdd)
    return by_supply({supply: [Step(supply, code, "compare") for code in (CODE_00H, 31, CODE_20H)]
                      for supply in (vdd, line)})


def only(samples, role, code, vdd=None):
    picked = [sample for sample in samples if sample.role == role and sample.code == code
              and (vdd is None or abs(sample.vdd - vdd) < 1e-9)]
    if len(picked) != 1:
        raise ValueError(f"{len(picked)} samples of role {role} at code {code}")
    return picked[0]


def gain_of(sample):
    """RA / R1 as the core shows it: the drop across RA over that across R1."""
    return (sample.vref - sample.ina) / (sample.inb - sample.emit)


def fit_core(samples, celsius, block):
    """Model parameters of the core from its fit samples and the pnp block at the same corner.

    RA / R1 comes from code 20H (no branch on) and the unit from code 00H (weight 32 alone).
    VEB and the pair's n over temperature come from the block at the core's current, n shifted
    by what the core adds at the fit point. RA is the drop across it over that current.
    """
    code0 = only(samples, "fit", CODE_00H)
    open_ladder = only(samples, "fit", CODE_20H)
    line = only(samples, "line", CODE_00H)
    vt = thermal_voltage(celsius)

    gain_code0 = gain_of(code0)
    gain_open = gain_of(open_ladder)
    if not gain_code0 > gain_open > 0:
        raise ValueError(f"RA / R1 is {gain_open:.4g} with the ladder open and {gain_code0:.4g} at code 00H")

    pair = pair_at_core(block, celsius, code0.ina)
    offset = (code0.inb - code0.emit) / (vt * LN8) - pair["ptat_n"][float(celsius)]
    ptat_n = quadratic_fit([(temp - REFERENCE, value + offset) for temp, value in pair["ptat_n"].items()])
    ra = (code0.vref - code0.ina) / (pair["factor"] * BLOCK_CURRENT * kelvin_ratio(celsius))

    return {
        **fit_veb(pair["veb"]),
        "emission": pair["emission"],
        "ptat_n": ptat_n[0],
        "ptat_n_tc1": ptat_n[1],
        "ptat_n_tc2": ptat_n[2],
        "ptat_n_current": pair["ptat_n_current"][float(celsius)],
        "ra_ohm": ra,
        "r1_ohm": ra / gain_open,
        "unit_ohm": ra * WEIGHTS[-1] / UNITS_PER_WEIGHT / (gain_code0 - gain_open),
        "line_gain": (line.vref - code0.vref) / (line.vdd - code0.vdd),
        "supply_reference": code0.vdd,
    }


def branch_weights(samples):
    """Weight of each branch alone at the fit point, in 32nds of the weight-32 branch."""
    code0 = only(samples, "fit", CODE_00H)
    open_ladder = only(samples, "fit", CODE_20H)
    full = gain_of(code0) - gain_of(open_ladder)
    weights = {}
    for weight in WEIGHTS[:-1]:
        alone = only(samples, "compare", weight - 32, code0.vdd)
        weights[f"weight_{weight}"] = WEIGHTS[-1] * (gain_of(alone) - gain_of(open_ladder)) / full
    return weights


def poly_resistance(width, length):
    """res_xhigh_po body and heads by the kit's equations at its typical sheet."""
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    return 2000.0 * (length - 0.0592) / effective + 2 * 188.2 / (effective + 1.41)


def resistors(text, cell):
    """res_xhigh_po instances of one subcircuit as (name, node, node, resistance)."""
    found = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not inside or not keyword.startswith("x") or nodes[-1:] != ["sky130_fd_pr__res_xhigh_po"]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            resistance = poly_resistance(float(values["w"]), float(values["l"])) / float(values.get("m", 1))
        except (KeyError, ValueError):
            raise ValueError(f"{words[0]}: no readable w and l") from None
        if len(nodes) != 4:
            raise ValueError(f"{words[0]}: a resistor takes three nodes")
        found.append((keyword, nodes[0], nodes[1], resistance))
    if not found:
        raise ValueError(f"no res_xhigh_po in subcircuit {cell}")
    return found


def string_shares(parts, top, bottom="vss"):
    """Share of the voltage at top that each node of a resistor string carries."""
    path = []
    node = top
    unused = list(parts)
    while node != bottom:
        touching = [part for part in unused if node in part[1:3]]
        if len(touching) != 1:
            raise ValueError(f"node {node} has {len(touching)} resistors onward, not one")
        part = touching[0]
        unused.remove(part)
        node = part[2] if part[1] == node else part[1]
        path.append((node, part[3]))
    total = sum(resistance for _, resistance in path)
    shares = {top: 1.0}
    below = total
    for node, resistance in path:
        below -= resistance
        shares[node] = below / total
    return shares


def reset_parameters(text):
    """Divider shares of the reset comparator: VDD sense before and after release, and the VREF taps."""
    parts = [part for part in resistors(text, "por") if not any(node.startswith(OTHER_STRINGS) for node in part[1:3])]
    rising = string_shares(parts, SUPPLY_TOP)
    falling = string_shares([part for part in parts if SUPPLY_TOP not in part[1:3]], FALLING_TOP)
    reference = string_shares(parts, REFERENCE_TOP)
    missing = [tap for tap in TAPS if tap not in reference]
    if SENSE not in rising or SENSE not in falling or missing:
        raise ValueError(f"the reset strings lack {SENSE} or the taps {missing}")
    return {"sense_rising": rising[SENSE], "sense_falling": falling[SENSE], **{tap: reference[tap] for tap in TAPS}}


def parameter_module(parameters):
    lines = [f"  defparam model_points.model.{name} = {value!r};" for name, value in parameters.items()]
    return "`timescale 1ns / 1ps\n\nmodule model_parameters;\n" + "\n".join(lines) + "\nendmodule\n"


def read_results(text, points):
    """VREF of each point from the testbench's result lines, which must answer the points in order."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != len(points):
        raise ValueError(f"{len(lines)} results for {len(points)} points")
    values = []
    for fields, (vdd, celsius, code) in zip(lines, points):
        if len(fields) != 4:
            raise ValueError(f"result line with {len(fields)} fields")
        try:
            supply, temp, word, vref = float(fields[0]), float(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"unreadable result line {' '.join(fields)!r}") from None
        if abs(supply - vdd) > 1e-6 or abs(temp - celsius) > 1e-3 or word != code_to_word(code):
            raise ValueError(f"result {' '.join(fields)} does not answer {vdd} V, {celsius} C, code {code}")
        if not math.isfinite(vref):
            raise ValueError(f"VREF {vref} at {vdd} V, {celsius} C, code {code}")
        values.append(vref)
    return values


def run_model(directory, parameters, points):
    """VREF of the model under Icarus at each (vdd, temp, code) point, and its start-up delay."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "points.txt").write_text("".join(f"{vdd:.6f} {temp:.3f} {code_to_word(code)}\n"
                                                  for vdd, temp, code in points))
    (directory / "model_parameters.sv").write_text(parameter_module(parameters))
    image = directory / "model.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "model_points", "-s", "model_parameters", "-o", str(image)]
    command += [str(source) for source in MODEL_SOURCES] + [str(directory / "model_parameters.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed ({built.returncode}): {built.stdout}{built.stderr}")

    results = directory / "results.txt"
    results.unlink(missing_ok=True)
    ran = subprocess.run([tool("vvp"), "-n", str(image), "+points=points.txt", "+results=results.txt"],
                         cwd=directory, capture_output=True, text=True)
    (directory / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "model_points:" in ran.stdout or not results.is_file():
        raise BenchError(f"the model run failed ({ran.returncode}): {ran.stdout.strip()[-400:]}")
    found = re.findall(r"^startup_us = (\S+)$", ran.stdout, re.MULTILINE)
    try:
        return read_results(results.read_text(), points), float(found[-1])
    except (ValueError, IndexError) as problem:
        raise BenchError(f"the model run left no readable results or start-up delay: {problem}") from None


def worst_difference(samples, model_values):
    """Largest absolute model minus transistor VREF, and the sample where it lies."""
    if not samples or len(samples) != len(model_values):
        raise ValueError("no compared points, or not one model value for each")
    sample, value = max(zip(samples, model_values), key=lambda pair: abs(pair[1] - pair[0].vref))
    return abs(value - sample.vref), sample


def figures():
    directory = workdir()
    vdd = setting("VDD", float)
    celsius = setting("TEMP", float)
    vddl = setting("VDDL", float)

    # pnp block over temperature
    temperatures = sorted(set(TEMPERATURES) | {celsius})
    output = run_deck(directory, "block", block_deck(temperatures, BLOCK_CURRENT))
    try:
        block = block_results(output, temperatures)
    except ValueError as problem:
        raise BenchError(f"block: {problem}") from None

    # fit point, then the other temperatures
    samples, form_us = run_core(directory, "fit", fit_schedule(vdd), celsius, vddl)
    for index, temp in enumerate(temp for temp in TEMPERATURES if temp != celsius):
        found, _ = run_core(directory, f"compare{index + 1}", compare_schedule(vdd), temp, vddl)
        samples += found

    try:
        parameters = fit_core(samples, celsius, block)
        weights = branch_weights(samples)
        parameters.update(reset_parameters(POR.read_text()))
    except ValueError as problem:
        raise BenchError(f"fit: {problem}") from None
    parameters["form_us"] = form_us

    values, startup_us = run_model(directory / "model", parameters, [(s.vdd, s.temp, s.code) for s in samples])
    compared = [(sample, value) for sample, value in zip(samples, values) if sample.role == "compare"]
    fitted = [(sample, value) for sample, value in zip(samples, values) if sample.role != "compare"]
    error, worst = worst_difference(*map(list, zip(*compared)))
    residual, _ = worst_difference(*map(list, zip(*fitted)))

    with open(directory / "comparison.txt", "w") as table:
        table.write("vdd temp code role transistors_v model_v difference_mv\n")
        for sample, value in zip(samples, values):
            table.write(f"{sample.vdd:g} {sample.temp:g} {sample.code} {sample.role} {sample.vref:.6f} "
                        f"{value:.6f} {1e3 * (value - sample.vref):+.3f}\n")

    return {"vref_err_mv": 1e3 * error, "worst_vdd": worst.vdd, "worst_temp": worst.temp, "worst_code": worst.code,
            "compared_points": len(compared), "fit_residual_mv": 1e3 * residual, **parameters, "resistor_tc": 0.0,
            **weights, "model_startup_us": startup_us}


if __name__ == "__main__":
    main(figures)
