import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
ERROR = re.compile(r"^(Error|ERROR)\b|Simulation interrupted|mismatched XSPICE|Unable to open", re.MULTILINE)
# Icarus under d_cosim reports when ngspice rejects a step that the logic had already passed; the
# logic then runs ahead by that step, which is harmless while it is well under the 25 ns edges of the
# 1 MHz bench clock, whose threshold crossing is itself that uncertain
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\n?", re.MULTILINE)
LARGEST_REVERSAL = 5e-9


class BenchError(RuntimeError):
    pass


def setting(name, convert=str):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value in (None, ""):
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return convert(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name}={value!r} is not a {convert.__name__}") from None


def tool(name):
    """Path of a program on PATH; a missing one fails the testbench."""
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def workdir():
    path = Path(setting("DIR"))
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(SPICEINIT)
    return path


def preamble():
    """Kit models, corner and the listed cells from signoff, then the top level."""
    return "\n".join([
        f".include {setting('HEADER')}",
        f".include {setting('NETLIST')}",
        f".include {ROOT / 'cells' / 'nitstay.spice'}",
    ])


def run_deck(directory, name, text):
    """Run one ngspice deck in batch mode; any error line fails the bench."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    check_log(output, f"{name} (see {log})")
    return output


def check_log(output, where):
    """Fail on any error line of an ngspice log but small time reversals of the logic."""
    for ahead, target in REVERSAL.findall(output):
        if float(ahead) - float(target) > LARGEST_REVERSAL:
            raise BenchError(f"{where}: the logic ran {float(ahead) - float(target):.3g} s ahead of ngspice")
    remaining = REVERSAL.sub("", output)
    found = ERROR.search(remaining)
    if found:
        line = remaining[found.start():].splitlines()[0]
        raise BenchError(f"{where}: {line.strip()}")


def measured(output, name):
    """Value of a `name = number` line that a deck echoed."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise BenchError(f"no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]!r} is not a number") from None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    """Entry point of a command bench: figures on stdout, exit 1 on any failure."""
    try:
        report(body())
    except (BenchError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
