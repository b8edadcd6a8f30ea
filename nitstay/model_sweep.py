import sys
from pathlib import Path

from nitstay.bench import BenchError, ROOT
from nitstay.model import run_model
from nitstay.search import TARGET, TRIM_TEMP, TRIM_VDD, nearest_code
from nitstay.trim import HIGHEST, LOWEST
from nitstay.trimmed import NOMINAL

SUPPLIES = tuple(round(1.8 + 0.1 * step, 1) for step in range(38))
TEMPERATURES = tuple(sorted(set(range(-40, 126, 5)) | {TRIM_TEMP}))

# body coefficient of res_xhigh_po in the kit's model card, which ngspice does not apply
KIT_TC = -1.47e-3

DIRECTORY = ROOT / "build" / "model_sweep"


def code_errors(vref_by_point, code):
    """Worst error from nominal over the sweep, in V, and the drift at the trim supply in ppm/C."""
    values = [vref for (_, _, point_code), vref in vref_by_point.items() if point_code == code]
    middle = [vref for (vdd, _, point_code), vref in vref_by_point.items() if point_code == code and vdd == TRIM_VDD]
    if not values or not middle:
        raise ValueError(f"no sweep points at code {code}")
    temps = sorted({temp for _, temp, point_code in vref_by_point if point_code == code})
    span = temps[-1] - temps[0]
    if not span > 0:
        raise ValueError("the sweep needs two or more temperatures")
    drift = (max(middle) - min(middle)) / (sum(middle) / len(middle)) / span
    return max(abs(value - NOMINAL) for value in values), 1e6 * drift


def trimmed(vref_by_point, target):
    """Code nearest the target at the trim point, with its worst error and drift."""
    at_trim = {code: vref for (vdd, temp, code), vref in vref_by_point.items()
               if vdd == TRIM_VDD and temp == TRIM_TEMP}
    missing = [code for code in range(LOWEST, HIGHEST + 1) if code not in at_trim]
    if missing:
        raise ValueError(f"no VREF at the trim point for codes {missing[:4]}")
    code = nearest_code(at_trim, target)
    error, drift = code_errors(vref_by_point, code)
    return code, error, drift


def sweep(parameters, directory):
    points = [(vdd, temp, code) for code in range(LOWEST, HIGHEST + 1) for temp in TEMPERATURES for vdd in SUPPLIES]
    values, startup_us = run_model(directory, parameters, points)
    return dict(zip(points, values)), startup_us


def report(out):
    silicon, _ = sweep({"resistor_tc": KIT_TC}, DIRECTORY / "kit_tc")
    simulated, startup_us = sweep({}, DIRECTORY / "defaults")
    grid = (f"{SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V in 0.1 V steps, {TEMPERATURES[0]} to {TEMPERATURES[-1]} C "
            f"in 5 C steps and {TRIM_TEMP} C")

    out.write(f"Trimmed VREF error of the real-number model with its typical-corner parameters "
              f"(rtl/nitstay_model.sv defaults), {grid}, all 64 codes.\n")
    out.write(f"Start-up delay after a 10 us ramp to 3.3 V: {startup_us:.1f} us.\n\n")
    out.write("code  vref_27c_3v3  lowest   highest  worst_mv  drift_ppm  worst_mv_kit_tc\n")
    for code in range(LOWEST, HIGHEST + 1):
        values = [vref for (_, _, point_code), vref in simulated.items() if point_code == code]
        error, drift = code_errors(simulated, code)
        kit_error, _ = code_errors(silicon, code)
        out.write(f"{code:4d}  {simulated[TRIM_VDD, TRIM_TEMP, code]:.5f}      {min(values):.5f}  {max(values):.5f}"
                  f"  {1e3 * error:8.2f}  {drift:9.1f}  {1e3 * kit_error:15.2f}\n")
    out.write("\n")

    for label, target in (("trim target", TARGET), ("nominal", NOMINAL)):
        code, error, drift = trimmed(simulated, target)
        _, kit_error, kit_drift = trimmed(silicon, target)
        out.write(f"Code nearest {target:g} V ({label}) at {TRIM_TEMP} C and {TRIM_VDD:g} V: {code}. "
                  f"Trimmed error {100 * error / NOMINAL:.3f} % ({1e3 * error:.2f} mV), drift {drift:.1f} ppm/C; "
                  f"with the kit's resistor coefficient {100 * kit_error / NOMINAL:.3f} % "
                  f"({1e3 * kit_error:.2f} mV), drift {kit_drift:.1f} ppm/C.\n")


def main():
    try:
        report(sys.stdout)
    except (BenchError, ValueError) as problem:
        print(f"model sweep failed: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
