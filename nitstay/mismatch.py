import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(error_mv|error_pct) = (\S+)$", re.MULTILINE)


def sample_errors(folder):
    """Worst trimmed error (mV, %) of each mismatch sample of a signoff sim run of the trimmed testbench.

    Returns the errors and the logs of the samples whose bench failed.
    """
    logs = sorted(Path(folder).glob("*sample_*/command.log"))
    if not logs:
        raise ValueError(f"no mismatch samples under {folder}")
    errors, failed = [], []
    for log in logs:
        text = log.read_text()
        found = dict(FIGURE.findall(text))
        if "bench failed" in text and not found:
            failed.append(log)
            continue
        if set(found) != {"error_mv", "error_pct"}:
            raise ValueError(f"{log}: no error_mv and error_pct")
        try:
            errors.append((float(found["error_mv"]), float(found["error_pct"])))
        except ValueError:
            raise ValueError(f"{log}: {found} is not a pair of numbers") from None
    return errors, failed


def spread(values):
    """Mean and 3 sigma of a set of samples."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples; a sigma needs two or more")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a sample is not a finite number")
    return statistics.mean(values), 3 * statistics.stdev(values)


def table(errors):
    lines = [f"worst trimmed error over {len(errors)} mismatch samples, tt",
             f"{'unit':<6}{'mean':>10}{'3 sigma':>10}{'mean + 3 sigma':>16}{'largest':>10}"]
    for unit, values in (("mV", [mv for mv, _ in errors]), ("%", [pct for _, pct in errors])):
        mean, three_sigma = spread(values)
        lines.append(f"{unit:<6}{mean:>10.3f}{three_sigma:>10.3f}{mean + three_sigma:>16.3f}{max(values):>10.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        errors, failed = sample_errors(sys.argv[1])
        print(table(errors))
    except (IndexError, OSError, ValueError) as problem:
        print(f"mismatch summary failed: {problem}", file=sys.stderr)
        sys.exit(1)
    for log in failed:
        reason = [line for line in log.read_text().splitlines() if line.startswith("bench failed")]
        print(f"{log.parent.name}: {reason[-1]}")
    sys.exit(1 if failed else 0)
