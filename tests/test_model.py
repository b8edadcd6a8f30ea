import math
from dataclasses import replace

import pytest

from nitstay import model
from nitstay.model import (BLOCK_CURRENT, CODE_00H, CODE_20H, LN8, REFERENCE, SCALES, ZERO_CELSIUS, Sample, Step,
                           block_results, branch_weights, compare_schedule, core_deck, fit_core, fit_schedule, fit_veb,
                           forming_time, line_fit, pair_at_core, poly_resistance, quadratic_fit, read_results,
                           reset_parameters, resistors, samples_of, solve, string_shares, thermal_voltage, timeline,
                           veb_model, worst_difference)
from nitstay.model_sweep import code_errors, trimmed

VEB = {"vg0": 1.12, "veb_27": 0.705, "eta": 4.5}
EMISSION = 1.015
PAIR_N, PAIR_SLOPE, PAIR_TC = 1.010, 0.003, 2e-5


def test_solve_known_system():
    assert solve([[2, 1, 0], [1, 3, 1], [0, 1, 4]], [3, 5, 5]) == pytest.approx([1, 1, 1])


def test_solve_singular_fails():
    with pytest.raises(ValueError):
        solve([[1, 2, 3], [2, 4, 6], [1, 0, 1]], [1, 2, 3])


@pytest.mark.parametrize("temps", [(-40, 27, 125), (125, 27, -40), (-40, 0, 27, 85, 125)])
def test_veb_fit_recovers_its_parameters(temps):
    points = {temp: veb_model(VEB["vg0"], VEB["veb_27"], VEB["eta"], temp) for temp in temps}
    fitted = fit_veb(points)
    assert fitted["vg0"] == pytest.approx(VEB["vg0"], abs=1e-9)
    assert fitted["veb_27"] == pytest.approx(VEB["veb_27"], abs=1e-9)
    assert fitted["eta"] == pytest.approx(VEB["eta"], abs=1e-6)


@pytest.mark.parametrize("points", [{27: 0.7, 125: 0.5}, {-40: 0.82, 27: 0.7, 125: 4.3}])
def test_veb_fit_refuses_too_few_or_false_points(points):
    with pytest.raises(ValueError):
        fit_veb(points)


def test_line_and_quadratic_fits():
    assert line_fit([(3, 7), (1, 3), (2, 5)]) == pytest.approx((1, 2))
    assert quadratic_fit([(-1, 6), (0, 1), (2, 9)]) == pytest.approx([1, -2, 3])


@pytest.mark.parametrize("points", [[(1, 2)], [(1, 2), (1, 3)]])
def test_degenerate_line_fails(points):
    with pytest.raises(ValueError):
        line_fit(points)


def synthetic_block(temps=(-40, 27, 125)):
    """Block results of ideal junctions: VEB rises by EMISSION VT ln(scale), the pair's n is linear in T and current."""
    block = {}
    for temp in temps:
        vt = thermal_voltage(temp)
        base = veb_model(VEB["vg0"], VEB["veb_27"], VEB["eta"], temp)
        block[float(temp)] = {}
        for scale in SCALES:
            one = base + EMISSION * vt * math.log(scale)
            n = PAIR_N + PAIR_SLOPE * scale + PAIR_TC * (temp - REFERENCE)
            block[float(temp)][scale] = (one, one - n * vt * LN8)
    return block


def block_text(block):
    return "\n".join(f"block_at {temp:g} {scale:g} = {one:.9f} {eight:.9f}"
                     for temp, by_scale in block.items() for scale, (one, eight) in by_scale.items())


def test_block_results_read_back():
    block = synthetic_block()
    found = block_results("noise before\n" + block_text(block), (-40, 27, 125))
    assert found[125.0][1.25] == pytest.approx(block[125.0][1.25])


def test_block_without_every_current_fails():
    text = "\n".join(line for line in block_text(synthetic_block()).splitlines() if "at 27 1.25" not in line)
    with pytest.raises(ValueError):
        block_results(text, (-40, 27, 125))


def test_garbled_block_fails():
    with pytest.raises(ValueError):
        block_results(block_text(synthetic_block()).replace("= 0.", "= x.", 1), (-40, 27, 125))


def test_swapped_pair_fails():
    block = synthetic_block()
    one, eight = block[125.0][1.0]
    block[125.0][1.0] = (eight, one)
    with pytest.raises(ValueError):
        block_results(block_text(block), (-40, 27, 125))


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_pair_at_the_core_current(factor):
    block = synthetic_block()
    vt = thermal_voltage(27)
    ina = block[27.0][1.0][0] + EMISSION * vt * math.log(factor)
    pair = pair_at_core(block, 27, ina)
    assert pair["factor"] == pytest.approx(factor, rel=1e-9)
    assert pair["emission"] == pytest.approx(EMISSION, rel=1e-9)
    assert pair["ptat_n"][125.0] == pytest.approx(PAIR_N + PAIR_SLOPE * factor + PAIR_TC * 98, rel=1e-9)
    assert pair["ptat_n_current"][-40.0] == pytest.approx(PAIR_SLOPE * factor, rel=1e-6)
    expected = veb_model(VEB["vg0"], VEB["veb_27"], VEB["eta"], -40)
    assert pair["veb"][-40.0] == pytest.approx(expected + EMISSION * thermal_voltage(-40) * math.log(factor), abs=1e-9)


def test_core_far_from_the_block_current_fails():
    block = synthetic_block()
    with pytest.raises(ValueError):
        pair_at_core(block, 27, block[27.0][1.0][0] + 0.1)


RA, R1, UNIT = 160e3, 21.5e3, 200e3


def core_sample(code, celsius, factor, vdd=3.3, role="fit", offset=5e-4, line=0.0, weights=None):
    """The core at one code as the model describes it, with the branch weights given."""
    weights = weights or {w: w for w in model.WEIGHTS}
    word = code & 63
    on = [w for bit, w in enumerate(model.WEIGHTS[:-1]) if word >> bit & 1]
    if not word >> 5 & 1:
        on.append(model.WEIGHTS[-1])
    conductance = 1 / R1 + sum(weights[w] for w in on) / (16 * UNIT)
    base = 1 / R1 + 32 / (16 * UNIT)
    ratio = conductance / base
    vt = thermal_voltage(celsius)
    n = PAIR_N + PAIR_SLOPE * factor * ratio + PAIR_TC * (celsius - REFERENCE) + offset
    ina = veb_model(VEB["vg0"], VEB["veb_27"], VEB["eta"], celsius) + EMISSION * vt * math.log(factor * ratio)
    delta = n * vt * LN8
    return Sample(vdd, celsius, code, role, ina + RA * conductance * delta + line, ina, ina, ina - delta)


@pytest.mark.parametrize("celsius", [27, -40, 125])
def test_core_fit_recovers_the_resistors(celsius):
    vt = thermal_voltage(celsius)
    # the block current that makes RA the drop over RA at code 00H
    delta = (PAIR_N + 5e-4 + PAIR_TC * (celsius - REFERENCE)) * vt * LN8
    current = delta * (1 / R1 + 2 / UNIT)
    factor = current / (BLOCK_CURRENT * (celsius + ZERO_CELSIUS) / (REFERENCE + ZERO_CELSIUS))
    # slope of n in current makes n depend on the factor; iterate to the consistent one
    for _ in range(20):
        delta = (PAIR_N + PAIR_SLOPE * factor + 5e-4 + PAIR_TC * (celsius - REFERENCE)) * vt * LN8
        factor = delta * (1 / R1 + 2 / UNIT) / (BLOCK_CURRENT * (celsius + ZERO_CELSIUS) / (REFERENCE + ZERO_CELSIUS))
    samples = [core_sample(CODE_00H, celsius, factor), core_sample(CODE_20H, celsius, factor),
               core_sample(CODE_00H, celsius, factor, vdd=5.5, role="line", line=1.1e-3)]
    fitted = fit_core(samples, celsius, synthetic_block())
    assert fitted["ra_ohm"] == pytest.approx(RA, rel=1e-6)
    assert fitted["r1_ohm"] == pytest.approx(R1, rel=1e-6)
    assert fitted["unit_ohm"] == pytest.approx(UNIT, rel=1e-6)
    assert fitted["line_gain"] == pytest.approx(0.5e-3, rel=1e-6)
    assert fitted["supply_reference"] == 3.3
    assert fitted["emission"] == pytest.approx(EMISSION, rel=1e-9)
    assert fitted["ptat_n"] == pytest.approx(PAIR_N + PAIR_SLOPE * factor + 5e-4, rel=1e-9)
    assert fitted["ptat_n_tc1"] == pytest.approx(PAIR_TC, rel=1e-6)
    assert fitted["ptat_n_tc2"] == pytest.approx(0, abs=1e-12)
    assert fitted["ptat_n_current"] == pytest.approx(PAIR_SLOPE * factor, rel=1e-6)
    assert fitted["vg0"] == pytest.approx(VEB["vg0"], abs=1e-9)
    assert fitted["eta"] == pytest.approx(VEB["eta"], abs=1e-6)
    shift = EMISSION * thermal_voltage(27) * math.log(factor)
    assert fitted["veb_27"] == pytest.approx(VEB["veb_27"] + shift, abs=1e-9)


def test_core_fit_with_codes_swapped_fails():
    samples = [replace(core_sample(CODE_20H, 27, 1.0), code=CODE_00H),
               replace(core_sample(CODE_00H, 27, 1.0), code=CODE_20H),
               core_sample(CODE_00H, 27, 1.0, vdd=5.5, role="line")]
    with pytest.raises(ValueError):
        fit_core(samples, 27, synthetic_block())


def test_branch_weights_find_a_missing_string():
    weights = {1: 1, 2: 2, 4: 4, 8: 4, 16: 16, 32: 32}
    samples = [core_sample(CODE_00H, 27, 1.0, weights=weights), core_sample(CODE_20H, 27, 1.0, weights=weights)]
    samples += [core_sample(w - 32, 27, 1.0, role="compare", weights=weights) for w in (1, 2, 4, 8, 16)]
    found = branch_weights(samples)
    # the pair's n follows the current a little, so a weight reads within a few thousandths
    assert found["weight_8"] == pytest.approx(4, abs=0.01)
    assert found["weight_16"] == pytest.approx(16, abs=0.05)
    assert found["weight_1"] == pytest.approx(1, abs=0.01)


def wave(steps, vref=lambda time: 1.2):
    end = timeline(steps)[-1][1]
    times = [index * 0.05e-6 for index in range(int(end / 0.05e-6) + 1)]
    return {"time": times, "vdd": [3.3] * len(times), "vref": [vref(time) for time in times],
            "ina": [0.70] * len(times), "inb": [0.70] * len(times), "emit": [0.646] * len(times),
            "reg": [3.3] * len(times)}


STEPS = [Step(3.3, CODE_00H, "fit"), Step(3.3, CODE_20H, "fit"), Step(5.5, 31, "compare")]


def test_samples_at_the_end_of_each_step():
    spans = timeline(STEPS)
    assert spans[1][1] - spans[1][0] == pytest.approx(model.CODE_TIME)
    assert spans[2][1] - spans[2][0] == pytest.approx(model.SUPPLY_TIME)
    found = samples_of(wave(STEPS, lambda time: 1.1 + time), STEPS, 27)
    assert [sample.code for sample in found] == [0, -32, 31]
    assert found[1].vref == pytest.approx(1.1 + spans[1][1] - model.SAMPLE_BEFORE)


@pytest.mark.parametrize("vref", [lambda time: 4.3, lambda time: 1.2 + 3e3 * max(0.0, time - 35e-6)])
def test_false_or_moving_vref_fails(vref):
    with pytest.raises(ValueError):
        samples_of(wave(STEPS, vref), STEPS, 27)


def test_forming_time_from_the_core_supply():
    times = [index * 0.01e-6 for index in range(3001)]
    vdd = [min(3.3, 0.33e6 * time) for time in times]
    reg = [supply if time > 6.2e-6 else 0.0 for time, supply in zip(times, vdd)]
    assert forming_time({"time": times, "vdd": vdd, "reg": reg}) == pytest.approx(6.2 - 1.55 / 0.33, abs=0.02)
    assert forming_time({"time": times, "vdd": vdd, "reg": vdd}) == 0.0
    with pytest.raises(ValueError):
        forming_time({"time": times, "vdd": vdd, "reg": [0.0] * len(times)})


def test_deck_must_start_at_code_00h():
    with pytest.raises(ValueError):
        core_deck([Step(3.3, 31, "compare")], 27, 1.8, 0.25e-6)


@pytest.mark.parametrize("vdd", [1.8, 3.3, 5.5])
def test_schedules_rise_in_supply(vdd):
    steps = fit_schedule(vdd)
    supplies = [step.vdd for step in steps]
    assert supplies == sorted(supplies)
    assert [step.code for step in steps if step.role == "fit"] == [CODE_00H, CODE_20H]
    assert [step.role for step in steps].count("line") == 1
    singles = {step.code for step in steps if step.vdd == vdd and step.role == "compare"}
    assert {weight - 32 for weight in (1, 2, 4, 8, 16)} <= singles
    assert [step.vdd for step in compare_schedule(vdd)] == sorted(step.vdd for step in compare_schedule(vdd))


def test_unit_resistance_as_drawn():
    assert poly_resistance(0.69, 63.7) == pytest.approx(201e3, rel=5e-3)


@pytest.mark.parametrize("parts", [[("xa", "top", "mid", 3.0), ("xb", "mid", "vss", 1.0)],
                                   [("xb", "vss", "mid", 1.0), ("xa", "mid", "top", 3.0)]])
def test_string_shares_in_either_order(parts):
    assert string_shares(parts, "top") == pytest.approx({"top": 1.0, "mid": 0.25, "vss": 0.0})


@pytest.mark.parametrize("parts", [[("xa", "top", "mid", 3.0), ("xb", "mid", "vss", 1.0), ("xc", "mid", "vss", 1.0)],
                                   [("xa", "top", "mid", 3.0)]])
def test_branching_or_open_string_fails(parts):
    with pytest.raises(ValueError):
        string_shares(parts, "top")


def test_reset_shares_of_the_drawn_divider():
    shares = reset_parameters(model.POR.read_text())
    assert shares["sense_rising"] == pytest.approx(0.180, abs=1e-3)
    assert shares["sense_falling"] == pytest.approx(0.188, abs=1e-3)
    assert shares["tap_0"] == pytest.approx(0.25, abs=2e-4)
    assert shares["tap_m4"] == pytest.approx(0.27222, abs=2e-4)
    assert shares["tap_4"] == pytest.approx(0.23149, abs=2e-4)


def test_resistor_without_length_fails():
    text = ".subckt por VDD VSS\nXRH VDD sense VSS sky130_fd_pr__res_xhigh_po w=1.41\n.ends\n"
    with pytest.raises(ValueError):
        resistors(text, "por")


POINTS = [(3.3, 27.0, 0), (5.5, -40.0, 31), (1.8, 125.0, -32)]


def test_results_read_in_order():
    text = "3.300000 27.000 0 1.205\n5.500000 -40.000 31 1.276\n1.800000 125.000 32 1.071\n"
    assert read_results(text, POINTS) == [1.205, 1.276, 1.071]


@pytest.mark.parametrize("text", ["3.300000 27.000 0 1.205\n5.500000 -40.000 31 1.276\n",
                                  "3.300000 27.000 0 1.205\n5.500000 -40.000 30 1.276\n1.800000 125.000 32 1.071\n",
                                  "3.300000 27.000 0 1.205\n5.500000 -40.000 31 x\n1.800000 125.000 32 1.071\n"])
def test_missing_mismatched_or_garbled_results_fail(text):
    with pytest.raises(ValueError):
        read_results(text, POINTS)


def test_worst_difference_in_either_order():
    samples = [core_sample(CODE_00H, 27, 1.0), core_sample(CODE_20H, 27, 1.0)]
    values = [samples[0].vref + 1e-3, samples[1].vref - 3e-3]
    assert worst_difference(samples, values)[0] == pytest.approx(3e-3)
    assert worst_difference(samples[::-1], values[::-1])[1].code == CODE_20H


def test_model_follows_its_equation(tmp_path):
    parameters = {"veb_27": 0.7, "emission": 1.0, "ptat_n": 1.0, "ptat_n_tc1": 0.0, "ptat_n_tc2": 0.0,
                  "ptat_n_current": 0.0, "ra_ohm": 160e3, "r1_ohm": 20e3, "unit_ohm": 200e3, "line_gain": 1e-3,
                  "supply_reference": 3.3, "form_us": 1.5, "hold_us": 15.0}
    points = [(3.3, 27.0, CODE_00H), (3.3, 27.0, CODE_20H), (5.3, 27.0, CODE_00H)]
    values, startup_us = model.run_model(tmp_path, parameters, points)
    ptat = thermal_voltage(27) * LN8
    # code 00H: R1 in parallel with the weight-32 branch, 16 / 32 units
    assert values[0] == pytest.approx(0.7 + 9.6 * ptat, abs=1e-6)
    # code 20H: the ladder open, with VEB lower by VT ln of the current ratio
    assert values[1] == pytest.approx(0.7 + thermal_voltage(27) * math.log(1 / 1.2) + 8 * ptat, abs=1e-6)
    assert values[2] - values[0] == pytest.approx(2e-3, abs=1e-9)
    # release at the end of the 10 us ramp plus the hold, VDD at 1.8 V at 5.45 us, latch 19 clocks on
    assert startup_us == pytest.approx(25 - 1.8 / 0.33 + 19, abs=0.05)


def sweep_values(offset=0.0):
    values = {}
    for code in range(-32, 32):
        for temp in (-40, 27, 125):
            for vdd in (1.8, 3.3, 5.5):
                values[vdd, temp, code] = 1.2 + 0.003 * code + 1e-5 * (temp - 27) * (1 + code / 64) + offset
    return values


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_picks_the_code_nearest_the_target(reverse):
    values = sweep_values()
    if reverse:
        values = dict(reversed(list(values.items())))
    code, error, drift = trimmed(values, 1.219)
    assert code == 6
    # worst at 125 C: 1.218 + 98e-5 * (1 + 6 / 64)
    assert error == pytest.approx(1.218 + 98e-5 * (1 + 6 / 64) - 1.21, rel=1e-9)
    assert drift == pytest.approx(1e6 * 165e-5 * (1 + 6 / 64) / 1.218 / 165, rel=1e-3)


def test_sweep_without_every_code_fails():
    values = {point: value for point, value in sweep_values().items() if point[2] != 5}
    with pytest.raises(ValueError):
        trimmed(values, 1.219)
    with pytest.raises(ValueError):
        code_errors(values, 5)
