import re
import subprocess
import sys
from pathlib import Path

from nitstay.bench import ROOT, BenchError, main, setting, tool

LOADER = ROOT / "rtl" / "trim_loader.sv"
MODEL = ROOT / "rtl" / "nitstay_model.sv"
MEMORY = ROOT / "benches" / "logic" / "nvm_model.sv"
BENCH = ROOT / "benches" / "logic" / "loader_tb.sv"
RESET = ROOT / "benches" / "logic" / "loader_reset_tb.sv"


def compile_bench(directory, top, sources):
    """Compile one testbench with Icarus; warnings are passed on, errors fail."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{top}: {source} is missing")
    image = Path(directory) / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = result.stdout + result.stderr
    (Path(directory) / f"{top}.compile.log").write_text(messages)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{top}: iverilog exited {result.returncode}\n{messages.strip()}")
    if messages.strip():
        print(messages.strip(), file=sys.stderr)
    return image


def run_bench(directory, image):
    """Run a compiled testbench; a crash or a $fatal fails."""
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(directory) / f"{Path(image).stem}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(image).stem}: vvp exited {result.returncode}\n{output.strip()}")
    return output


def count(output, name):
    """The one `name = N` line of a testbench's output, N a whole number."""
    found = re.findall(rf"^{re.escape(name)}\s*=(.*)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} where one was expected")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name} = {value!r} is not a count")
    return int(value)


def outcome(output, name, extent):
    """Count `name` of a testbench that ran to its end and made at least one `extent`."""
    stopped = re.search(r"^timeout\b.*$", output, re.MULTILINE)
    if stopped:
        raise BenchError(stopped.group(0))
    if count(output, extent) == 0:
        raise BenchError(f"{extent} = 0: the testbench checked nothing")
    return count(output, name)


def figures():
    directory = Path(setting("DIR"))
    directory.mkdir(parents=True, exist_ok=True)

    bench = run_bench(directory, compile_bench(directory, "loader_tb", [BENCH, MEMORY, MODEL, LOADER]))
    reset = run_bench(directory, compile_bench(directory, "loader_reset_tb", [RESET, MEMORY, LOADER]))

    # failed checks go to the log, away from the figures
    for line in bench.splitlines():
        if line.startswith("failed"):
            print(line, file=sys.stderr)

    return {
        "failures": outcome(bench, "failures", "checks"),
        "unknowns": outcome(reset, "unknowns", "samples"),
    }


if __name__ == "__main__":
    main(figures)
