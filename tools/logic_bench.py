"""Self-checking testbench and reset test of the timestamp logic in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "badtick_logic.sv", ROOT / "benches" / "logic_tb.sv"]
# the clock gates are kit cells, simulated with the kit's own models
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
RUNS = {
    "words": ROOT / "tests" / "cases" / "logic_words.txt",
    "resets": ROOT / "tests" / "cases" / "logic_resets.txt",
}
TIME_LIMIT = 600

FIGURE = re.compile(r"^(failures|unknown_outputs|words|outputs) = (\d+)$")
LISTED = re.compile(r"^(miss|unknown): \S")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class BenchError(RuntimeError):
    pass


def parse(text, run):
    """Figures and listed misses of one testbench run; any other line is an error."""
    figures, listed = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{run}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif LISTED.match(line):
            listed.append(f"{run}: {line}")
        else:
            raise BenchError(f"{run}: cannot read the testbench line '{line}'")
    for name in ("failures", "unknown_outputs", "words"):
        if name not in figures:
            raise BenchError(f"{run}: the testbench printed no {name}")
    if figures["words"] == 0:
        raise BenchError(f"{run}: the testbench ran no word")
    return figures, listed


def run_tool(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIME_LIMIT} s") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    for path in models:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return models


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for path in SOURCES + list(RUNS.values()):
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)}")

    image = folder / "logic_tb.vvp"
    sources = [str(path) for path in SOURCES + cell_models()]
    run_tool(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)] + sources, folder)

    failures = unknown = 0
    for run, vectors in RUNS.items():
        text = run_tool(["vvp", "-n", str(image), f"+vectors={vectors}"], folder)
        (folder / f"logic_{run}.log").write_text(text)
        figures, listed = parse(text, run)
        for line in listed:
            print(line)
        failures += figures["failures"]
        unknown += figures["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
